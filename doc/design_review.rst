=============================================================================================
ELMVA design review table
=============================================================================================

Each finding of the design review of the plan (F1 to F10), of the second review (cases 1 and 2), of the review
of the first whole circuit (R1 to R5), of the review of the signed-off amplifier (R6 to R15) and of the review of
the plan for margins, power-down and drawn blocks (P1 to P5) and of the datasheet (D1, D2), with the failing case,
its severity, the fix and the test or run that covers it. Figures name their run; "scratch" runs are ngspice or ``signoff sim`` runs on copies of the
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
   * - R6
     - VCTL ramped 1.2 to 0 V in 1 us: the gain's sign inverts for about 100 ns (the clamp OTA idled 0.25 V from
       VCC behind 0.5 pF and slewed)
     - high
     - clamp OTA at 2 IU into 0.3 pF with a 20 k zero; anti-windup device on a fixed diode, so the idle output
       stops 0.09 to 0.13 V below VCC (design notes, "Control block: clamp slew, stability, droop")
     - slew bench, row vctl_slew_sign (every 10 MHz cycle keeps its sign, both ramps at 1.2 V/us and both 100 ns
       steps, every corner): sign kept in every cycle at tt / slow_cold / fast_hot (signoff sim slew, ctl branch, commit 20d7d5a); the former clamp on the same bench gives sign_min = -1 (scratch copy);
       locked row stability (Tian probe at the pull-up's gate, VCTL 0 to 0.3 V): 57.5 / 58.6 / 54.3 deg at 37.7 / 42.1 / 34.8 MHz (signoff sim stability, same commit)
   * - R7
     - control range under mismatch 30.00 dB at fast_hot; a null 28 mV below the clamp; G(1.2 V) - G(1.1 V) above
       0.2 dB in 5 of 30 samples at tt
     - high
     - the null's shares found by block runs and cut (turnarounds 160u/4u, mirror units l = 4u, 3 uA dead band;
       the bias cell's Q1 in 8 units, R8); attenuation 0.6 so 1.1 V is already full control
     - rows control_range_*_mismatch(_powerup) and gain_droop_1v1_mismatch(_powerup) over 30 samples at every
       corner: control range at least 33.36 / 33.70 / 31.15 dB at tt / slow_cold / fast_hot, droop at most 0.0051
       / 0.0054 / 0.0041 dB (.ci/run, commit 606538f); the 33 dB aim is missed at fast_hot (design notes)
   * - R8
     - the DAC step above 3 mV in 8 of 30 samples at fast_hot (3.55 mV); the trim 2.68 mV off at the trim corner
     - high
     - Q1 and Q2 of the delta-VBE cell as 8 and 64 units (unit-current sigma 6.0 to 2.4 % at fast_hot); DAC unit
       2/17 of IU0 (step 2.15 mV at tt)
     - row dac_step_max_mismatch (largest step over 30 samples, every corner, at most 3 mV): at most 2.318 / 1.766
       / 2.802 mV at tt / slow_cold / fast_hot (the offset bench's walk, .ci/run, commit 606538f); trimmed
       offset at the trim corner (tt, 3.3 V, 27 C) at most 1.218 mV over 30 samples (same run; half the nominal
       step plus the sample's own scale error, the trim reading the nominal transfer)
   * - R9
     - offset read 9 to 10 us after power-up while still moving (1.35 us time constant at slow_cold)
     - medium
     - VICM's source resistance a quarter (the input couplings settle in 0.54 us); two readings 2.5 us apart
     - row offset_settled (at most 0.2 mV over 30 samples, every corner): at most 0.087 / 0.150 / 0.083 mV (.ci/run,
       commit 606538f)
   * - R10
     - range-block comment of the former VICM; input pair VCE 0.288 V at 2 Vpp at slow, cold and 3.6 V
     - medium
     - cascodes 480 um, range switches 40 um, comments re-derived for VICM = VCC - 1.40 V
     - input_pair_vce_min at every corner: 0.378 V at least over tt / slow_cold / fast_hot (signoff sim absmax, commit abf1870); row input_pair_vce_min_crossing at slow, cold and 3.6 V:
       0.328 V (same run)
   * - R11
     - operating points lost in some mismatch samples, at fast transistors and 27 C or 3.0 V, and at fast_hot under
       mismatch
     - high
     - the 120 dummy units of the drawn core as diodes on a bleed from VD (a unit with no current gives the npn13G2 model's self-heating NaN); the rest not mended (the bias cell's delta-VBE pair at 3.0 V and 85 C; MOS and HBT mismatch together at fast_hot)
     - ac with fast transistors at 27 C: every figure (was none; crossings record: fast transistors with slow passives
       give every figure); make yield on 606538f: 295 of 300 tt samples give every ctlmm figure, 5 lose the operating
       point at the bias cell's delta-VBE unit (doc/yield.md); KLU with its pivot threshold at 0.1 finds in seconds
       the nominal fast_hot operating point that KLU's default loses and the sparse solver finds in minutes (hd3, vce,
       absmax and slew at fast_hot, commit 92a1c6f); open: those, fast_hot mismatch and 3.0 V at 85 C, pending rows operating_points
       and crossings
   * - R12
     - the rule script's 'tool:' pending row was not true
     - low
     - a command bench (rules, no corners) in signoff/elmva.toml; its figures are rows
     - rows core_lu_b_violations and core_wide_space_violations: 0 and 0 (signoff sim rules, commit b352f55)
   * - R13
     - hd3_hi -43.1 dBc at slow_cold (3 dB to spare); the stretch row missed everywhere
     - medium
     - runs confirmed the input pair sets it (pair -42.8, output -43.1 dBc at slow_cold); diode degeneration 1.5
       times the quad's gave -46.4 dBc there but put the quad at 1.616 V VCE at 2 Vpp (tt), so it was taken back
     - hd3_hi: -49.7 dBc at best, -42.6 dBc at slow_cold (signoff sim hd3, commit abf1870); not mended; the stretch row stays missed (attempts in the design notes)
   * - R14
     - CI 27 min 48 s and 187 CPU-minutes; the model bench ran six times
     - medium
     - the null margin on a short bench of its own (ctllaw, 13 s a corner) with the clamp-step fault aimed at it;
       the whole model bench once, at tt, where its row is; the dac bench a power-up transient (its DC sweep took
       15 min at fast_hot); the DAC walk in the offset bench's corner deck (the dacmm bench and the reread go);
       shorter ctlmmpu states; larger steps where the figures hold (ctlmmpu, drift, vce, hd3)
     - .ci/run in a fresh clone: 20 min 18 s on 8 cores, 134 CPU-minutes, SIGNOFF PASS on both configurations
       (commit 3216e6b; 21 min 9 s on 606538f; was 37 min 47 s and 272 CPU-minutes); with every block drawn and
       extracted 87 min on b417e88 (failed), then 41 min 45 s and 256 CPU-minutes on 92a1c6f with the KLU-first
       benches (hd3, vce, absmax, slew, the model bench's sweeps) and the offset bench's first start at reltol 1e-3;
       over the aim, pending row ci_time
   * - R15
     - QV 2.09 V reverse VCE in power-down, fast_hot; the vce bench kept forward VCE only
     - high
     - QV switched off VD, base tied to emitter; the replica's foot held at VEE
     - row vce_both_ways_power_down: 1.377 V, fast_hot (vce, d18e1d1)
   * - P1
     - bias currents off leave junction and resistor paths from VCC on in power-down: the diode rail into D1/D2,
       the quad and the followers (about 1.1 mA at tt, 1.7 mA at fast_hot), the rail's bleed (about 0.45 mA), the
       cascodes' gate divider (20-38 uA)
     - high
     - a pmos header on the diode rail VD with a hold at VEE, switches on the rail's bleed and reference and on the
       divider, the control block's OTA output and mirror gates held, a VICM keeper of about 2 uA; the header costs
       the running amplifier 8 mV of VD at fast_hot
     - row standby_current (pden bench, every corner): 1.85 uA at tt (``signoff sim signoff/elmva.toml pden --corner
       tt``, commit 6ec8b9b, 22 to 220 pF coupling 1.85 to 2.06 uA); row power_down_eb_reverse: D1/D2 at most
       1.36 V emitter-base reverse at tt against the model card's 1.6 V
   * - P2
     - with VICM collapsed, the AC-coupled inputs' 2 x 100 pF charge from VCC with a 1.5 us time constant and break
       the disable and enable times
     - high
     - the keeper holds INP/INN near 0.58 VCC in power-down; the enable bench starts from a settled power-down state
       with the fixture's couplings
     - rows disable_time and enable_time (pden bench, every corner): 0.418 and 0.385 us at tt; the enable time is
       0.385 us for 22, 47, 100 and 220 pF (``signoff sim signoff/elmva.toml pden --corner tt --at
       ccpl=22p,47p,100p,220p``, commit 6ec8b9b)
   * - P3
     - a repeated-unit Q1 mends only half of the step's spread
     - medium
     - the shares by runs (Q1 5.6 %, Q2 1.6 %, VBN copies 1.4 %, DAC 0.8 %); Q1 and Q2 in units and a 5.9 % lower
       step
     - as R8
   * - P4
     - the model bench's six runs take half of CI's CPU time
     - medium
     - as R14
     - as R14
   * - P5
     - a clamp without a loop would leave the stability row with nothing to judge
     - low
     - the clamp keeps its loop, made fast (R6); a floor without a loop rounds the law by about 24 mV at the knee
     - locked row stability, as R6
   * - D1
     - datasheet claims wider than their runs
     - low
     - the bandwidth, HD3 and enable-time sentences name their conditions
     - datasheet sections 1, 3.1, 6; rows hd3_hi, enable_time
   * - D2
     - IF-input and VCC ratings held only at en_toggle's level: 2 Vpp, low range, put the input pair at 1.675 V VCE as EN rose (fast_hot)
     - low
     - both name the level while EN switches
     - datasheet section 4; scratch run, 02fb7f3
