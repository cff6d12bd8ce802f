* ======================================================================================================================
* entoggle.sp: gain and trimmed offset before and after ten EN toggles, code written once
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc
.include bench/cosim/serial_port.inc
.param ccpl=100p
* gear: self-heating npn13G2 stall less (kit notes)
.options method=gear

* ---- supplies and analog pins: every node from 0 V (uic), 1 us ramps, VCTL 1.2 V, high range ---------------------
VCC     VCC      0  pwl(0 0 1u {vdd})
VDDD    VDDD     0  pwl(0 0 1u {vddd})
VCTLS   VCTL_S   0  1.2
VRANGE  RANGE_S  0  pwl(0 0 1u {vddd})
* 10 MHz bursts, whole periods, 10 mVpp differential at the source: 4.4-4.9 us (before), 16.4-16.9 us (after)
BSP SP 0 V = ((time > 4.4u && time < 4.9u) || (time > 16.4u && time < 16.9u) ? 0.0051 : 0) * sin(2*pi*10e6*(time - 4.4u))
BSN SN 0 V = -((time > 4.4u && time < 4.9u) || (time > 16.4u && time < 16.9u) ? 0.0051 : 0) * sin(2*pi*10e6*(time - 4.4u))

* ---- EN: up with VDDD, then ten toggles, low 0.3 us in each microsecond from 5 to 15 us, 1 ns edges ---------------
VEN     EN_S     0  pwl(0 0 1u {vddd}
+ 5.0u {vddd} 5.001u 0 5.3u 0 5.301u {vddd}   6.0u {vddd} 6.001u 0 6.3u 0 6.301u {vddd}
+ 7.0u {vddd} 7.001u 0 7.3u 0 7.301u {vddd}   8.0u {vddd} 8.001u 0 8.3u 0 8.301u {vddd}
+ 9.0u {vddd} 9.001u 0 9.3u 0 9.301u {vddd}   10.0u {vddd} 10.001u 0 10.3u 0 10.301u {vddd}
+ 11.0u {vddd} 11.001u 0 11.3u 0 11.301u {vddd} 12.0u {vddd} 12.001u 0 12.3u 0 12.301u {vddd}
+ 13.0u {vddd} 13.001u 0 13.3u 0 13.301u {vddd} 14.0u {vddd} 14.001u 0 14.3u 0 14.301u {vddd})

* ---- serial port: code -8 (1 1 0 0 0) written once, 25 MHz, 1 ns edges, first rising edge at 2.04 us --------------
VRSTN   RST_N_S  0  pwl(0 0 1.5u 0 1.501u {vddd})
VSCLK   SCLK_S   0  pulse(0 {vddd} 2.04u 1n 1n 19n 40n 5)
VSEN    SEN_S    0  pwl(0 0 2.02u 0 2.021u {vddd} 2.22u {vddd} 2.221u 0)
VSDI    SDI_S    0  pwl(0 0 2.02u 0 2.021u {vddd} 2.10u {vddd} 2.101u 0)

* ---- record: the post (elmva.post entoggle) reads gain and offset before and after, and the code on the pins -------
.control
save outp outn inp inn ts tm3 tm2 tm1 tm0 vddd
tran 0.5n 17u 0 2n uic
wrdata entoggle.txt v(outp)-v(outn) v(inp)-v(inn) v(ts) v(tm3) v(tm2) v(tm1) v(tm0) v(vddd)
.endc
.end
