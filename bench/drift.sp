* ELMVA bench drift: gain at 10 MHz at mid control (VCTL 0.7 V), high range, at -40, 27 and 85 C inside one run.
* Figure: drift_mid_db = largest minus smallest of the three gains; also gain_mid_m40_db, gain_mid_27_db,
* gain_mid_85_db. The corner's own temperature is left for these three.
.include spice/elmva.sp
.include bench/fixture.inc
.param ccpl=100p
VCC VCC 0 {vdd}
VDDD VDDD 0 {vddd}
VSP SP 0 dc 0 ac 0.5
VSN SN 0 dc 0 ac 0.5 180
VCTLS VCTL_S 0 0.7
VRANGE RANGE_S 0 {vddd}
VTS TS_S 0 0
VTM3 TM3_S 0 0
VTM2 TM2_S 0 0
VTM1 TM1_S 0 0
VTM0 TM0_S 0 0
.control
save outp outn inp inn
option temp=-40
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_m40 find g at=10e6
set g_m40 = "$&g_m40"
option temp=27
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_27 find g at=10e6
set g_27 = "$&g_27"
option temp=85
ac lin 3 9e6 11e6
let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
meas ac g_85 find g at=10e6
set g_85 = "$&g_85"
let gains = vector(3)
let gains[0] = $g_m40
let gains[1] = $g_27
let gains[2] = $g_85
let drift_mid_db = vecmax(gains) - vecmin(gains)
let gain_mid_m40_db = gains[0]
let gain_mid_27_db = gains[1]
let gain_mid_85_db = gains[2]
echo "gain_mid_m40_db = $&gain_mid_m40_db"
echo "gain_mid_27_db = $&gain_mid_27_db"
echo "gain_mid_85_db = $&gain_mid_85_db"
echo "drift_mid_db = $&drift_mid_db"
.endc
.end
