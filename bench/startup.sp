* ======================================================================================================================
* startup.sp: bias start-up from the zero-current state
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc
.param ccpl=100p ramp=10n

* ---- options ---------------------------------------------------------------------------------------------------------
* gear and a 20 ns step: longer steps stalled a self-heating npn13G2 near VCC = 1.4 V (design notes, Benches); with
* 50 ns on the 100 us ramp the three corners passed but slow transistors at -40 C and 3.6 V stalled (crossings).
* gmin 1e-10 S (0.3 nA at 3 V): without the start-up device the 100 us ramp stopped at slow_cold (design notes).
.options method=gear gmin=1e-10

* ---- sources: VCC and VDDD ramp in 10 ns, then 100 us; loads on, no signal, maximum gain, high range -----------------
VCC    VCC     0 pwl(0 0 {ramp} {vdd})
VDDD   VDDD    0 pwl(0 0 {ramp} {vddd})
VEN    EN_S    0 pwl(0 0 {ramp} {vddd})
VSP    SP      0 0
VSN    SN      0 0
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 pwl(0 0 {ramp} {vddd})
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- transients from uic (every node at 0 V, the loop at its degenerate point) ---------------------------------------
* IU0 read as V(xdut.xbias.e2) = IU0 x 2.25 kohm. The post script prints t_start_us, the longer of
* the two times from VCC at 90 % to IU0 within 2 % of its final value, and each ramp's own.
.control
save vcc xdut.xbias.e2
tran 1n 20u 0 20n uic
wrdata startup_10n.txt v(vcc) v(xdut.xbias.e2)
alterparam ramp=100u
reset
tran 10n 130u 0 20n uic
wrdata startup_100u.txt v(vcc) v(xdut.xbias.e2)
.endc
.end
