* ======================================================================================================================
* bias.sp: the bias cell among the blocks it feeds: unit current, VICM, references, start-up from power-down
* ======================================================================================================================

.include spice/elmva_bias.sp
.include spice/elmva_ctl.sp
.include spice/elmva_core.sp
.include spice/elmva_cas.sp
.include spice/elmva_range.sp
.include spice/elmva_buf.sp
.include spice/elmva_dac.sp
.include spice/elmva_ls.sp
.param ccpl=100p
* gear: self-heating npn13G2 stall less (kit notes). The cas bench's pivrel 1e-6 is not needed here: without it the
* extracted cell gives the same figures in the same time at the three corners.
.options method=gear

* ---- supplies and pins, as the fixture: 100 ohm differential IF at rest, AC-coupled; pins through their drivers -----
* Power-up from every node at 0 V (uic) in 1 us with EN high; EN falls at 3 us (1 ns edge), rises at 7 us.
VCC     VCC     0     pwl(0 0 1u {vdd})
VDDD    VDDD    0     pwl(0 0 1u {vddd})
VEN     EN_S    0     pwl(0 0 1u {vddd} 3u {vddd} 3.001u 0 7u 0 7.001u {vddd})
REN     EN_S    EN    50
VSP     SP      0     0
VSN     SN      0     0
RSP     SP      AP    50 noisy=0
RSN     SN      AN    50 noisy=0
CCP     AP      INP   {ccpl}
CCN     AN      INN   {ccpl}
VCTLS   VCTL_S  0     1.2
RCTL    VCTL_S  VCTL  100
VRANGE  RANGE_S 0     pwl(0 0 1u {vddd})
RRANGE  RANGE_S RANGE 50
VCODE   CODE_S  0     0
RCODE   CODE_S  CODE  50

* ---- the bias cell among the blocks that load it, wired as in the amplifier (VD through the EN header) ---------------
* Only elmva_bias is judged here (extracted where signoff has its layout); the others are schematics. VBN drives the
* range, buffer, control block and DAC sinks; VICM the input resistors into the input pair's bases and the couplings;
* VCREF and VCLMP the control block's clamp and level shift.
Xbias   VCC VD   0     INP   INN  VBN   VCREF VCLMP ENH ENL                     elmva_bias
Xctl    VCC VCTL VCREF VCLMP IY1  IY2   VBN   ENH ENL 0                         elmva_ctl
Xcore   VD  INP  INN   CP    CN   KP    KN    T1H T2H T1L T2L IY1 IY2 IOP ION 0 elmva_core
Xcas    VCC INP  INN   CP    CN   KP    KN    ENH 0                             elmva_cas
Xrange  T1H T2H  T1L   T2L   RNG  RNGB  VBN   0                                 elmva_range
Xbuf    VCC VD   IOP   ION   OUTP OUTN  VBN   ENH ENL 0                         elmva_buf
Xdac    VCC S    SB    M3    M3B  M2    M2B   M1  M1B M0  M0B IOP ION VBN 0     elmva_dac
XMHD    VD  ENL  VCC   VCC   sg13_hv_pmos w=1000u l=0.45u ng=50 as=177p ad=170p ps=1058u pd=1017u ; the amplifier's VD header
XMHL    VD  ENL  0     0     sg13_hv_nmos w=1u    l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; and its hold
Xls_en  VCC VDDD 0     EN    ENH  ENL                                           elmva_ls
Xls_rng VCC VDDD 0     RANGE RNG  RNGB                                          elmva_ls
Xls_s   VCC VDDD 0     CODE  S    SB                                            elmva_ls
Xls_m3  VCC VDDD 0     CODE  M3   M3B                                           elmva_ls
Xls_m2  VCC VDDD 0     CODE  M2   M2B                                           elmva_ls
Xls_m1  VCC VDDD 0     CODE  M1   M1B                                           elmva_ls
Xls_m0  VCC VDDD 0     CODE  M0   M0B                                           elmva_ls

* ---- loads: 2 kohm and 0.5 pF on each output; one more VBN unit as the meter of IU ----------------------------------
RLP     OUTP    0     2k
RLN     OUTN    0     2k
CLP     OUTP    0     0.5p
CLN     OUTN    0     0.5p
XMU     IUD     VBN   0     0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a VBN sink unit, as every sink of the amplifier
VIU     IUM     0     {vdd}
RIU     IUM     IUD   4k                                                        ; its drain 0.1 V below VCC at 25 uA

* ---- figures ---------------------------------------------------------------------------------------------------------
* EN is low from 3 to 7 us: the running figures are means over 10-11 us (after EN rising), IU also over 2-3 us (after
* power-up) and 6-7 us (power-down). IU is the meter unit's current; the start-up time runs from EN at half VDDD
* (rising) to IU within 5 % of its final value for good. A failed measure leaves its variable unset and stops the run.
.control
save en vbn xbias.vicm vcref vclmp vcc i(viu)
tran 1n 11u 0 2n uic
let iu = -i(viu)
meas tran iu_pu avg iu from=2u to=3u
meas tran iu_fin avg iu from=10u to=11u
meas tran iu_off avg iu from=6u to=7u
meas tran vicm_fin avg xbias.vicm from=10u to=11u
meas tran vcc_fin avg vcc from=10u to=11u
meas tran vcref_fin avg vcref from=10u to=11u
meas tran vclmp_fin avg vclmp from=10u to=11u
meas tran t_en when en=0.6 rise=2
let band = abs(iu / iu_fin - 1) - 0.05
meas tran t_in when band=0 fall=last from=7u to=11u
let bias_iu_ua = iu_fin * 1e6
let bias_iu_powerup_ua = iu_pu * 1e6
let bias_iu_off_na = iu_off * 1e9
let bias_vicm_below_vcc_v = vcc_fin - vicm_fin
let bias_vcref_v = vcref_fin
let bias_vclmp_v = vclmp_fin
let bias_clamp_gap_mv = (vclmp_fin - vcref_fin) * 1e3
let bias_start_us = (t_in - t_en) * 1e6
echo "bias_iu_ua = $&bias_iu_ua"
echo "bias_iu_powerup_ua = $&bias_iu_powerup_ua"
echo "bias_iu_off_na = $&bias_iu_off_na"
echo "bias_vicm_below_vcc_v = $&bias_vicm_below_vcc_v"
echo "bias_vcref_v = $&bias_vcref_v"
echo "bias_vclmp_v = $&bias_vclmp_v"
echo "bias_clamp_gap_mv = $&bias_clamp_gap_mv"
echo "bias_start_us = $&bias_start_us"
.endc
.end
