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

* ---- trim code: -8 from the start, then -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8 from 6 us, 200 ns each -----------------------
* Sign change and carries 1-2, 3-4, 7-8 each side: where a sign-magnitude DAC can lose monotonicity.
VCODE CODE 0 pwl(
+ 0 -8 5800n -8 6000n -8 6002n -7 6200n -7 6202n -4 6400n -4 6402n -3 6600n -3 6602n -2 6800n -2 6802n -1 7000n -1
+ 7002n 0 7200n 0 7202n 1 7400n 1 7402n 2 7600n 2 7602n 3 7800n 3 7802n 4 8000n 4 8002n 7 8200n 7
+ 8202n 8 8400n 8 )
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
* At tt within 0.051 mV of the dac bench's sweep (steps 2.129 to 2.171 mV here, 2.131 to 2.148 there).
* gear: fast_hot sample 11 stalled at the first code edge (6.0 us) in a follower collector diode with the default
* trapezoidal rule ('timestep too small' in xbuf.xqcn_4, a self-heating npn13G2; design notes).
.options method=gear
.control
save outp outn
tran 1n 8.4u 0 5n uic
let vos = v(outp) - v(outn)
meas tran v_m8  avg vos from=5948n to=5998n
meas tran v_m7  avg vos from=6148n to=6198n
meas tran v_m4  avg vos from=6348n to=6398n
meas tran v_m3  avg vos from=6548n to=6598n
meas tran v_m2  avg vos from=6748n to=6798n
meas tran v_m1  avg vos from=6948n to=6998n
meas tran v_p0  avg vos from=7148n to=7198n
meas tran v_p1  avg vos from=7348n to=7398n
meas tran v_p2  avg vos from=7548n to=7598n
meas tran v_p3  avg vos from=7748n to=7798n
meas tran v_p4  avg vos from=7948n to=7998n
meas tran v_p7  avg vos from=8148n to=8198n
meas tran v_p8  avg vos from=8348n to=8398n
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
