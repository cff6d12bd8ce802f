* ======================================================================================================================
* idd.sp: supply current, VCC plus VDDD, idle at maximum gain
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: supplies ramp from 0 in 1 us; no signal, VCTL 1.2 V, high range, code 0 --------------------------------
.param ccpl=100p
VCC    VCC     0 pwl(0 0 1u {vdd})
VDDD   VDDD    0 pwl(0 0 1u {vddd})
VEN    EN_S    0 pwl(0 0 1u {vddd})
VSP    SP      0 0
VSN    SN      0 0
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 pwl(0 0 1u {vddd})
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- transient, current averaged from 15 to 20 us; icc_ma = ivcc_ma + ivddd_ma ---------------------------------------
.control
save i(vcc) i(vddd)
tran 10n 20u uic
meas tran ivcc_avg avg i(vcc) from=15u to=20u
meas tran ivddd_avg avg i(vddd) from=15u to=20u
let ivcc_ma = -ivcc_avg * 1000
let ivddd_ma = -ivddd_avg * 1000
let icc_ma = ivcc_ma + ivddd_ma
echo "ivcc_ma = $&ivcc_ma"
echo "ivddd_ma = $&ivddd_ma"
echo "icc_ma = $&icc_ma"
.endc
.end
