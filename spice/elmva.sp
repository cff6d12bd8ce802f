* ======================================================================================================================
* elmva.sp: the ELMVA amplifier, hierarchy only
* ======================================================================================================================
.subckt elmva VCC VDDD VEE INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0 EN

* ---- analog blocks: VD is the diode rail, VCC through the EN header --------------------------------------------------
Xbias   VCC VD   VEE   INP   INN   VBN   VCREF VCLMP ENH ENL                       elmva_bias
Xctl    VCC VCTL VCREF VCLMP IY1  IY2   VBN   ENH ENL VEE                         elmva_ctl
Xcore   VD  INP  INN   CP    CN   KP    KN    T1H T2H T1L T2L IY1 IY2 IOP ION VEE elmva_core
Xcas    VCC INP  INN   CP    CN   KP    KN    ENH VEE                             elmva_cas
Xrange  T1H T2H  T1L   T2L   RNG  RNGB  VBN   VEE                                 elmva_range
Xbuf    VCC VD   IOP   ION   OUTP OUTN  VBN   ENH ENL VEE                         elmva_buf
Xdac    VCC S    SB    M3    M3B  M2    M2B   M1  M1B M0  M0B IOP ION VBN VEE     elmva_dac

* ---- power-down: the diode rail's header and its hold at VEE ---------------------------------------------------------
* VD carries D1/D2 (1 mA), QV (0.4 mA), the replica (25 uA) and the core's and the bias cell's dummy bleeds (6 and 5 uA): about 1.45 mA.
XMHD    VD   ENL VCC VCC sg13_hv_pmos w=1000u l=0.45u ng=50 as=177p ad=170p ps=1058u pd=1017u ; header, VSG = VCC when on: VD 8 mV below VCC at 1.45 mA (fast_hot); the replica follows VD
XMHL    VD   ENL VEE VEE sg13_hv_nmos w=1u    l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; VD held at VEE in power-down: the quad's and D1/D2's junctions see no forward bias
XCW_VD  VD   VEE         cparasitic   c=30f                                                      ; the diode rail: D1/D2, QV, replica, dummies' bleed

* ---- level shifters: RANGE and the trim code -------------------------------------------------------------------------
Xls_en  VCC VDDD VEE   EN    ENH  ENL                                             elmva_ls
Xls_rng VCC VDDD VEE   RANGE RNG  RNGB                                            elmva_ls
Xls_s   VCC VDDD VEE   TS    S    SB                                              elmva_ls
Xls_m3  VCC VDDD VEE   TM3   M3   M3B                                             elmva_ls
Xls_m2  VCC VDDD VEE   TM2   M2   M2B                                             elmva_ls
Xls_m1  VCC VDDD VEE   TM1   M1   M1B                                             elmva_ls
Xls_m0  VCC VDDD VEE   TM0   M0   M0B                                             elmva_ls
.ends elmva
