* ELMVA bench func: the whole amplifier from power-up, a trim code written, RANGE switched, both maximum gains.
* Every node starts at 0 V (uic); VCC and VDDD ramp up in 1 us; VCTL 1.2 V; RANGE high. The trim code is set on
* the TS/TM pins (static pins until the trim register exists), 1 ns edges through 50 ohm:
*   code 0 until 4.5 us, +1 until 6.0 us, then -8 (TS and TM3 high).
* Signal bursts of 10 MHz (whole periods, from a 100 ohm differential source): 20 mVpp differential at the
* pins from 8.0 to 8.6 us in the high range; RANGE falls at 9.0 us; 200 mVpp from 10.0 to 10.6 us in the low range.
* The waveforms go to func.txt; the post script (python/elmva post func) prints gain_hi_db and gain_lo_db (last 4
* periods of each burst), gain_err_db = the larger of |gain_hi - 20 dB| and |gain_lo - 0 dB|, the offset moves
* of the two codes in trim steps (2.3 mV), and code_err_steps = the larger error of the two against +1 and -8.
.include spice/elmva.sp
.include bench/fixture.inc
.param ccpl=100p
* gear integration, which the kit notes found to help where a transient with self-heating npn13G2 stalls
.options method=gear
VCC VCC 0 pwl(0 0 1u {vdd})
VDDD VDDD 0 pwl(0 0 1u {vddd})
* the signal generator: 10 MHz bursts, whole periods (bench side, outside the amplifier)
BSP SP 0 V = (time > 8.0u && time < 8.6u ? 0.0051 : (time > 10.0u && time < 10.6u ? 0.051 : 0)) * sin(2*pi*10e6*(time - 8.0u))
BSN SN 0 V = -(time > 8.0u && time < 8.6u ? 0.0051 : (time > 10.0u && time < 10.6u ? 0.051 : 0)) * sin(2*pi*10e6*(time - 8.0u))
VCTLS VCTL_S 0 1.2
VRANGE RANGE_S 0 pwl(0 0 1u {vddd} 9.0u {vddd} 9.001u 0)
VTS TS_S 0 pwl(0 0 6.0u 0 6.001u {vddd})
VTM3 TM3_S 0 pwl(0 0 6.0u 0 6.001u {vddd})
VTM2 TM2_S 0 0
VTM1 TM1_S 0 0
VTM0 TM0_S 0 pwl(0 0 4.5u 0 4.501u {vddd} 6.0u {vddd} 6.001u 0)
.control
save outp outn inp inn
tran 0.5n 10.7u 0 2n uic
wrdata func.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
