* ==================================================================================================================
* func.sp: whole amplifier from power-up, codes through the serial port
* ==================================================================================================================
* Every node starts at 0 V (uic); VCC and VDDD ramp up in 1 us; RST_N released at 1.5 us; VCTL 1.2 V; RANGE high.
* The trim register (rtl/elmva_trim.sv, Icarus through d_cosim: bench/cosim/serial_port.inc) takes two frames at
* 25 MHz SCLK, sign first, and drives TS, TM3..TM0; its fifth edge loads the code:
*   code 0 from reset, +1 at 4.50 us (0 0 0 0 1), -8 at 6.00 us (1 1 0 0 0).
* Signal bursts of 10 MHz (whole periods, from a 100 ohm differential source): 20 mVpp differential at the
* pins from 8.0 to 8.6 us in the high range; RANGE falls at 9.0 us; 200 mVpp from 10.0 to 10.6 us in the low range.
* The waveforms go to func.txt; the post script (python/elmva post func) prints gain_hi_db and gain_lo_db (last 4
* periods of each burst), gain_err_db = the larger of |gain_hi - 20 dB| and |gain_lo - 0 dB|, the codes read on
* the TS/TM pins in the three offset windows, the offset moves of the two codes in trim steps (2.3 mV), and
* code_err_steps = the larger error of the two against +1 and -8.
.include spice/elmva.sp
.include bench/fixture.inc
.include bench/cosim/serial_port.inc
.param ccpl=100p
* gear integration, which the kit notes found to help where a transient with self-heating npn13G2 stalls
.options method=gear

* ---- Supplies and analog pins ------------------------------------------------------------------------------------
VCC     VCC      0  pwl(0 0 1u {vdd})
VDDD    VDDD     0  pwl(0 0 1u {vddd})
* the signal generator: 10 MHz bursts, whole periods (bench side, outside the amplifier)
BSP SP 0 V = (time > 8.0u && time < 8.6u ? 0.0051 : (time > 10.0u && time < 10.6u ? 0.051 : 0)) * sin(2*pi*10e6*(time - 8.0u))
BSN SN 0 V = -(time > 8.0u && time < 8.6u ? 0.0051 : (time > 10.0u && time < 10.6u ? 0.051 : 0)) * sin(2*pi*10e6*(time - 8.0u))
VCTLS   VCTL_S   0  1.2
VRANGE  RANGE_S  0  pwl(0 0 1u {vddd} 9.0u {vddd} 9.001u 0)

* ---- Serial port: 1 ns edges; SDI and SEN change half a period from SCLK's rising edges --------------------------
* RST_N low while VDDD ramps, released 0.5 us after it is up
VRSTN   RST_N_S  0  pwl(0 0 1.5u 0 1.501u {vddd})
* SCLK: two bursts of five periods of 40 ns, rising edges from 4.34 and from 5.84 us (in series, they add)
VSCLKA  SCLK_S   SCLK_B  pulse(0 {vddd} 4.34u 1n 1n 19n 40n 5)
VSCLKB  SCLK_B   0       pulse(0 {vddd} 5.84u 1n 1n 19n 40n 5)
* SEN from half a period before the first edge to half a period after the fifth
VSEN    SEN_S    0  pwl(0 0 4.32u 0 4.321u {vddd} 4.52u {vddd} 4.521u 0 5.82u 0 5.821u {vddd} 6.02u {vddd} 6.021u 0)
* SDI: +1 is 0 0 0 0 1 (high around the edge at 4.50 us); -8 is 1 1 0 0 0 (high around 5.84 and 5.88 us)
VSDI    SDI_S    0  pwl(0 0 4.48u 0 4.481u {vddd} 4.52u {vddd} 4.521u 0 5.82u 0 5.821u {vddd} 5.90u {vddd} 5.901u 0)

.control
save outp outn inp inn ts tm3 tm2 tm1 tm0 vddd
tran 0.5n 10.7u 0 2n uic
wrdata func.txt v(outp)-v(outn) v(inp)-v(inn) v(ts) v(tm3) v(tm2) v(tm1) v(tm0) v(vddd)
.endc
.end
