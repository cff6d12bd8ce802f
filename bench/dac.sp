* ======================================================================================================================
* dac.sp: output offset for all 31 trim codes
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: supplies ramp in 3 us from uic; no signal, VCTL 1.2 V, high range -------------------------------------
* A power-up transient, not a DC sweep: at fast_hot the sweep took 15 min (its operating point reached through the
* npn13G2 model's NaN, design notes); this record takes about 70 s at every corner.
.param ccpl=100p
VCC    VCC     0 pwl(0 0 3u {vdd})
VDDD   VDDD    0 pwl(0 0 3u {vddd})
VEN    EN_S    0 pwl(0 0 3u {vddd})
VSP    SP      0 0
VSN    SN      0 0
VCTLS  VCTL_S  0 pwl(0 0 3u 1.2)
VRANGE RANGE_S 0 pwl(0 0 3u {vddd})

* ---- trim code: -15 from the start, then -14 to +15 from 6 us, 200 ns each, 2 ns edges ------------------------------
* CODE (-15 to +15) as bits on TS, TM3..TM0, c = (TS ? -1 : 1) x TM: the bench's pattern generator, outside the
* amplifier.
VCODE CODE 0 pwl(
+ 0 -15 6000n -15 6002n -14 6200n -14 6202n -13 6400n -13 6402n -12 6600n -12 6602n -11 6800n -11 6802n -10 7000n -10
+ 7002n -9 7200n -9 7202n -8 7400n -8 7402n -7 7600n -7 7602n -6 7800n -6 7802n -5 8000n -5 8002n -4 8200n -4 8202n -3
+ 8400n -3 8402n -2 8600n -2 8602n -1 8800n -1 8802n 0 9000n 0 9002n 1 9200n 1 9202n 2 9400n 2 9402n 3 9600n 3 9602n 4
+ 9800n 4 9802n 5 10000n 5 10002n 6 10200n 6 10202n 7 10400n 7 10402n 8 10600n 8 10602n 9 10800n 9 10802n 10 11000n 10
+ 11002n 11 11200n 11 11202n 12 11400n 12 11402n 13 11600n 13 11602n 14 11800n 14 11802n 15 )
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

* ---- record: each code's level, averaged over its last 50 ns, written to dac.txt as (code, offset) ------------------
* The post script prints step_max_mv, step_min_mv (positive: monotonic), vos_code0_mv, span_mv.
* gear and a 20 ns largest step (a 50 ns window then holds time points; the DAC steps of the former dacmm bench were
* the same within 0.001 mV with 5 ns). A failed meas keeps its old value (kit notes): each level starts at 1 kV, which
* the post script refuses as a level that was not measured.
.options method=gear
.control
save outp outn
tran 1n 12u 0 20n uic
let vos_t = v(outp) - v(outn)
let levels = vector(31)
let k = 0
while k < 31
  let t_to = 5998e-9 + 200e-9 * k
  let t_from = t_to - 50e-9
  let level = 1000
  meas tran level avg vos_t from=$&t_from to=$&t_to
  let levels[k] = level
  let k = k + 1
end
setplot new
let code = vector(31) - 15
let vos = tran1.levels
setscale code
wrdata dac.txt vos
.endc
.end
