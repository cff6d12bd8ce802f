* ======================================================================================================================
* dacmm.sp: the DAC's steps at its carries, short, for mismatch
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: supplies ramp in 3 us from uic; no signal, maximum gain, high range ------------------------------------
* No operating point: none was found at fast_hot in any mismatch sample, and the DC sweep lost 4 of 30 at tt.
.param ccpl=100p
VCC    VCC     0 pwl(0 0 3u {vdd})
VDDD   VDDD    0 pwl(0 0 3u {vddd})
VSP    SP      0 0
VSN    SN      0 0
VCTLS  VCTL_S  0 pwl(0 0 3u 1.2)
VRANGE RANGE_S 0 pwl(0 0 3u {vddd})

* ---- trim code: -8 from the start, then -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8 from 10 us, 200 ns each ----------------------
* Sign change and carries 1-2, 3-4, 7-8 each side: where a sign-magnitude DAC can lose monotonicity.
VCODE CODE 0 pwl(
+ 0 -8 9800n -8 10000n -8 10002n -7 10200n -7 10202n -4 10400n -4 10402n -3 10600n -3 10602n -2 10800n -2 10802n -1 11000n -1
+ 11002n 0 11200n 0 11202n 1 11400n 1 11402n 2 11600n 2 11602n 3 11800n 3 11802n 4 12000n 4 12002n 7 12200n 7
+ 12202n 8 12400n 8 )
BMAG   MAG     0 V = abs(v(CODE))
BB3    B3      0 V = u(v(MAG) - 7.5)
BR3    R3      0 V = v(MAG) - 8*v(B3)
BB2    B2      0 V = u(v(R3) - 3.5)
BR2    R2      0 V = v(R3) - 4*v(B2)
BB1    B1      0 V = u(v(R2) - 1.5)
BB0    B0      0 V = u(v(R2) - 2*v(B1) - 0.5)
BTS    TS_S    0 V = v(VDDD) * u(-v(CODE) - 0.5)
BTM3   TM3_S   0 V = v(VDDD) * v(B3)
BTM2   TM2_S   0 V = v(VDDD) * v(B2)
BTM1   TM1_S   0 V = v(VDDD) * v(B1)
BTM0   TM0_S   0 V = v(VDDD) * v(B0)

* ---- figures: step_min_mv, step_max_mv of the ten steps, each level averaged over its last 50 ns ---------------------
* At tt within 0.051 mV of the dac bench's sweep (steps 2.250 to 2.291 mV here, 2.251 to 2.269 there).
.control
save outp outn
tran 1n 12.4u 0 5n uic
let vos = v(outp) - v(outn)
meas tran v_m8  avg vos from=9948n to=9998n
meas tran v_m7  avg vos from=10148n to=10198n
meas tran v_m4  avg vos from=10348n to=10398n
meas tran v_m3  avg vos from=10548n to=10598n
meas tran v_m2  avg vos from=10748n to=10798n
meas tran v_m1  avg vos from=10948n to=10998n
meas tran v_p0  avg vos from=11148n to=11198n
meas tran v_p1  avg vos from=11348n to=11398n
meas tran v_p2  avg vos from=11548n to=11598n
meas tran v_p3  avg vos from=11748n to=11798n
meas tran v_p4  avg vos from=11948n to=11998n
meas tran v_p7  avg vos from=12148n to=12198n
meas tran v_p8  avg vos from=12348n to=12398n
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
