* ======================================================================================================================
* elmva.sp: the ELMVA amplifier, hierarchy only
* ======================================================================================================================
.subckt elmva VCC VDDD VEE INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0

* ---- analog blocks (the diode rail VD is VCC) ------------------------------------------------------------------------
Xbias   VCC VEE  INP   INN   VBN  VCREF VCLMP                                     elmva_bias
Xctl    VCC VCTL VCREF VCLMP IY1  IY2   VBN   VEE                                 elmva_ctl
Xcore   VCC INP  INN   CP    CN   KP    KN    T1H T2H T1L T2L IY1 IY2 IOP ION VEE elmva_core
Xcas    VCC INP  INN   CP    CN   KP    KN    VEE                                 elmva_cas
Xrange  T1H T2H  T1L   T2L   RNG  RNGB  VBN   VEE                                 elmva_range
Xbuf    VCC IOP  ION   OUTP  OUTN VBN   VEE                                       elmva_buf
Xdac    VCC S    SB    M3    M3B  M2    M2B   M1  M1B M0  M0B IOP ION VBN VEE     elmva_dac

* ---- level shifters: RANGE and the trim code -------------------------------------------------------------------------
Xls_rng VCC VDDD VEE   RANGE RNG  RNGB                                            elmva_ls
Xls_s   VCC VDDD VEE   TS    S    SB                                              elmva_ls
Xls_m3  VCC VDDD VEE   TM3   M3   M3B                                             elmva_ls
Xls_m2  VCC VDDD VEE   TM2   M2   M2B                                             elmva_ls
Xls_m1  VCC VDDD VEE   TM1   M1   M1B                                             elmva_ls
Xls_m0  VCC VDDD VEE   TM0   M0   M0B                                             elmva_ls
.ends elmva
