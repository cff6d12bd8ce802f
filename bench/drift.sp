* ======================================================================================================================
* drift.sp: gain across temperature at three control levels
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: high range, code 0; the corner's own temperature is left for -40, 27, 85 C -----------------------------
* Each temperature is its own transient from a power-up start (supplies ramp in 3 us from uic), then VCTL holds
* 0.45, 0.7 and 0.95 V for 2 us each, read over the last 1 us (ten periods of 10 MHz). An ac operating point was
* not found at the fast_hot process at 27 C; the power-up start settles at every corner. Gear integration, 5 ns
* largest step (drift_mid_db 0.2826 dB at fast_hot as with 2 ns, in 40 % of the time; the states shortened to 1 us
* read 0.2893 dB: the gain at 0.7 V still settles) and 100 ns VCTL steps. Input 4 mV differential:
* with 20 mV the gain at 0.7 V read 0.18 dB above the ac bench's at tt (the quad's expansion at partial control).
.param ccpl=100p fin=10e6
.options method=gear
VCC    VCC     0 pwl(0 0 3u {vdd})
VDDD   VDDD    0 pwl(0 0 3u {vddd})
VEN    EN_S    0 pwl(0 0 3u {vddd})
VCTLS  VCTL_S  0 pwl(0 0 3u 0.45  5u 0.45  5.1u 0.7  7u 0.7  7.1u 0.95)
VRANGE RANGE_S 0 pwl(0 0 3u {vddd})
BSP    SP      0 V =  0.002 * sin(2 * pi * fin * time)
BSN    SN      0 V = -0.002 * sin(2 * pi * fin * time)
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- gain of each state: the output's and the input's 10 MHz Fourier terms over whole periods ------------------------
* As the ctlmmpu bench. At tt the gain at 0.7 V reads 13.754 / 13.764 / 13.805 dB at -40 / 27 / 85 C; the former ac
* version of this bench read 13.721 / 13.765 dB at -40 / 27 C (its operating point failed at fast_hot, 27 C).
.control
save inp inn outp outn
* ---- -40 C -----------------------------------------------------------------------------------------------------------
option temp=-40
tran 5n 9u 0 5n uic
let vi  = v(inp) - v(inn)
let vo  = v(outp) - v(outn)
let vis = vi * sin(2 * pi * 10e6 * time)
let vic = vi * cos(2 * pi * 10e6 * time)
let vos = vo * sin(2 * pi * 10e6 * time)
let voc = vo * cos(2 * pi * 10e6 * time)
meas tran is_0v45 integ vis from=4u to=5u
meas tran ic_0v45 integ vic from=4u to=5u
meas tran os_0v45 integ vos from=4u to=5u
meas tran oc_0v45 integ voc from=4u to=5u
let g = 10 * log10((os_0v45^2 + oc_0v45^2) / (is_0v45^2 + ic_0v45^2))
set g_0v45_m40 = "$&g"
meas tran is_mid integ vis from=6u to=7u
meas tran ic_mid integ vic from=6u to=7u
meas tran os_mid integ vos from=6u to=7u
meas tran oc_mid integ voc from=6u to=7u
let g = 10 * log10((os_mid^2 + oc_mid^2) / (is_mid^2 + ic_mid^2))
set g_mid_m40 = "$&g"
meas tran is_0v95 integ vis from=8u to=9u
meas tran ic_0v95 integ vic from=8u to=9u
meas tran os_0v95 integ vos from=8u to=9u
meas tran oc_0v95 integ voc from=8u to=9u
let g = 10 * log10((os_0v95^2 + oc_0v95^2) / (is_0v95^2 + ic_0v95^2))
set g_0v95_m40 = "$&g"
* ---- 27 C ------------------------------------------------------------------------------------------------------------
option temp=27
tran 5n 9u 0 5n uic
let vi  = v(inp) - v(inn)
let vo  = v(outp) - v(outn)
let vis = vi * sin(2 * pi * 10e6 * time)
let vic = vi * cos(2 * pi * 10e6 * time)
let vos = vo * sin(2 * pi * 10e6 * time)
let voc = vo * cos(2 * pi * 10e6 * time)
meas tran is_0v45 integ vis from=4u to=5u
meas tran ic_0v45 integ vic from=4u to=5u
meas tran os_0v45 integ vos from=4u to=5u
meas tran oc_0v45 integ voc from=4u to=5u
let g = 10 * log10((os_0v45^2 + oc_0v45^2) / (is_0v45^2 + ic_0v45^2))
set g_0v45_27 = "$&g"
meas tran is_mid integ vis from=6u to=7u
meas tran ic_mid integ vic from=6u to=7u
meas tran os_mid integ vos from=6u to=7u
meas tran oc_mid integ voc from=6u to=7u
let g = 10 * log10((os_mid^2 + oc_mid^2) / (is_mid^2 + ic_mid^2))
set g_mid_27 = "$&g"
meas tran is_0v95 integ vis from=8u to=9u
meas tran ic_0v95 integ vic from=8u to=9u
meas tran os_0v95 integ vos from=8u to=9u
meas tran oc_0v95 integ voc from=8u to=9u
let g = 10 * log10((os_0v95^2 + oc_0v95^2) / (is_0v95^2 + ic_0v95^2))
set g_0v95_27 = "$&g"
* ---- 85 C ------------------------------------------------------------------------------------------------------------
option temp=85
tran 5n 9u 0 5n uic
let vi  = v(inp) - v(inn)
let vo  = v(outp) - v(outn)
let vis = vi * sin(2 * pi * 10e6 * time)
let vic = vi * cos(2 * pi * 10e6 * time)
let vos = vo * sin(2 * pi * 10e6 * time)
let voc = vo * cos(2 * pi * 10e6 * time)
meas tran is_0v45 integ vis from=4u to=5u
meas tran ic_0v45 integ vic from=4u to=5u
meas tran os_0v45 integ vos from=4u to=5u
meas tran oc_0v45 integ voc from=4u to=5u
let g = 10 * log10((os_0v45^2 + oc_0v45^2) / (is_0v45^2 + ic_0v45^2))
set g_0v45_85 = "$&g"
meas tran is_mid integ vis from=6u to=7u
meas tran ic_mid integ vic from=6u to=7u
meas tran os_mid integ vos from=6u to=7u
meas tran oc_mid integ voc from=6u to=7u
let g = 10 * log10((os_mid^2 + oc_mid^2) / (is_mid^2 + ic_mid^2))
set g_mid_85 = "$&g"
meas tran is_0v95 integ vis from=8u to=9u
meas tran ic_0v95 integ vic from=8u to=9u
meas tran os_0v95 integ vos from=8u to=9u
meas tran oc_0v95 integ voc from=8u to=9u
let g = 10 * log10((os_0v95^2 + oc_0v95^2) / (is_0v95^2 + ic_0v95^2))
set g_0v95_85 = "$&g"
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
