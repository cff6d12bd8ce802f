* ======================================================================================================================
* drift.sp: gain across temperature at three control levels
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: high range, code 0; the corner's own temperature is left for -40, 27, 85 C -----------------------------
.param ccpl=100p
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VSP    SP      0 dc 0 ac 0.5
VSN    SN      0 dc 0 ac 0.5 180
VCTLS  VCTL_S  0 0.7
VRANGE RANGE_S 0 {vddd}
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

.control
save outp outn inp inn
* ---- -40 C: VCTL 0.45, 0.7, 0.95 V -----------------------------------------------------------------------------------
option temp=-40
alter VCTLS dc=0.45
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_0v45_m40 find g at=10e6
set g_0v45_m40 = "$&g_0v45_m40"
alter VCTLS dc=0.7
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_mid_m40 find g at=10e6
set g_mid_m40 = "$&g_mid_m40"
alter VCTLS dc=0.95
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_0v95_m40 find g at=10e6
set g_0v95_m40 = "$&g_0v95_m40"
* ---- 27 C ------------------------------------------------------------------------------------------------------------
option temp=27
alter VCTLS dc=0.45
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_0v45_27 find g at=10e6
set g_0v45_27 = "$&g_0v45_27"
alter VCTLS dc=0.7
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_mid_27 find g at=10e6
set g_mid_27 = "$&g_mid_27"
alter VCTLS dc=0.95
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_0v95_27 find g at=10e6
set g_0v95_27 = "$&g_0v95_27"
* ---- 85 C ------------------------------------------------------------------------------------------------------------
option temp=85
alter VCTLS dc=0.45
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_0v45_85 find g at=10e6
set g_0v45_85 = "$&g_0v45_85"
alter VCTLS dc=0.7
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_mid_85 find g at=10e6
set g_mid_85 = "$&g_mid_85"
alter VCTLS dc=0.95
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_0v95_85 find g at=10e6
set g_0v95_85 = "$&g_0v95_85"
* ---- figures: largest minus smallest gain over the three temperatures, each control level (dB) -----------------------
* drift_mid_db at 0.7 V is the stretch row; gain_mid_*_db are the three gains at 0.7 V.
* A meas that finds nothing leaves no vector, and its echo then fails.
let gs = vector(3)
let gs[0] = $g_0v45_m40
let gs[1] = $g_0v45_27
let gs[2] = $g_0v45_85
let drift_0v45_db = vecmax(gs) - vecmin(gs)
let gs = vector(3)
let gs[0] = $g_mid_m40
let gs[1] = $g_mid_27
let gs[2] = $g_mid_85
let drift_mid_db = vecmax(gs) - vecmin(gs)
let gs = vector(3)
let gs[0] = $g_0v95_m40
let gs[1] = $g_0v95_27
let gs[2] = $g_0v95_85
let drift_0v95_db = vecmax(gs) - vecmin(gs)
let gain_mid_m40_db = $g_mid_m40
let gain_mid_27_db = $g_mid_27
let gain_mid_85_db = $g_mid_85
echo "gain_mid_m40_db = $&gain_mid_m40_db"
echo "gain_mid_27_db = $&gain_mid_27_db"
echo "gain_mid_85_db = $&gain_mid_85_db"
echo "drift_0v45_db = $&drift_0v45_db"
echo "drift_mid_db = $&drift_mid_db"
echo "drift_0v95_db = $&drift_0v95_db"
.endc
.end
