* ======================================================================================================================
* pden.sp: power-down mode: disable time, standby current, enable time
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc
.param ccpl=100p
* gear: self-heating npn13G2 stall less (kit notes)
.options method=gear

* ---- sources: every node from 0 V (uic), 1 us ramps with EN high; EN falls at 3 us, rises at 13 us -----------------
* 1 ns edges through the fixture's 50 ohm. 20 MHz, 10 mVpp differential at the source throughout; maximum gain,
* high range, code 0. Power-down from an operating point has no solution at slow_cold (every bias off), so the
* power-down state is reached from the running one: 10 us of it, the couplings' common mode within 0.14 V of the
* keeper's level (0.58 VCC against VCC - 1.40 V).
VCC    VCC     0 pwl(0 0 1u {vdd})
VDDD   VDDD    0 pwl(0 0 1u {vddd})
VEN    EN_S    0 pwl(0 0 1u {vddd} 3u {vddd} 3.001u 0 13u 0 13.001u {vddd})
VSP    SP      0 sin(0 5m 20e6)
VSN    SN      0 sin(0 -5m 20e6)
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 pwl(0 0 1u {vddd})
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- record: the post (elmva.post pden) reads the supply current, and gain and offset a period at a time ----------
.control
save outp outn inp inn en i(vcc) i(vddd) xdut.vd xdut.xcore.dp xdut.xcore.dn
tran 0.5n 16u 0 2n uic
let icc = -i(vcc) - i(vddd)
wrdata pden.txt v(outp)-v(outn) v(inp)-v(inn) icc v(en)
* D1/D2's emitter-base reverse voltage: in power-down VD is held at VEE while DP/DN stay near the keeper's level
let ebr_p = v(xdut.xcore.dp) - v(xdut.vd)
let ebr_n = v(xdut.xcore.dn) - v(xdut.vd)
meas tran ebr_p_max max ebr_p
meas tran ebr_n_max max ebr_n
let eb_reverse_max_v = ebr_p_max
if ebr_n_max > ebr_p_max
  let eb_reverse_max_v = ebr_n_max
end
echo "eb_reverse_max_v = $&eb_reverse_max_v"
.endc
.end
