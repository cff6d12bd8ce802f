* ======================================================================================================================
* ctlmmpu.sp: control range and gain sign from a power-up start
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: supplies ramp in 3 us from uic; then five states ------------------------------------------------------
* No operating point: at fast_hot none was found in any mismatch sample (the ctlmm bench's ac runs).
*   3-5.5 us    high range, VCTL 1.2 V     input 20 mV differential
*   5.5-6.5 us  high range, VCTL 1.1 V     input 20 mV (droop, findings F4, R7)
*   6.5-7.5 us  high range, VCTL 0.2 V     input 20 mV
*   7.5-8.5 us  low range,  VCTL 1.2 V     input 200 mV
*   8.5-9.5 us  low range,  VCTL 0.2 V     input 200 mV
* Each state is read over its last 0.5 us (five periods of 10 MHz). Steps take 100 ns, RANGE 300 ns: with every block
* drawn a 100 ns range edge stopped 10 of 30 slow_cold samples at 7.55 us ('timestep too small' in the buffer's replica
* diode xqr1, CI on 0575561); with 300 ns sample 1 runs through, its high-range figures the same to 0.0001 dB.
* Gear integration: with trapezoidal and 10 ns steps, fast_hot sample 11 stopped at the range switch (timestep too
* small in a buffer npn13G2); either change alone cured it, with figures equal to 4 digits. 5 ns largest step and the
* states above (2 us each, read over 1 us, with 2 ns steps before): samples 1 and 2 read the same high-range control
* range within 0.015 dB, the low range 0.022 dB lower, the droop within 0.0001 dB, in a third of the time.
* The command bench python/elmva/ctlmm_bench.py adds the header and the netlist, and runs the deck once more with 2 ns
* steps where ngspice stops.
.param ccpl=100p fin=10e6
.options method=gear
VCC    VCC     0 pwl(0 0 3u {vdd})
VDDD   VDDD    0 pwl(0 0 3u {vddd})
VEN    EN_S    0 pwl(0 0 3u {vddd})
VCTLS  VCTL_S  0 pwl(0 0 3u 1.2  5.5u 1.2  5.6u 1.1  6.5u 1.1  6.6u 0.2  7.5u 0.2  7.6u 1.2  8.5u 1.2  8.6u 0.2)
VRANGE RANGE_S 0 pwl(0 0 3u {vddd}  7.5u {vddd}  7.8u 0)
VAMP   AMP     0 pwl(0 0.01  7.5u 0.01  7.6u 0.1)
BSP    SP      0 V =  v(AMP) * sin(2 * pi * fin * time)
BSN    SN      0 V = -v(AMP) * sin(2 * pi * fin * time)
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- figures: the fundamental of input and output over each window (whole periods), gain = out / in ------------------
* ctrl_range_*_db = G(1.2 V) - G(0.2 V); sign_0v2_* = sign of Re G(0.2 V) against Re G(1.2 V), as the ctlmm bench;
* droop_1v1_hi_db = G(1.2 V) - G(1.1 V), high range.
* A drift of the output's DC of b V/s reads as b / (pi fin) in the sine term: 11 uV for 1.8 mV in 5 us, under 0.5 %
* of the smallest output (about 2.5 mV at 0.2 V in either range).
.control
save inp inn outp outn
tran 5n 9.5u 0 5n uic
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let sw = sin(2 * pi * 10e6 * time)
let cw = cos(2 * pi * 10e6 * time)
let vis = vi * sw
let vic = vi * cw
let vos = vo * sw
let voc = vo * cw
meas tran is_h12 integ vis from=5u to=5.5u
meas tran ic_h12 integ vic from=5u to=5.5u
meas tran os_h12 integ vos from=5u to=5.5u
meas tran oc_h12 integ voc from=5u to=5.5u
meas tran is_h11 integ vis from=6u to=6.5u
meas tran ic_h11 integ vic from=6u to=6.5u
meas tran os_h11 integ vos from=6u to=6.5u
meas tran oc_h11 integ voc from=6u to=6.5u
meas tran is_h02 integ vis from=7u to=7.5u
meas tran ic_h02 integ vic from=7u to=7.5u
meas tran os_h02 integ vos from=7u to=7.5u
meas tran oc_h02 integ voc from=7u to=7.5u
meas tran is_l12 integ vis from=8u to=8.5u
meas tran ic_l12 integ vic from=8u to=8.5u
meas tran os_l12 integ vos from=8u to=8.5u
meas tran oc_l12 integ voc from=8u to=8.5u
meas tran is_l02 integ vis from=9u to=9.5u
meas tran ic_l02 integ vic from=9u to=9.5u
meas tran os_l02 integ vos from=9u to=9.5u
meas tran oc_l02 integ voc from=9u to=9.5u
* complex gain (os + j oc) / (is + j ic): real part and magnitude
let re_h12 = (os_h12 * is_h12 + oc_h12 * ic_h12) / (is_h12^2 + ic_h12^2)
let im_h12 = (oc_h12 * is_h12 - os_h12 * ic_h12) / (is_h12^2 + ic_h12^2)
let re_h11 = (os_h11 * is_h11 + oc_h11 * ic_h11) / (is_h11^2 + ic_h11^2)
let im_h11 = (oc_h11 * is_h11 - os_h11 * ic_h11) / (is_h11^2 + ic_h11^2)
let re_h02 = (os_h02 * is_h02 + oc_h02 * ic_h02) / (is_h02^2 + ic_h02^2)
let im_h02 = (oc_h02 * is_h02 - os_h02 * ic_h02) / (is_h02^2 + ic_h02^2)
let re_l12 = (os_l12 * is_l12 + oc_l12 * ic_l12) / (is_l12^2 + ic_l12^2)
let im_l12 = (oc_l12 * is_l12 - os_l12 * ic_l12) / (is_l12^2 + ic_l12^2)
let re_l02 = (os_l02 * is_l02 + oc_l02 * ic_l02) / (is_l02^2 + ic_l02^2)
let im_l02 = (oc_l02 * is_l02 - os_l02 * ic_l02) / (is_l02^2 + ic_l02^2)
let g_h12 = 10 * log10(re_h12^2 + im_h12^2)
let g_h11 = 10 * log10(re_h11^2 + im_h11^2)
let g_h02 = 10 * log10(re_h02^2 + im_h02^2)
let g_l12 = 10 * log10(re_l12^2 + im_l12^2)
let g_l02 = 10 * log10(re_l02^2 + im_l02^2)
let ctrl_range_hi_db = g_h12 - g_h02
let ctrl_range_lo_db = g_l12 - g_l02
let droop_1v1_hi_db  = g_h12 - g_h11
let sign_0v2_hi      = (re_h02 * re_h12) / abs(re_h02 * re_h12)
let sign_0v2_lo      = (re_l02 * re_l12) / abs(re_l02 * re_l12)
echo "gain_1v2_hi_db = $&g_h12"
echo "gain_1v1_hi_db = $&g_h11"
echo "gain_0v2_hi_db = $&g_h02"
echo "gain_1v2_lo_db = $&g_l12"
echo "gain_0v2_lo_db = $&g_l02"
echo "ctrl_range_hi_db = $&ctrl_range_hi_db"
echo "ctrl_range_lo_db = $&ctrl_range_lo_db"
echo "droop_1v1_hi_db = $&droop_1v1_hi_db"
echo "sign_0v2_hi = $&sign_0v2_hi"
echo "sign_0v2_lo = $&sign_0v2_lo"
.endc
.end
