* ======================================================================================================================
* cas.sp: the input cascodes in the amplifier, at rest and with 2 Vpp at the pins
* ======================================================================================================================

.include spice/elmva_bias.sp
.include spice/elmva_ctl.sp
.include spice/elmva_core.sp
.include spice/elmva_cas.sp
.include spice/elmva_range.sp
.include spice/elmva_buf.sp
.include spice/elmva_dac.sp
.include spice/elmva_ls.sp
.include spice/elmva.sp
.include bench/fixture.inc

* ---- options ---------------------------------------------------------------------------------------------------------
* The configuration's KLU solver (signoff/elmva_cas.toml). With the sparse solver the extracted block's factoring
* took minutes at fast_hot (8 min 17 s), and on the merged circuits its operating point was lost there; KLU with
* pivrel 1e-6 then lost tt's. KLU alone: every corner, under a minute each (design notes, "Drawn blocks in the
* amplifier").

* ---- sources: 1 MHz triangle, 2 Vpp differential at the pins (as the absmax bench); VCTL 1.2 V, high range, enabled --
* Only elmva_cas is judged here (extracted where signoff has its layout); the other blocks are their schematics.
.param ccpl=100n amp=1.03
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VEN    EN_S    0 {vddd}
VSP    SP      0 pwl(0 0 250n {amp/2} 750n {-amp/2} 1u 0) r=0
VSN    SN      0 pwl(0 0 250n {-amp/2} 750n {amp/2} 1u 0) r=0
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 {vddd}
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- figures ---------------------------------------------------------------------------------------------------------
* At rest (operating point): the cascodes' gate G against VCC and the pair's VCE. With 2 Vpp, over the last 2 us of
* 3 us: the smallest VCE of the high-range pair (the headroom the cascode sources leave it) and the smallest VDS of
* the cascodes themselves. A failed measure leaves its variable unset and stops the run.
.control
save inp inn xdut.cp xdut.cn xdut.kp xdut.kn xdut.t1h xdut.t2h xdut.xcas.g vcc
op
let g_below_vcc = v(vcc) - v(xdut.xcas.g)
let vce_rest = min(v(xdut.cp) - v(xdut.t1h), v(xdut.cn) - v(xdut.t2h))
let vds_rest = min(v(xdut.kp) - v(xdut.cp), v(xdut.kn) - v(xdut.cn))
let g_v = v(xdut.xcas.g)
set g_below_vcc = "$&g_below_vcc"
set vce_rest = "$&vce_rest"
set vds_rest = "$&vds_rest"
set g_v = "$&g_v"
tran 2n 3u 0 2n
let vin  = v(inp) - v(inn)
let vce1 = v(xdut.cp) - v(xdut.t1h)
let vce2 = v(xdut.cn) - v(xdut.t2h)
let vds1 = v(xdut.kp) - v(xdut.cp)
let vds2 = v(xdut.kn) - v(xdut.cn)
meas tran vce1_min min vce1 from=1u to=3u
meas tran vce2_min min vce2 from=1u to=3u
meas tran vds1_min min vds1 from=1u to=3u
meas tran vds2_min min vds2 from=1u to=3u
meas tran vin_max max vin from=1u to=3u
meas tran vin_min min vin from=1u to=3u
let cas_pair_vce_min_v = min(vce1_min, vce2_min)
let cas_vds_min_v = min(vds1_min, vds2_min)
let cas_vin_pp_v = vin_max - vin_min
echo "cas_gate_v = $g_v"
echo "cas_gate_below_vcc_v = $g_below_vcc"
echo "cas_pair_vce_rest_v = $vce_rest"
echo "cas_vds_rest_v = $vds_rest"
echo "cas_vin_pp_v = $&cas_vin_pp_v"
echo "cas_vds_min_v = $&cas_vds_min_v"
echo "cas_pair_vce_min_v = $&cas_pair_vce_min_v"
.endc
.end
