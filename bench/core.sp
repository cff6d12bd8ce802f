* ======================================================================================================================
* core.sp: the gain cell alone, INP/INN to IOP/ION
* ======================================================================================================================

.include spice/elmva_bias.sp
.include spice/elmva_ctl.sp
.include spice/elmva_core.sp
.include spice/elmva_cas.sp
.include spice/elmva_range.sp
.include spice/elmva_buf.sp
.include spice/elmva_dac.sp
.include spice/elmva_ls.sp
.param ccpl=100p vctl=1.2

* ---- supplies and sources, as the fixture: 100 ohm differential IF, AC-coupled, pins through resistors ---------------
VCC     VCC     0     {vdd}
VDDD    VDDD    0     {vddd}
VSP     SP      0     dc 0 ac 0.5
VSN     SN      0     dc 0 ac 0.5 180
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

* ---- the core among the blocks that load it, wired as in the amplifier (VD on VCC, enabled) --------------------------
* Only elmva_core is judged here (extracted where signoff has its layout); the others are schematics.
Xbias   VCC VCC  0     INP   INN  VBN   VCREF VCLMP VCC 0                       elmva_bias
Xctl    VCC VCTL VCREF VCLMP IY1  IY2   VBN   VCC 0 0                           elmva_ctl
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

.control
save iop ion inp inn
* ---- high range, full control: gain V(IOP,ION) / V(INP,INN) at 10 MHz, -3 dB point against it ------------------------
ac dec 40 1e6 3e9
let g = db(abs((v(iop)-v(ion))/(v(inp)-v(inn))))
meas ac g_1v2 find g at=10e6
set g_1v2 = "$&g_1v2"
let gnorm = g - $g_1v2 + 3
meas ac f3db when gnorm=0 fall=1
set f3db = "$&f3db"
* ---- minimum control, VCTL 0.2 V -------------------------------------------------------------------------------------
alterparam vctl=0.2
reset
ac lin 3 9e6 11e6
let g = db(abs((v(iop)-v(ion))/(v(inp)-v(inn))))
meas ac g_0v2 find g at=10e6
set g_0v2 = "$&g_0v2"
* ---- figures: core_gain_hi_db, core_bw_mhz, core_range_hi_db = G(1.2 V) - G(0.2 V) -----------------------------------
* A failed measure leaves its variable unset and stops the run.
let core_gain_hi_db = $g_1v2
let core_bw_mhz = $f3db / 1e6
let core_range_hi_db = $g_1v2 - $g_0v2
echo "core_gain_hi_db = $&core_gain_hi_db"
echo "core_bw_mhz = $&core_bw_mhz"
echo "core_range_hi_db = $&core_range_hi_db"
.endc
.end
