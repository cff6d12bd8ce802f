* ======================================================================================================================
* ctlmm.sp: control range and gain sign, short, for mismatch
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: IF, VCTL, RANGE; trim code 0 ---------------------------------------------------------------------------
.param ccpl=100p rng=1 vctl=1.2
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VEN    EN_S    0 {vddd}
VSP    SP      0 dc 0 ac 0.5
VSN    SN      0 dc 0 ac 0.5 180
VCTLS  VCTL_S  0 {vctl}
VRANGE RANGE_S 0 {vddd*rng}
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

.control
save outp outn inp inn
* ---- high range, VCTL 1.2 V, 1.1 V, then 0.2 V (three-point ac sweeps, short for 30 samples) ------------------------
ac lin 3 9e6 11e6
let g   = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_hi_1v2  find g   at=10e6
meas ac re_hi_1v2 find gre at=10e6
set g_hi_1v2  = "$&g_hi_1v2"
set re_hi_1v2 = "$&re_hi_1v2"
alterparam vctl=1.1
reset
ac lin 3 9e6 11e6
let g   = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_hi_1v1  find g   at=10e6
set g_hi_1v1  = "$&g_hi_1v1"
alterparam vctl=0.2
reset
ac lin 3 9e6 11e6
let g   = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_hi_0v2  find g   at=10e6
meas ac re_hi_0v2 find gre at=10e6
set g_hi_0v2  = "$&g_hi_0v2"
set re_hi_0v2 = "$&re_hi_0v2"
* ---- low range, VCTL 1.2 V then 0.2 V --------------------------------------------------------------------------------
alterparam rng=0
alterparam vctl=1.2
reset
ac lin 3 9e6 11e6
let g   = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_lo_1v2  find g   at=10e6
meas ac re_lo_1v2 find gre at=10e6
set g_lo_1v2  = "$&g_lo_1v2"
set re_lo_1v2 = "$&re_lo_1v2"
alterparam vctl=0.2
reset
ac lin 3 9e6 11e6
let g   = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_lo_0v2  find g   at=10e6
meas ac re_lo_0v2 find gre at=10e6
set g_lo_0v2  = "$&g_lo_0v2"
set re_lo_0v2 = "$&re_lo_0v2"
* ---- figures: ctrl_range_*_db = G(1.2 V) - G(0.2 V); sign_0v2_* = sign at 0.2 V against 1.2 V ------------------------
* droop_1v1_hi_db = G(1.2 V) - G(1.1 V), high range: near 0 when 1.2 V is full control (findings F4, R7).
* A null past VCLMP (F5, R2) shows as a lost or inverted gain at 0.2 V. A failed measure stops the run.
let ctrl_range_hi_db = $g_hi_1v2 - $g_hi_0v2
let ctrl_range_lo_db = $g_lo_1v2 - $g_lo_0v2
let droop_1v1_hi_db  = $g_hi_1v2 - $g_hi_1v1
let sign_0v2_hi      = (($re_hi_0v2 * $re_hi_1v2) / abs($re_hi_0v2 * $re_hi_1v2))
let sign_0v2_lo      = (($re_lo_0v2 * $re_lo_1v2) / abs($re_lo_0v2 * $re_lo_1v2))
echo "gain_0v2_hi_db = $g_hi_0v2"
echo "gain_0v2_lo_db = $g_lo_0v2"
echo "ctrl_range_hi_db = $&ctrl_range_hi_db"
echo "ctrl_range_lo_db = $&ctrl_range_lo_db"
echo "droop_1v1_hi_db = $&droop_1v1_hi_db"
echo "sign_0v2_hi = $&sign_0v2_hi"
echo "sign_0v2_lo = $&sign_0v2_lo"
.endc
.end
