* elmva_ls: one 1.2 V to 3.3 V level shifter (cross-coupled pmos latch), with true and inverted outputs.
* Pins: VCC (3.0-3.6 V); VDDD (1.08-1.32 V logic supply); VEE (0 V, substrate); A (in, 1.2 V CMOS, edges from
*       100 ps); Y (out, follows A, 0..VCC); YB (out, inverse of A, 0..VCC); each output drives about 0.5 pF of
*       hv gates with edges of a few ns.
* Operating point: no static current beyond leakage in either state (the latch holds one side at each rail).
* The input inverter is the only device on VDDD (sg13_lv); everything on VCC is sg13_hv. The hv pull-downs are
* driven at VDDD and must overpower the weak latch pmos at the lowest VDDD and the highest VCC.
.subckt elmva_ls VCC VDDD VEE A Y YB

* --- 1.2 V side: inverter gives the complement of A for the second pull-down ---
XIP  AB A VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1.2 V inverter, pmos twice the nmos for equal edges
XIN  AB A VEE  VEE  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one hv gate (about 5 fF) in tens of ps

* --- 3.3 V latch: hv pull-downs at VGS = VDDD against weak cross-coupled hv pmos ---
XN1  X1 A  VEE VEE sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; pulls X1 low when A = 1: about 170 uA at VGS 1.08 V, several times the latch pmos
XN2  X2 AB VEE VEE sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; the mirror image for X2 when A = 0
XP1  X1 X2 VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; weak latch pmos: long and narrow so XN1 wins at VDDD 1.08 V and VCC 3.6 V
XP2  X2 X1 VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; the mirror image of XP1

* --- 3.3 V output inverters: X1 = not A gives Y, X2 = A gives YB ---
XOYP  Y  X1 VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; charges 0.5 pF with a rise of about 1.5 ns
XOYN  Y  X1 VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the pmos width: nmos about twice as strong, equal edges
XOBP  YB X2 VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XOYP
XOBN  YB X2 VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XOYN

* --- estimated wire loads (removed once the block is drawn) ---
XCw1 X1 VEE cparasitic c=2f   ; latch node, short local wiring
XCw2 X2 VEE cparasitic c=2f   ; latch node
XCw3 AB VEE cparasitic c=1f   ; inverter to pull-down gate
.ends elmva_ls
