* elmva_buf: the gain cell's load resistors on a shifted rail, and the two emitter-follower output buffers.
* Pins: VCC (3.0-3.6 V), IOP/ION (quad collectors), OUTP/OUTN (outputs, each loaded by 2 kohm and 0.5 pF
*   to VEE), VBN (bias gate), VEE (0 V).
* Operating point at 27 C, 3.3 V: rail RT = VCC - 0.25 V, IOP/ION = VCC - 1.0 V, OUTP/OUTN about 1.45 V;
*   each follower carries 1.45 mA (0.72 mA into the 2 kohm load, 0.7 mA into its sink).
* Follower VCE = (VCC - VBE) - (IOP - VBE) = VCC - IOP = Vr + IY RL, about 1.0 V +- 0.25 V at full swing.
.subckt elmva_buf VCC IOP ION OUTP OUTN VBN VEE
XRR VCC RT VEE rsil w=4u l=71u ; 126 ohm rail resistor: Vr = 2 IY x 126 = 0.25 V, keeps the quad's VCE off saturation
XRLP RT IOP VEE rsil w=2u l=213u ; RL+ 743 ohm: RL 2 IY = 1.5 V full scale (finding F6); rsil like RE, Rd, Rq and the bias R
XRLN RT ION VEE rsil w=2u l=213u ; RL- matches RL+
XQFP_1 CFP IOP OUTP VEE npn13G2 Nx=1 ; follower + unit 1 of 4: 0.36 mA a unit, well below ikf
XQFP_2 CFP IOP OUTP VEE npn13G2 Nx=1 ; follower + unit 2 of 4
XQFP_3 CFP IOP OUTP VEE npn13G2 Nx=1 ; follower + unit 3 of 4
XQFP_4 CFP IOP OUTP VEE npn13G2 Nx=1 ; follower + unit 4 of 4
XQFN_1 CFN ION OUTN VEE npn13G2 Nx=1 ; follower - unit 1 of 4
XQFN_2 CFN ION OUTN VEE npn13G2 Nx=1 ; follower - unit 2 of 4
XQFN_3 CFN ION OUTN VEE npn13G2 Nx=1 ; follower - unit 3 of 4
XQFN_4 CFN ION OUTN VEE npn13G2 Nx=1 ; follower - unit 4 of 4
XQCP_1 VCC VCC CFP VEE npn13G2 Nx=1 ; collector diode + unit 1 of 4: the follower collector one VBE below VCC (VCE budget)
XQCP_2 VCC VCC CFP VEE npn13G2 Nx=1 ; collector diode + unit 2 of 4
XQCP_3 VCC VCC CFP VEE npn13G2 Nx=1 ; collector diode + unit 3 of 4
XQCP_4 VCC VCC CFP VEE npn13G2 Nx=1 ; collector diode + unit 4 of 4
XQCN_1 VCC VCC CFN VEE npn13G2 Nx=1 ; collector diode - unit 1 of 4
XQCN_2 VCC VCC CFN VEE npn13G2 Nx=1 ; collector diode - unit 2 of 4
XQCN_3 VCC VCC CFN VEE npn13G2 Nx=1 ; collector diode - unit 3 of 4
XQCN_4 VCC VCC CFN VEE npn13G2 Nx=1 ; collector diode - unit 4 of 4
XMSP OUTP VBN VEE VEE sg13_hv_nmos w=112u l=2u ng=28 as=22.5p ad=21.3p ps=131u pd=123u ; follower sink +: 28 x 25 uA = 0.7 mA, sized with the load for slew and pole
XMSN OUTN VBN VEE VEE sg13_hv_nmos w=112u l=2u ng=28 as=22.5p ad=21.3p ps=131u pd=123u ; follower sink -: matches XMSP
XCW_RT RT VEE cparasitic c=10f ; rail to both load resistors
XCW_CFP CFP VEE cparasitic c=3f ; follower collector to its diode
XCW_CFN CFN VEE cparasitic c=3f ; as CFP
XCW_OUTP OUTP VEE cparasitic c=15f ; output line to the pad
XCW_OUTN OUTN VEE cparasitic c=15f ; as OUTP
.ends elmva_buf
