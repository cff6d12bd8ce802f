* ======================================================================================================================
* elmva_ls.sp: VDDD to VCC level shifter, true and inverted outputs
* ======================================================================================================================
.subckt elmva_ls VCC VDDD VEE A Y YB

* ---- 1.2 V input inverter, the only device on VDDD -------------------------------------------------------------------
XIP  AB A   VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pmos twice the nmos: equal edges
XIN  AB A   VEE  VEE  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one hv gate (about 5 fF) in tens of ps

* ---- latch: hv pull-downs at VGS = VDDD against weak cross-coupled pmos (no static current) --------------------------
XN1  X1 A   VEE  VEE  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls X1 low at A = 1: about 170 uA at VGS 1.08 V, several times the latch pmos
XN2  X2 AB  VEE  VEE  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror image for X2 at A = 0
XP1  X1 X2  VCC  VCC  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, long and narrow: XN1 wins at VDDD 1.08 V and VCC 3.6 V
XP2  X2 X1  VCC  VCC  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror image of XP1

* ---- output inverters: Y from X1, YB from X2; about 0.5 pF of hv gates each ------------------------------------------
XOYP Y  X1  VCC  VCC  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 ns rise into 0.5 pF
XOYN Y  X1  VEE  VEE  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pmos width: equal edges
XOBP YB X2  VCC  VCC  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XOYP
XOBN YB X2  VEE  VEE  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XOYN

* Wire loads: drawn (layout/elmva_ls.py); the extraction gives them, so the estimates (2, 2 and 1 fF) are gone.
.ends elmva_ls
