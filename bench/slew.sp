* ======================================================================================================================
* slew.sp: the gain's sign per 10 MHz cycle while VCTL slews through the clamp
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: high range, 20 mV differential at 10 MHz through the 100 ohm source; VCTL from its 100 ohm driver ------
*   0   - 0.6 us   VCTL 1.2 V                   maximum gain, the sign's reference
*   0.6 - 1.6 us   ramp 1.2 V to 0 V, 1.2 V/us  (finding R6)
*   1.6 - 2.2 us   VCTL 0 V                     the floor
*   2.2 - 3.2 us   ramp 0 V to 1.2 V, 1.2 V/us
*   3.2 - 3.8 us   VCTL 1.2 V
*   3.8 - 3.9 us   step 1.2 V to 0 V in 100 ns
*   3.9 - 4.6 us   VCTL 0 V
*   4.6 - 4.7 us   step 0 V to 1.2 V in 100 ns
*   4.7 - 5.0 us   VCTL 1.2 V
* Gear integration and a 1 ns largest step: the clamp's own events last a few ns.
.param ccpl=100p fin=10e6
.options method=gear
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VEN    EN_S    0 {vddd}
VCTLS  VCTL_S  0 pwl(0 1.2  0.6u 1.2  1.6u 0  2.2u 0  3.2u 1.2  3.8u 1.2  3.9u 0  4.6u 0  4.7u 1.2)
VRANGE RANGE_S 0 {vddd}
BSP    SP      0 V =  0.01 * sin(2 * pi * fin * time)
BSN    SN      0 V = -0.01 * sin(2 * pi * fin * time)
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- record: input and output at the pins and VCTL; the post (elmva.ctl_post slew) demodulates each cycle -----------
.control
save inp inn outp outn vctl
tran 0.5n 5u 0 1n
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
wrdata slew.txt vi vo v(vctl)
.endc
.end
