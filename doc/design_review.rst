=============================================================================================
ELMVA design review table
=============================================================================================

Each finding of the design review of the plan (F1 to F10), of the second review (cases 1 and 2) and of the
review of the first whole circuit (R1 to R5), with the failing case, its severity, the fix and the test or run
that covers it. Figures name their run; "scratch" runs are ngspice or ``signoff sim`` runs on copies of the
project, not committed. Rows still open are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - control pair under the quad: saturated at slow_cold, 1.8 V VCE at fast_hot
     - high
     - pair on its own tail, sg13_hv cascodes, mirrors into IY1/IY2
     - vce bench (VCTL swept, every npn13G2); control-pair VCE 0.42 to 1.07 V; func at every corner
   * - F2
     - range switch in series with the small RE: 0.7 dB and its spread
     - medium
     - switches in series with the tail sinks
     - ``make review-f2``: gain moves -0.005 dB with the switches halved (tt)
   * - F3
     - 10 % area sigma per npn13G2 instance: 130 mV untrimmed offset
     - high
     - 25 repeated units a device, scale-matched Rd and Rq
     - offset_trimmed and offset_sigma_raw over 30 samples at every corner: worst trimmed 2.68 / 2.27 / 2.43 mV, raw sigma 10.86 / 10.74 / 10.90 mV (closing CI run, tt / slow_cold / fast_hot; the sigma at slow_cold and fast_hot from the same run's offset samples, which the sign-off row reports at tt only)
   * - F4
     - VCTL 1.2 V not full control over temperature
     - high
     - Vfs 0.74 V, dead band at the mirror inputs; flat Vfs (R1)
     - gain_droop_1v1 at every corner: 0.014 / 0.017 / 0.011 dB (closing CI run)
   * - F5
     - no budget for the zero point; inverted gain below it
     - high
     - flat VCREF, clamp at VCLMP
     - gain_sign rows at every corner; over 30 samples, the ctlmm rows at tt and slow_cold and the ctlmmpu rows (power-up start) at fast_hot: every sign kept (closing CI run)
   * - F6
     - HD3 worst at slow_cold
     - medium
     - RL 2 IY >= 1.5 V
     - hd3_hi, hd3_lo at every corner
   * - F7
     - quad VCE falls 0.8 V from cold to hot; quad saturated at fast_hot
     - high
     - temperature-shifted RL rail
     - hd3_hi -48.2 / -43.1 / -49.1 dBc; vce_max 1.45 / 1.47 / 1.47 V (closing CI run, tt / slow_cold / fast_hot)
   * - F8
     - input-pair VCE under low-range overload
     - medium
     - VICM below VCC, 2 Vpp absolute maximum
     - vce runs absmax_lo and absmax_hi
   * - F9
     - start-up bench could pass without the start-up device
     - medium
     - bench from the zero-current state
     - startup at every corner; planted fault startup_removed (injector MS deleted): 40 us at tt and slow_cold, the whole record after VCC at 90 % (limit 10 us; at fast_hot leakage starts the cell in 3.9 us) (``signoff sim`` on a patched copy; caught in the faults check of CI)
   * - F10
     - vce bench left out the control path
     - medium
     - VCTL swept with and without signal, every npn13G2 probed
     - vce bench (generated from the block files)
   * - case 1
     - input pair at 1.93 V VCE at power-up with 100 nF coupling
     - high
     - cascodes whose gate follows the bases at power-up
     - vce runs up10n, up100u: pair 1.47 V at fast_hot (scratch copy)
   * - case 2
     - no check that a code reaches the DAC in order and sign
     - medium
     - func writes +1 and -8
     - func_code_moves with the codes written through the serial port into the trim register (d_cosim with Icarus): 0.0050 / 0.0003 / 0.0099 step (``signoff sim`` func, tt / slow_cold / fast_hot)
   * - R1
     - Vfs PTAT: mid-control gain drifts 5.8 dB
     - high (stretch row)
     - Re as rhigh + rppd
     - drift at 0.45, 0.7, 0.95 V at every corner, from a power-up start: 0.052 / 0.062 / 0.094 dB at 0.7 V (closing CI run)
   * - R2
     - rhigh share of Re moves the null past the clamp
     - high
     - 176 um2 of rhigh a side; output mirrors at l = 2 um
     - ac, 30 samples at tt: 0 of 30 sign flips (was 5); ctlmm and ctlmmpu rows: control range at least 31.33 / 30.99 / 30.00 dB over 30 samples (closing CI run, tt / slow_cold / fast_hot; no margin left at fast_hot)
   * - R3
     - fully steered quad puts Vr + 2 IY RL across the followers (1.74 V at power-up)
     - high
     - follower collectors from the rail, clamps from the rail to IOP/ION
     - vce run absmax_hi and the power-up runs: largest 1.45 / 1.47 / 1.47 V (closing CI run)
   * - R4
     - input pair saturates at 2 Vpp; output folds back 150 mV
     - high
     - VICM 0.4 V lower, wider cascodes, gate from the bases' mid-point
     - absmax bench: input_pair_vce_min 0.335 / 0.339 / 0.337 V, fold-back below 1.7 mV (closing CI run, tt / slow_cold / fast_hot); 0.288 V at slow, cold and 3.6 V (crossings record, pending)
   * - R5
     - hd3 low range had no figure when the high range failed
     - low
     - each range measured by itself
     - hd3 post script and its tests; hd3_lo -73.0 / -70.5 / -59.7 dBc (closing CI run)
