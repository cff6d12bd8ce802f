* ======================================================================================================================
* func.sp: whole amplifier from power-up, codes through the serial port
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc
.include bench/cosim/serial_port.inc
.param ccpl=100p
* gear: self-heating npn13G2 stall less (kit notes)
.options method=gear

* ---- supplies and analog pins: every node from 0 V (uic), 1 us ramps, VCTL 1.2 V, RANGE low at 9.0 us ------------
VCC     VCC      0  pwl(0 0 1u {vdd})
VDDD    VDDD     0  pwl(0 0 1u {vddd})
VEN     EN_S     0  pwl(0 0 1u {vddd})
* 10 MHz bursts, whole periods: 20 mVpp at the pins 8.0-8.6 us (high range), 200 mVpp 10.0-10.6 us (low range)
BSP SP 0 V = (time > 8.0u && time < 8.6u ? 0.0051 : (time > 10.0u && time < 10.6u ? 0.051 : 0)) * sin(2*pi*10e6*(time - 8.0u))
BSN SN 0 V = -(time > 8.0u && time < 8.6u ? 0.0051 : (time > 10.0u && time < 10.6u ? 0.051 : 0)) * sin(2*pi*10e6*(time - 8.0u))
VCTLS   VCTL_S   0  1.2
VRANGE  RANGE_S  0  pwl(0 0 1u {vddd} 9.0u {vddd} 9.001u 0)

* ---- serial port: 25 MHz, 1 ns edges; +1 loaded at 4.50 us (0 0 0 0 1), -8 at 6.00 us (1 1 0 0 0) ------------------
* RST_N low while VDDD ramps, released 0.5 us after it is up
VRSTN   RST_N_S  0  pwl(0 0 1.5u 0 1.501u {vddd})
* SCLK: two bursts of five periods of 40 ns, rising edges from 4.34 and from 5.84 us (in series, they add)
VSCLKA  SCLK_S   SCLK_B  pulse(0 {vddd} 4.34u 1n 1n 19n 40n 5)
VSCLKB  SCLK_B   0       pulse(0 {vddd} 5.84u 1n 1n 19n 40n 5)
* SEN from half a period before the first edge to half a period after the fifth
VSEN    SEN_S    0  pwl(0 0 4.32u 0 4.321u {vddd} 4.52u {vddd} 4.521u 0 5.82u 0 5.821u {vddd} 6.02u {vddd} 6.021u 0)
* SDI: +1 is 0 0 0 0 1 (high around the edge at 4.50 us); -8 is 1 1 0 0 0 (high around 5.84 and 5.88 us)
VSDI    SDI_S    0  pwl(0 0 4.48u 0 4.481u {vddd} 4.52u {vddd} 4.521u 0 5.82u 0 5.821u {vddd} 5.90u {vddd} 5.901u 0)

* ---- record: the post (elmva.post func) reads both gains, the codes on TS/TM and the offset moves -----------------
.control
save outp outn inp inn ts tm3 tm2 tm1 tm0 vddd
tran 0.5n 10.7u 0 2n uic
wrdata func.txt v(outp)-v(outn) v(inp)-v(inn) v(ts) v(tm3) v(tm2) v(tm1) v(tm0) v(vddd)
.endc
.end
