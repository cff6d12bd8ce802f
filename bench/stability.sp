* ======================================================================================================================
* stability.sp: loop gain of the VCTL clamp, Tian probe at the pull-up's gate
* ======================================================================================================================
* The clamp (an OTA driving a PMOS pull-up into node A) is the IP's one feedback amplifier. The control block comes
* from bench/ctl_stb.inc, which spice/gen_ctl.py types from the same netlist as spice/elmva_ctl.sp with the pull-up's
* gate on its own port PG: the probe below closes the loop there. A gate node: the break loads neither side.
.include bench/ctl_stb.inc
.param ccpl=100p vctl=0 flag=0

* ---- supplies and sources, as the fixture: 100 ohm differential IF (quiet), AC-coupled, pins through resistors -------
VCC     VCC     0     {vdd}
VDDD    VDDD    0     {vddd}
VSP     SP      0     0
VSN     SN      0     0
RSP     SP      AP    50 noisy=0
RSN     SN      AN    50 noisy=0
CCP     AP      INP   {ccpl}
CCN     AN      INN   {ccpl}
VCTLS   VCTL_S  0     {vctl}
RCTL    VCTL_S  VCTL  100
VRANGE  RANGE_S 0     {vddd}
RRANGE  RANGE_S RANGE 50
VCODE   CODE_S  0     0
RCODE   CODE_S  CODE  50

* ---- the amplifier, wired as spice/elmva.sp, with the control block's clamp loop through the probe -------------------
Xbias   VCC VCC  0     INP   INN  VBN   VCREF VCLMP VCC 0                       elmva_bias
Xctl    VCC VCTL VCREF VCLMP IY1  IY2   VBN   VCC 0 0 OO  PG                    elmva_ctl_stb
Xcore   VCC INP  INN   CP    CN   KP    KN    T1H T2H T1L T2L IY1 IY2 IOP ION 0 elmva_core
Xcas    VCC INP  INN   CP    CN   KP    KN    VCC 0                             elmva_cas
Xrange  T1H T2H  T1L   T2L   RNG  RNGB  VBN   0                                 elmva_range
Xbuf    VCC VCC  IOP   ION   OUTP OUTN  VBN   VCC 0 0                           elmva_buf
Xdac    VCC S    SB    M3    M3B  M2    M2B   M1  M1B M0  M0B IOP ION VBN 0     elmva_dac
Xls_rng VCC VDDD 0     RANGE RNG  RNGB                                          elmva_ls
Xls_s   VCC VDDD 0     CODE  S    SB                                            elmva_ls
Xls_m3  VCC VDDD 0     CODE  M3   M3B                                           elmva_ls
Xls_m2  VCC VDDD 0     CODE  M2   M2B                                           elmva_ls
Xls_m1  VCC VDDD 0     CODE  M1   M1B                                           elmva_ls
Xls_m0  VCC VDDD 0     CODE  M0   M0B                                           elmva_ls

* ---- loads: 2 kohm and 0.5 pF on each output -------------------------------------------------------------------------
RLP     OUTP    0     2k
RLN     OUTN    0     2k
CLP     OUTP    0     0.5p
CLN     OUTN    0     0.5p

* ---- Tian probe: series voltage OO -> PG (run v), current into OO (run i) --------------------------------------------
* The post (elmva.ctl_post stability) forms T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)) from v(OO) and i(VPRB)
* of both runs, then the phase margin at |T| = 1. VCTL 0, 0.1 V (clamped), 0.2 V (at VCLMP), 0.3 V (above).
VPRB    OO      PG    dc 0 ac {1 - flag}
IPRB    0       OO    dc 0 ac {flag}

.control
save oo i(vprb)
foreach v 0 0.1 0.2 0.3
  alterparam vctl = $v
  alterparam flag = 0
  reset
  ac dec 40 1e4 3e9
  let vre = real(v(oo))
  let vim = imag(v(oo))
  let ire = real(i(vprb))
  let iim = imag(i(vprb))
  wrdata stb_{$v}_v.txt vre vim ire iim
  alterparam flag = 1
  reset
  ac dec 40 1e4 3e9
  let vre = real(v(oo))
  let vim = imag(v(oo))
  let ire = real(i(vprb))
  let iim = imag(i(vprb))
  wrdata stb_{$v}_i.txt vre vim ire iim
end
.endc
.end
