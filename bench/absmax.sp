* ======================================================================================================================
* absmax.sp: input pair and output at 2 Vpp absolute maximum
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: 1 MHz triangle, 2 Vpp differential at the pins; VCTL 1.2 V, each range in turn -------------------------
* 1 MHz, not 10 MHz: the output's 1 ns lag would read as a 10 mV fall at each turn of a 10 MHz triangle.
.param ccpl=100n rng=1 amp=1.03
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VEN    EN_S    0 {vddd}
VSP    SP      0 pwl(0 0 250n {amp/2} 750n {-amp/2} 1u 0) r=0
VSN    SN      0 pwl(0 0 250n {-amp/2} 750n {amp/2} 1u 0) r=0
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 {vddd*rng}
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- figures: vce_pair_min_hi_v, vce_pair_min_lo_v and the smaller, vce_pair_min_v -----------------------------------
* absmax_hi.txt, absmax_lo.txt hold vin, vout; the post script adds foldback_*_mv (R4) and vin_pp_*_v.
.control
save inp inn outp outn xdut.cp xdut.cn xdut.t1h xdut.t2h xdut.t1l xdut.t2l
* ---- high range: smallest VCE of the selected pair over the last 2 us, then the record -------------------------------
tran 2n 3u 0 2n
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vce1 = v(xdut.cp) - v(xdut.t1h)
let vce2 = v(xdut.cn) - v(xdut.t2h)
meas tran m1_hi min vce1 from=1u to=3u
meas tran m2_hi min vce2 from=1u to=3u
let pair = vector(2)
let pair[0] = m1_hi
let pair[1] = m2_hi
let vce_pair_min_hi_v = vecmin(pair)
set vmin_hi = "$&vce_pair_min_hi_v"
linearize vin vout
wrdata absmax_hi.txt vin vout
* ---- low range, the same ---------------------------------------------------------------------------------------------
alterparam rng=0
reset
tran 2n 3u 0 2n
let vin  = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vce1 = v(xdut.cp) - v(xdut.t1l)
let vce2 = v(xdut.cn) - v(xdut.t2l)
meas tran m1_lo min vce1 from=1u to=3u
meas tran m2_lo min vce2 from=1u to=3u
let pair = vector(2)
let pair[0] = m1_lo
let pair[1] = m2_lo
let vce_pair_min_lo_v = vecmin(pair)
set vmin_lo = "$&vce_pair_min_lo_v"
linearize vin vout
wrdata absmax_lo.txt vin vout
echo "vce_pair_min_hi_v = $vmin_hi"
echo "vce_pair_min_lo_v = $vmin_lo"
let both = vector(2)
let both[0] = $vmin_hi
let both[1] = $vmin_lo
let vce_pair_min_v = vecmin(both)
echo "vce_pair_min_v = $&vce_pair_min_v"
.endc
.end
