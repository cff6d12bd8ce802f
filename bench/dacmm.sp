* ---------------------------------------------------------------------------------------------------------------
* ELMVA bench dacmm: the DAC's steps at its carries, short, for the mismatch run
* ---------------------------------------------------------------------------------------------------------------
* A binary-weighted sign-magnitude DAC can lose monotonicity only where units hand over: at the sign change and
* at the magnitude carries 1-2, 3-4 and 7-8 on either side. From the operating point at code -8 (an operating
* point, not a DC sweep: ngspice's sweep starts with a direct iteration, which lost 4 of 30 mismatch samples),
* VCODE visits -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8, 200 ns each; V(OUTP,OUTN) is averaged over the last 50 ns of
* each code. Maximum gain, high range, no signal. At tt the levels lie within 0.051 mV of the dac bench's DC
* sweep (steps 2.250 to 2.291 mV here, 2.251 to 2.269 mV in the sweep).
* Figures: step_min_mv and step_max_mv, the smallest and largest of the ten steps.
.include spice/elmva.sp
.include bench/fixture.inc
.param ccpl=100p
VCC VCC 0 {vdd}
VDDD VDDD 0 {vddd}
VSP SP 0 0
VSN SN 0 0
VCTLS VCTL_S 0 1.2
VRANGE RANGE_S 0 {vddd}
* the code as bits: the bench's pattern generator, outside the amplifier
VCODE CODE 0 pwl(
+ 0n -8 200n -8 202n -7 400n -7 402n -4 600n -4 602n -3 800n -3 802n -2 1000n -2 1002n -1 1200n -1
+ 1202n 0 1400n 0 1402n 1 1600n 1 1602n 2 1800n 2 1802n 3 2000n 3 2002n 4 2200n 4 2202n 7 2400n 7
+ 2402n 8 2600n 8 )
BMAG MAG 0 V = abs(v(CODE))
BB3 B3 0 V = u(v(MAG) - 7.5)
BR3 R3 0 V = v(MAG) - 8*v(B3)
BB2 B2 0 V = u(v(R3) - 3.5)
BR2 R2 0 V = v(R3) - 4*v(B2)
BB1 B1 0 V = u(v(R2) - 1.5)
BB0 B0 0 V = u(v(R2) - 2*v(B1) - 0.5)
BTS TS_S 0 V = {vddd} * u(-v(CODE) - 0.5)
BTM3 TM3_S 0 V = {vddd} * v(B3)
BTM2 TM2_S 0 V = {vddd} * v(B2)
BTM1 TM1_S 0 V = {vddd} * v(B1)
BTM0 TM0_S 0 V = {vddd} * v(B0)
.control
save outp outn
tran 1n 2.6u 0 5n
let vos = v(outp) - v(outn)
meas tran v_m8  avg vos from=148n to=198n
meas tran v_m7  avg vos from=348n to=398n
meas tran v_m4  avg vos from=548n to=598n
meas tran v_m3  avg vos from=748n to=798n
meas tran v_m2  avg vos from=948n to=998n
meas tran v_m1  avg vos from=1148n to=1198n
meas tran v_p0  avg vos from=1348n to=1398n
meas tran v_p1  avg vos from=1548n to=1598n
meas tran v_p2  avg vos from=1748n to=1798n
meas tran v_p3  avg vos from=1948n to=1998n
meas tran v_p4  avg vos from=2148n to=2198n
meas tran v_p7  avg vos from=2348n to=2398n
meas tran v_p8  avg vos from=2548n to=2598n
let s_m8_m7 = (v_m7 - v_m8) * 1000
let s_m4_m3 = (v_m3 - v_m4) * 1000
let s_m3_m2 = (v_m2 - v_m3) * 1000
let s_m2_m1 = (v_m1 - v_m2) * 1000
let s_m1_p0 = (v_p0 - v_m1) * 1000
let s_p0_p1 = (v_p1 - v_p0) * 1000
let s_p1_p2 = (v_p2 - v_p1) * 1000
let s_p2_p3 = (v_p3 - v_p2) * 1000
let s_p3_p4 = (v_p4 - v_p3) * 1000
let s_p7_p8 = (v_p8 - v_p7) * 1000
let steps = vector(10)
let steps[0] = s_m8_m7
let steps[1] = s_m4_m3
let steps[2] = s_m3_m2
let steps[3] = s_m2_m1
let steps[4] = s_m1_p0
let steps[5] = s_p0_p1
let steps[6] = s_p1_p2
let steps[7] = s_p2_p3
let steps[8] = s_p3_p4
let steps[9] = s_p7_p8
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
.endc
.end
