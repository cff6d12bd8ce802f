* ======================================================================================================================
* ac.sp: gain, control range, bandwidth and sign of the gain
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
* ---- high range: VCTL 1.2 V (with the -3 dB point), 1.1 V, 0.2 V, 0 V ------------------------------------------------
ac dec 40 1e6 3e9
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_hi_1v2 find g at=10e6
set g_hi_1v2 = "$&g_hi_1v2"
meas ac re_hi_1v2 find gre at=10e6
set re_hi_1v2 = "$&re_hi_1v2"
let gnorm = g - $g_hi_1v2 + 3
meas ac f3db when gnorm=0 fall=1
set f3db = "$&f3db"
alterparam vctl=1.1
reset
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_hi_1v1 find g at=10e6
set g_hi_1v1 = "$&g_hi_1v1"
alterparam vctl=0.2
reset
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_hi_0v2 find g at=10e6
set g_hi_0v2 = "$&g_hi_0v2"
meas ac re_hi_0v2 find gre at=10e6
set re_hi_0v2 = "$&re_hi_0v2"
alterparam vctl=0
reset
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac re_hi_0v find gre at=10e6
set re_hi_0v = "$&re_hi_0v"
* ---- low range: VCTL 1.2 V, 0.2 V, 0 V -------------------------------------------------------------------------------
alterparam rng=0
alterparam vctl=1.2
reset
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_lo_1v2 find g at=10e6
set g_lo_1v2 = "$&g_lo_1v2"
meas ac re_lo_1v2 find gre at=10e6
set re_lo_1v2 = "$&re_lo_1v2"
alterparam vctl=0.2
reset
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g_lo_0v2 find g at=10e6
set g_lo_0v2 = "$&g_lo_0v2"
meas ac re_lo_0v2 find gre at=10e6
set re_lo_0v2 = "$&re_lo_0v2"
alterparam vctl=0
reset
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac re_lo_0v find gre at=10e6
set re_lo_0v = "$&re_lo_0v"
* ---- figures ---------------------------------------------------------------------------------------------------------
* Gain V(OUTP,OUTN) / V(INP,INN) at 10 MHz; bandwidth against the 10 MHz gain; droop G(1.2 V) - G(1.1 V) (F4).
* sign_*: sign of the real part of the gain against its sign at 1.2 V (F5).
* A failed measure leaves its variable unset and stops the run.
let gain_max_hi_db = $g_hi_1v2
let gain_max_lo_db = $g_lo_1v2
let ctrl_range_hi_db = $g_hi_1v2 - $g_hi_0v2
let ctrl_range_lo_db = $g_lo_1v2 - $g_lo_0v2
let bw_hi_mhz = $f3db / 1e6
let gain_1v1_hi_db = $g_hi_1v1
let droop_1v1_hi_db = $g_hi_1v2 - $g_hi_1v1
let sign_0v2_hi = (($re_hi_0v2 * $re_hi_1v2) / abs($re_hi_0v2 * $re_hi_1v2))
let sign_0v_hi = (($re_hi_0v * $re_hi_1v2) / abs($re_hi_0v * $re_hi_1v2))
let sign_0v2_lo = (($re_lo_0v2 * $re_lo_1v2) / abs($re_lo_0v2 * $re_lo_1v2))
let sign_0v_lo = (($re_lo_0v * $re_lo_1v2) / abs($re_lo_0v * $re_lo_1v2))
echo "gain_max_hi_db = $&gain_max_hi_db"
echo "gain_max_lo_db = $&gain_max_lo_db"
echo "ctrl_range_hi_db = $&ctrl_range_hi_db"
echo "ctrl_range_lo_db = $&ctrl_range_lo_db"
echo "bw_hi_mhz = $&bw_hi_mhz"
echo "gain_1v1_hi_db = $&gain_1v1_hi_db"
echo "droop_1v1_hi_db = $&droop_1v1_hi_db"
echo "sign_0v2_hi = $&sign_0v2_hi"
echo "sign_0v_hi = $&sign_0v_hi"
echo "sign_0v2_lo = $&sign_0v2_lo"
echo "sign_0v_lo = $&sign_0v_lo"
.endc
.end
