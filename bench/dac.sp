* ======================================================================================================================
* dac.sp: output offset for all 31 trim codes
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: no signal, VCTL 1.2 V, high range ----------------------------------------------------------------------
.param ccpl=100p
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VSP    SP      0 0
VSN    SN      0 0
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 {vddd}

* ---- trim code: CODE (-15 to +15) as bits on TS, TM3..TM0, c = (TS ? -1 : 1) x TM ------------------------------------
* The bench's pattern generator, outside the amplifier.
VCODE  CODE    0 0
BMAG   MAG     0 V = abs(v(CODE))
BB3    B3      0 V = u(v(MAG) - 7.5)
BR3    R3      0 V = v(MAG) - 8*v(B3)
BB2    B2      0 V = u(v(R3) - 3.5)
BR2    R2      0 V = v(R3) - 4*v(B2)
BB1    B1      0 V = u(v(R2) - 1.5)
BB0    B0      0 V = u(v(R2) - 2*v(B1) - 0.5)
BTS    TS_S    0 V = {vddd} * u(-v(CODE) - 0.5)
BTM3   TM3_S   0 V = {vddd} * v(B3)
BTM2   TM2_S   0 V = {vddd} * v(B2)
BTM1   TM1_S   0 V = {vddd} * v(B1)
BTM0   TM0_S   0 V = {vddd} * v(B0)

* ---- DC sweep of the code, written to dac.txt ------------------------------------------------------------------------
* The post script prints step_max_mv, step_min_mv (positive: monotonic), vos_code0_mv, span_mv.
.control
save outp outn
dc VCODE -15 15 1
let vos = v(outp) - v(outn)
wrdata dac.txt vos
.endc
.end
