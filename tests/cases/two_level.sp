* a two-level test netlist for the npn13G2 lister (not a block of the amplifier)
.subckt pair A B OUT VEE
XQ1_1 OUT A E VEE npn13G2 Nx=1
XQ1_2 OUT A E VEE npn13G2 Nx=1
XQ2 VEE B E VEE npn13G2 Nx=1
XR1 E VEE VEE rsil w=1u l=10u
.ends pair
.subckt top VCC IN OUT VEE
X1 VCC IN MID VEE pair
X2 MID VCC OUT VEE pair
.ends top
