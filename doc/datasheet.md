# ELMVA: variable-gain IF amplifier, IHP SG13G2

## 1. Description

ELMVA is the variable-gain IF amplifier of a 2.4 GHz receiver on IHP SG13G2. Its gain cell is a Gilbert
translinear cell: an emitter-degenerated npn13G2 input pair turns the IF voltage into currents, diode-connected
npn13G2 predistorters take their logarithm, and a cross-coupled npn13G2 quad steered by two control currents
multiplies them back out. At full control the gain is a ratio of currents and rsil resistors, so it holds over
process, supply and temperature.

- Two gain ranges, pin-selected: 20 dB and 0 dB maximum gain.
- Control range above 30 dB in each range, set by VCTL from 0.2 V to 1.2 V.
- Bandwidth above 550 MHz at maximum gain in the high range at tt, slow_cold and fast_hot, and below 550 MHz at
  85 C with typical or slow transistors.
- HD3 below -40 dBc at 1 Vpp differential output, 10 MHz, in both ranges (high range: -42.8 dBc at slow_cold).
- Input noise about 4 nV/rtHz at 10 MHz.
- VCTL may slew at 1.2 V/us or step in 100 ns: the gain keeps its sign through every cycle.
- Signed 5-bit output-offset trim DAC, steps of about 2.15 mV, loaded through a 5-bit serial register.
- Supply: 3.0 to 3.6 V analog, 1.08 to 1.32 V logic; about 8.4 mA; -40 to 85 C.

## 2. Block diagram

The signal path runs from the pins through the core and the output buffer; the control, range, bias and trim
blocks steer it.

    INP/INN --[elmva_core: input pairs + RE | D1/D2 + Rd | quad Q3-Q6 + Rq]-- IOP/ION --[elmva_buf]-- OUTP/OUTN
                  ^ tails T1H..T2L         ^ cascodes [elmva_cas]   ^ IY1, IY2        ^ trim current
             [elmva_range] <- RANGE      [elmva_bias]        [elmva_ctl] <- VCTL   [elmva_dac] <- 5 x [elmva_ls]
                                                                                           ^ TS, TM3..TM0
    SCLK, SDI, SEN, RST_N --[elmva_trim, 1.2 V logic]-- TS, TM3..TM0 ; SDO
    EN --[elmva_ls]-- ENH/ENL to elmva_bias, elmva_ctl, elmva_cas, elmva_buf and the diode rail's header (VD)

    gain = RL 2 IY y / (IX RE + 2 VT)     y = (VCTL - V0) / Vfs, clamped below 0.2 V, 1 at full control

| block | source | function |
|---|---|---|
| elmva_core | spice/elmva_core.sp (generated), layout/elmva_core.py | input pairs, predistortion diodes, quad; drawn in common centroid |
| elmva_cas | spice/elmva_cas.sp, layout/elmva_cas.py | sg13_hv cascodes between the pairs and the diodes |
| elmva_range | spice/elmva_range.sp, layout/elmva_range.py | 0.5 mA tail sinks and sg13_hv range switches in series with them |
| elmva_ctl | spice/elmva_ctl.sp (generated), layout/elmva_ctl.py | VCTL level shift and clamp, degenerated control pair, mirrors to IY1/IY2 |
| elmva_bias | spice/elmva_bias.sp, layout/elmva_bias.py | delta-VBE current cell with start-up, input bias, VCREF, power-down |
| elmva_buf | spice/elmva_buf.sp, layout/elmva_buf.py | RL on a temperature-shifted rail, emitter followers |
| elmva_dac | spice/elmva_dac.sp, layout/elmva_dac.py | signed 5-bit current DAC into IOP/ION |
| elmva_ls | spice/elmva_ls.sp, layout/elmva_ls.py | 1.2 V to VCC level shifter, seven in use (RANGE, EN, the five trim bits) |
| elmva_trim | rtl/elmva_trim.sv | serial trim register |

## 3. Pins

The analog pins are referred to VEE; the logic pins to VEE with VDDD as their high level.

| pin | type | direction | level |
|---|---|---|---|
| VCC | supply | | 3.0 to 3.6 V |
| VEE | supply | | 0 V; substrate |
| VDDD | supply | | 1.08 to 1.32 V: level-shifter inputs, trim register |
| INP, INN | analog | in | self-biased near VCC - 1.4 V; AC-coupled; 5.0 kohm differential (4.5 kohm at bcs resistors) |
| OUTP, OUTN | analog | out | DC-coupled, 1.26 to 1.83 V over the corners; for 2 kohm and 0.5 pF each |
| VCTL | analog | in | 0.2 V minimum gain to 1.2 V maximum gain; below 0.2 V the gain stays at its minimum with the same sign |
| RANGE | 1.2 V CMOS | in | 1: high range (20 dB); 0: low range (0 dB) |
| EN | 1.2 V CMOS | in | 1: on; 0: power-down (section 3.1) |
| SCLK | 1.2 V CMOS | in | serial clock, up to 25 MHz; data taken on the rising edge |
| SDI | 1.2 V CMOS | in | serial data, sign bit first |
| SEN | 1.2 V CMOS | in | frame enable, high during a frame |
| RST_N | 1.2 V CMOS | in | low: trim code 0 |
| SDO | 1.2 V CMOS | out | last stage of the shift register |
| TS, TM3..TM0 | 1.2 V CMOS | internal | trim code c = (TS ? -1 : 1) x TM, from elmva_trim to the level shifters |

### 3.1 Power-down (EN)

EN = 0 turns every bias current off (bias cell and its start-up, control block, load rail, followers, trim DAC,
input cascodes) and cuts the paths from VCC that are junctions and resistors: a header on the diode rail (D1/D2,
the VICM diode, the rail's replica, the dummies' bleed), which a small switch holds at VEE, and switches on the
rail's bleed and reference resistor and on the cascodes' gate divider. The VICM diode has a switch of its own from
the rail and its base is tied to its emitter, and the replica's foot is held at VEE, so neither is reverse-biased by
the keeper's level. The trim register is on VDDD and keeps its code; EN = 1 starts the bias from zero through its
start-up.

While powered down:
- OUTP, OUTN: the followers are off; each output falls to 0 V through its 2 kohm load (high impedance otherwise).
- INP, INN: a keeper of 1.65 Mohm from VCC to VEE (about 2 uA) holds VICM near 0.58 VCC (1.91 V at 3.3 V, against
  VCC - 1.40 V running), so the coupling capacitors keep their charge to within 0.14 V.
- VCTL, RANGE and the trim pins draw no current.

Figures of `signoff sim signoff/elmva.toml pden --corner CORNER` on commit d18e1d1, one corner a run, every analog
block extracted (pden bench: EN falling at 3 us and rising at 13 us, 1 ns edges through 50 ohm, loads on, 100 pF
coupling, 20 MHz at maximum gain, high range, trim code 0):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| standby current, VCC and VDDD, EN = 0 (uA) | 10 | 1.92 | 1.20 | 3.92 |
| disable time: EN falling to the current below 10 uA (us) | 1 | 0.44 | 0.36 | 0.60 |
| enable time: EN rising to the gain within 1 dB and offset within 2 mV of final (us) | 1 | 0.43 | 0.53 | 0.39 |

The enable time starts from 10 us of power-down reached from the running state (an operating point with every bias
off has no solution at slow_cold), where the couplings' common mode is not yet at the keeper's level. Against the
input coupling capacitance (`signoff sim signoff/elmva.toml pden --corner tt --at ccpl=22p,47p,100p,220p`, commit
6ec8b9b, the core, cascodes, range block, DAC and level shifters extracted):

| coupling (each input), trim code 0 | 22 pF | 47 pF | 100 pF | 220 pF |
|---|---|---|---|---|
| enable time (us) | 0.385 | 0.385 | 0.385 | 0.385 |
| disable time (us) | 0.423 | 0.420 | 0.418 | 0.430 |
| standby current (uA) | 1.90 | 1.86 | 1.85 | 2.06 |

The keeper holds the couplings' charge, so the enable time is the bias cell's start-up and the control block's
settling, the same from 22 to 220 pF. With a non-zero trim code the output offset settles later than these
figures. In power-down D1/D2 see up to 1.25 / 1.08 / 1.28 V emitter-base reverse at tt / slow_cold / fast_hot
(row power_down_eb_reverse, the pden runs on commit d18e1d1; the kit's model card rates 1.6 V, vbe_max).

Through EN toggles no npn13G2 sees more than 1.44 / 1.50 / 1.38 V collector-emitter either way at tt / slow_cold /
fast_hot while EN goes low twice at 1 Vpp out (row vce_both_ways_power_down; vce bench, run en_toggle, `signoff sim
signoff/elmva.toml vce --corner CORNER` on commit d18e1d1, every block extracted): the largest is forward, in the
quad (xq3) or the control pair; the largest reverse is D1/D2's, 1.30 / 1.06 / 1.30 V, and the VICM diode and the
replica stay within 0.08 and 0.39 V. The trim code written once stays on the pins through ten toggles; gain and trimmed
offset after them are those before to 3.2e-4 dB and 3.2 uV or better at tt, slow_cold and fast_hot (entoggle bench,
CI on 013cb9b, every block extracted).

## 4. Absolute maximum ratings

These are the limits the design was simulated to; no run went beyond them.

| quantity | limit | basis |
|---|---|---|
| VCC | 3.6 V | highest simulated supply; every npn13G2 below 1.6 V VCE there (vce bench, every corner), either way through power-down and enable at the en_toggle run's input level (row vce_both_ways_power_down) |
| npn13G2 emitter-base reverse | 1.6 V (model card, vbe_max) | in power-down D1/D2 at most 1.28 V (row power_down_eb_reverse, fast_hot); a diode-connected unit's reverse VCE is its emitter-base reverse: 1.30 V at most, D1/D2 (vce bench, run en_toggle) |
| VDDD | 1.32 V | highest simulated logic supply |
| IF input | 2 Vpp differential with EN steady; while EN switches, the en_toggle run's level (0.1 Vpp differential at the source, 1 Vpp out, high range) | absmax bench: input pair VCE at least 0.3 V, output monotonic, EN high. With 2 Vpp at the input in the low range, the input pair exceeds 1.6 V VCE at fast_hot as EN rises |
| VCTL | 0 V to 1.2 V | ac bench reads the gain sign at 0 V |
| logic inputs | 0 V to VDDD | |

## 5. Operating conditions

Every figure below is at these conditions unless a row says otherwise.

| condition | value |
|---|---|
| source | 100 ohm differential (two 50 ohm), AC-coupled through 100 pF |
| load | 2 kohm and 0.5 pF on each output, to VEE |
| edges | 1 ns on the logic pins, through 50 ohm |
| corners | tt: 3.3 V, 27 C, VDDD 1.2 V; slow_cold: ss transistors, wcs passives, 3.0 V, -40 C, VDDD 1.08 V; fast_hot: ff transistors, bcs passives, 3.6 V, 85 C, VDDD 1.32 V |
| gain | V(OUTP, OUTN) / V(INP, INN) at the pins, 10 MHz |

## 6. Electrical characteristics

Each figure is from the sign-off run named above the table, at the corners named in its row. The view says
where the figure comes from: "extracted" where every analog block is its drawn layout's extraction, "BLOCK alone,
extracted" for a drawn block's own configuration (the block extracted, its neighbours from their schematics),
"model" where the Verilog-A model made it, "layout" for the rule script on the drawn GDS. Rows over mismatch give the
least and greatest of their 30 fixed-seed samples.

The table below is from the first green CI run with every analog block drawn and extracted (design notes, "CI time
with every block drawn"). The drawn core's own rows at fast_hot have no figure: that bench, the core extracted with
its neighbours from their schematics, finds no operating point there (section 11).

<!-- electrical table: typed by tools/datasheet_table.py -->
Figures of the CI run on commit 013cb9b (`.ci/run` in a fresh clone with an empty HOME, 2026-12-26, 60 min 23 s on 8 cores, 380 CPU-minutes; SIGNOFF PASS on the amplifier's configuration and on every block's but the core's, which is OPEN: its three rows have no operating point at fast_hot and are pending), every analog block extracted; the core's rows at tt and slow_cold from `signoff sim signoff/elmva_core.toml core --corner tt,slow_cold` on commit ac1644b; empty cells: the row is not held at that corner.

| row | about | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|---|
| control_range_hi | Control range over the VCTL span, high range, at 10 MHz (core extracted once drawn) | >= 30 dB | 36.35 | 36.74 | 33.86 | extracted |
| control_range_lo | Control range over the VCTL span, low range, at 10 MHz (core extracted once drawn) | >= 30 dB | 36.35 | 36.74 | 33.86 | extracted |
| gain_max_hi | Maximum gain, high range, at 10 MHz | 19 to 21 dB | 20.15 | 20.09 | 20.19 | extracted |
| gain_max_lo | Maximum gain, low range, at 10 MHz | -1 to 1 dB | 0.05313 | 0.05077 | 0.05867 | extracted |
| bandwidth | -3 dB bandwidth at maximum gain, high range (core extracted once drawn) | >= 100 MHz | 573.55 | 604.03 | 580.60 | extracted |
| hd3_hi | HD3 at 10 MHz, 1 Vpp differential output, maximum gain, high range | <= -40 dBc | -47.90 | -42.76 | -50.71 | extracted |
| hd3_lo | HD3 at 10 MHz, 1 Vpp differential output, maximum gain, low range | <= -40 dBc | -68.64 | -65.36 | -65.72 | extracted |
| offset_trimmed | \|Output offset\| at maximum gain, high range, after the trim made at 3.3 V and 27 C, every mismatch sample | <= 8 mV | 0.1213 to 1.397 (30 samples) | 0.08146 to 1.351 (30 samples) | 0.02449 to 1.871 (30 samples) | extracted |
| offset_sigma_raw | Sigma of the output offset before trim, maximum gain, high range (reported) | reported | 13.02 |  |  | extracted |
| noise_in | Input-referred noise at 10 MHz, maximum gain, high range, source noise excluded (.noise) | <= 10 nV/rtHz | 2.99 | 2.52 | 3.289 | extracted |
| supply_current | Supply current, both supplies, loads included, idle at maximum gain | <= 12 mA | 8.446 |  |  | extracted |
| vce_max | Largest collector-emitter voltage of any npn13G2, power-up and full swing in both ranges | <= 1.6 V |  |  | 1.493 | extracted |
| dac_step | Largest output-offset step between adjacent trim codes, maximum gain, high range | <= 3 mV | 2.257 | 1.699 | 2.752 | extracted |
| hd3_hi_stretch | HD3, high range (stretch) | <= -50 dBc | -47.90 | -42.76 | -50.71 | extracted |
| hd3_lo_stretch | HD3, low range (stretch) | <= -50 dBc | -68.64 | -65.36 | -65.72 | extracted |
| gain_drift_mid | Gain drift at mid control, -40 to 85 C, transistors (stretch) | <= 0.3 dB | 0.0898 | 0.0441 | 0.2926 | extracted |
| function_tt | Whole circuit from power-up, trim code written, range switched: \|gain error\| at maximum gain in both ranges | <= 1 dB | 0.1453 |  |  | extracted |
| function | Whole circuit from power-up, trim code written, range switched: \|gain error\| at maximum gain in both ranges | <= 1 dB | 0.1453 | 0.09635 | 0.1665 | extracted |
| startup | Bias start-up: from VCC at 90% to bias current within 2% of final, fast and slow supply ramps | <= 10 us | 0.1417 | 0.232 | 0.1369 | extracted |
| stability | Phase margin of each feedback amplifier in the IP (the VCTL clamp loop), worst over its operating range, from its loop gain | >= 45 deg | 56.42 | 58.19 | 53.47 | extracted |
| model_agreement | Verilog-A model against transistors: worst gain difference over the control span, both ranges | <= 0.5 dB | 0.06225 |  |  | model, extracted |
| logic_bench | Self-checking bench of the trim register: failed checks | <= 0 | 0 |  |  | RTL |
| logic_reset | Outputs unknown after reset, Icarus | <= 0 | 0 |  |  | RTL |
| flow_violations | Routing DRC violations of the trim register in the kit's stock OpenROAD flow | <= 0 | 0 |  |  | routed |
| flow_slack_slow | Worst setup or hold slack, slow corner, 5% derate | >= 0 ns | 0.6943 |  |  | routed |
| flow_slack_fast | Worst setup or hold slack, fast corner, 5% derate | >= 0 ns | 0.2334 |  |  | routed |
| flow_derate | Derate that the flow applied to cells and nets | >= 5 % | 5 |  |  | routed |
| flow_period | SCLK period that the flow timed (the serial port runs at 25 MHz) | <= 40 ns | 40.00 |  |  | routed |
| vce_max_all_corners | Largest npn13G2 collector-emitter voltage at every corner (findings F7, F10; the locked row holds fast_hot) | <= 1.6 V | 1.474 | 1.503 | 1.493 | extracted |
| vce_both_ways_power_down | Largest npn13G2 collector-emitter voltage either way, V(C) - V(E) or V(E) - V(C), through power-down and enable (vce bench, run en_toggle: EN low twice for 2 us at 1 Vpp out), every corner; the kit's model card rates 1.6 V, vce_max | <= 1.6 V | 1.435 | 1.503 | 1.377 | extracted |
| gain_sign_0v2_hi | Gain at VCTL 0.2 V has the sign of the maximum gain, high range (finding F5) | >= 1 | 1 | 1 | 1 | extracted |
| gain_sign_0v_hi | Gain at VCTL 0 V keeps the sign of the maximum gain, high range (finding F5) | >= 1 | 1 | 1 | 1 | extracted |
| gain_sign_0v2_lo | Gain at VCTL 0.2 V has the sign of the maximum gain, low range (finding F5) | >= 1 | 1 | 1 | 1 | extracted |
| gain_sign_0v_lo | Gain at VCTL 0 V keeps the sign of the maximum gain, low range (finding F5) | >= 1 | 1 | 1 | 1 | extracted |
| gain_droop_1v1 | G(1.2 V) - G(1.1 V), high range: 1.2 V is full control, y >= 0.98 (finding F4) | <= 0.2 dB | 0.0044 | 0.0047 | 0.0041 | extracted |
| dac_monotonic | Smallest step between adjacent trim codes: at least half the nominal 2.3 mV step (monotonic) | >= 1.15 mV | 2.041 | 1.566 | 2.452 | extracted |
| func_code_moves | Whole circuit: the offset moves by +1 and -8 trim steps for codes +1 and -8, written through the serial port into the trim register (rtl/elmva_trim.sv in Icarus) | <= 0.5 steps | 0.01514 | 0.01117 | 0.01802 | extracted |
| standby_current | Supply current in power-down, VCC and VDDD together, loads connected, EN = 0, mean of the last 2 us of 10 us (aim: 2 uA) | <= 10 uA | 1.925 | 1.202 | 3.921 | extracted |
| enable_time | From EN rising (1 ns edge, 50 ohm) in the settled power-down state to the maximum gain within 1 dB and the output offset within 2 mV of their final values, 100 pF coupling, trim code 0 | <= 1 us | 0.43 | 0.53 | 0.385 | extracted |
| disable_time | From EN falling to the supply current (VCC and VDDD) below the standby limit, 10 uA, for good | <= 1 us | 0.4389 | 0.3595 | 0.6045 | extracted |
| power_down_eb_reverse | Largest emitter-base reverse voltage of D1/D2 through power-down and enable (VD held at VEE, DP/DN near the keeper's level less a VBE): within the kit model card's vbe_max | <= 1.6 V | 1.251 | 1.079 | 1.285 | extracted |
| toggle_gain_kept | Maximum gain, high range: change after ten EN toggles | <= 0.05 dB | 1.656e-05 | 3.543e-05 | 0.0003151 | extracted |
| toggle_offset_kept | Trimmed output offset (code -8): change after ten EN toggles, a tenth of a trim step | <= 0.2 mV | 0.00156 | 0.003129 | 0.0002312 | extracted |
| toggle_code_kept | The trim code on the TS/TM pins after ten EN toggles: -8 as written once before them | -8 to -8 | -8 | -8 | -8 | extracted |
| gain_sign_0v2_hi_mismatch | Gain at VCTL 0.2 V keeps the sign of the maximum gain, high range, every mismatch sample (findings F5, R2) | >= 1 | 1 to 1 (30 samples) | 1 to 1 (30 samples) | 1 to 1 (30 samples) | extracted |
| gain_sign_0v2_lo_mismatch | Gain at VCTL 0.2 V keeps the sign of the maximum gain, low range, every mismatch sample (findings F5, R2) | >= 1 | 1 to 1 (30 samples) | 1 to 1 (30 samples) | 1 to 1 (30 samples) | extracted |
| control_range_hi_mismatch | Control range G(1.2 V) - G(0.2 V), high range, every mismatch sample (the null moves with the control pair, Re, mirrors and clamp) | >= 30 dB | 33.35 to 41.55 (30 samples) | 33.28 to 42.33 (30 samples) | 31.43 to 38.33 (30 samples) | extracted |
| control_range_lo_mismatch | Control range G(1.2 V) - G(0.2 V), low range, every mismatch sample | >= 30 dB | 33.34 to 41.70 (30 samples) | 33.30 to 42.37 (30 samples) | 31.39 to 38.41 (30 samples) | extracted |
| dac_monotonic_mismatch | Smallest step between adjacent trim codes at the sign change and the carries (the offset bench's walk at the corner, after its trimmed reading), every mismatch sample: monotonic with at least half the nominal step | >= 1.15 mV | 1.973 to 2.229 (30 samples) | 1.51 to 1.701 (30 samples) | 2.383 to 2.695 (30 samples) | extracted |
| input_pair_vce_min | Smallest VCE of the selected input pair with 2 Vpp at the inputs, VCTL 1.2 V, either range (finding R4: no saturation) | >= 0.3 V | 0.3861 | 0.3857 | 0.396 | extracted |
| output_monotonic_2vpp | Largest fall of the output while the input still rises, 2 Vpp triangle at 10 MHz, either range (finding R4) | <= 5 mV | 0.1619 | 0.02369 | 2.053 | extracted |
| vctl_slew_sign | Every 10 MHz cycle keeps the sign of the maximum gain while VCTL slews 1.2 V/us and steps in 100 ns, both ways, high range (finding R6) | >= 1 | 1 | 1 | 1 | extracted |
| gain_droop_1v1_mismatch | G(1.2 V) - G(1.1 V), high range, every mismatch sample: 1.2 V is full control in each (findings F4, R7) | <= 0.2 dB | 0.003632 to 0.004612 (30 samples) | 0.003935 to 0.005253 (30 samples) | 0.003146 to 0.004299 (30 samples) | extracted |
| dac_step_max_mismatch | Largest step between adjacent trim codes at the sign change and the carries, every mismatch sample (findings R8, P3: the whole scale rides on the bias cell's IU0) | <= 3 mV | 2.09 to 2.36 (30 samples) | 1.578 to 1.795 (30 samples) | 2.553 to 2.849 (30 samples) | extracted |
| offset_settled | Largest change of the output offset between two readings 2.5 us apart in any of the offset bench's power-up transients, every mismatch sample (finding R9) | <= 0.2 mV | 0.00132 to 0.0763 (30 samples) | 0.00182 to 0.1294 (30 samples) | 0.00098 to 0.07549 (30 samples) | extracted |
| input_pair_vce_min_crossing | As input_pair_vce_min at slow, cold and 3.6 V (finding R10) | >= 0.3 V |  | 0.3353 |  | extracted |
| logic_reset_code | Known trim code other than 0 after reset, Icarus | <= 0 | 0 |  |  | RTL |
| core_lu_b_violations | N+ areas of the drawn core with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| core_wide_space_violations | Runs of the drawn core closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| ls_lu_b_violations | N+ areas of the drawn level shifter with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| ls_wide_space_violations | Runs of the drawn level shifter closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| range_lu_b_violations | N+ areas of the drawn range block with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| range_wide_space_violations | Runs of the drawn range block closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| dac_lu_b_violations | N+ areas of the drawn DAC with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| dac_wide_space_violations | Runs of the drawn DAC closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| cas_lu_b_violations | N+ areas of the drawn input cascodes with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| cas_wide_space_violations | Runs of the drawn input cascodes closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| ctl_lu_b_violations | N+ areas of the drawn control block with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| ctl_wide_space_violations | Runs of the drawn control block closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| bias_lu_b_violations | N+ areas of the drawn bias cell with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| bias_wide_space_violations | Runs of the drawn bias cell closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| buf_lu_b_violations | N+ areas of the drawn load rail and output followers with a part beyond 20 um of every substrate tie (kit rule LU.b) | <= 0 | 0 |  |  | layout |
| buf_wide_space_violations | Runs of the drawn load rail and output followers closer than the wide-metal space (M1.e/f, Mn.e/f, TM2.bR) beside a wide line | <= 0 | 0 |  |  | layout |
| model_null_margin | Clamp level above the fitted null of the model's control law, vcl - v0: the design sets 15 mV; the null spreads 5 mV sigma at VCTL (finding R2), so VCTL below 0.2 V never reaches it (finding F5) | >= 10 mV | 14.24 | 14.11 | 14.14 | extracted |
| core_bandwidth | -3 dB bandwidth from INP/INN to IOP/ION, high range, VCTL 1.2 V, core extracted (specification row 3) | >= 100 MHz | 635.30 | 665.35 |  | core alone, extracted |
| core_gain_max_hi | Gain from INP/INN to IOP/ION at 10 MHz, high range, VCTL 1.2 V, core extracted (specification row 2's limits) | 19 to 21 dB | 20.25 | 20.18 |  | core alone, extracted |
| core_control_range_hi | G(1.2 V) - G(0.2 V) at IOP/ION, high range, core extracted (specification row 1) | >= 30 dB | 36.36 | 36.75 |  | core alone, extracted |
| ls_delay | Worst delay, A (1 ns edge, 50 ohm, kit inverter) to Y or YB (0.5 pF each), at three VDDD/VCC settings | <= 5 ns | 2.466 | 2.731 | 2.533 | ls alone, extracted |
| ls_out_high | Worst distance of a high output from VCC, 40 ns after its edge, at three VDDD/VCC settings | <= 10 mV | 0 | 0 | 0 | ls alone, extracted |
| ls_out_low | Worst distance of a low output from VEE, 40 ns after its edge, at three VDDD/VCC settings | <= 10 mV | 4.889e-07 | 2.379e-09 | 4.89e-05 | ls alone, extracted |
| range_sink_current_min | Mean tail current IX, 20 units of the bias device on VBN from one diode unit at 25 uA, lower of the two ranges | >= 0.475 mA | 0.5043 | 0.4966 | 0.5099 | range alone, extracted |
| range_sink_current_max | Mean tail current IX, as range_sink_current_min, higher of the two ranges | <= 0.525 mA | 0.5047 | 0.4971 | 0.5102 | range alone, extracted |
| range_switch_drop | Drain drop V(T) - V(S) across a conducting range switch at the 0.5 mA tail, worst switch of both ranges | <= 50 mV | 27.84 | 20.62 | 34.71 | range alone, extracted |
| dac_block_monotonic | Smallest of the 30 steps between adjacent codes (carries and sign change among them), DAC extracted, every mismatch sample of the DAC, its bias unit and level shifters: monotonic with at least half the nominal step | >= 1.15 mV | 2.059 to 2.21 (30 samples) | 1.567 to 1.7 (30 samples) | 2.493 to 2.651 (30 samples) | dac alone, extracted |
| dac_block_step_max | Largest of the 30 steps between adjacent codes, DAC extracted, every mismatch sample as above (the amplifier's dac_step limit; the bias cell's spread is in its dacmm rows) | <= 3 mV | 2.137 to 2.314 (30 samples) | 1.631 to 1.793 (30 samples) | 2.581 to 2.76 (30 samples) | dac alone, extracted |
| cas_pair_headroom | Smallest VCE of the high-range input pair under the drawn cascodes' sources, 2 Vpp at the pins, VCTL 1.2 V (finding R4: no saturation) | >= 0.3 V | 0.3859 | 0.3857 | 0.3959 | cas alone, extracted |
| ctl_control_range | 20 log10 of (IY1 - IY2) at VCTL 1.2 V over (IY1 - IY2) at 0.2 V: the specification's 30 dB control range less 3 dB that the quad adds at small y (whole amplifier 36.36 dB against 32.11 dB here, tt) | >= 27 dB | 32.11 | 32.87 | 29.97 | ctl alone, extracted |
| ctl_y_floor | y = (IY1 - IY2) / (IY1 + IY2) at VCTL 0.2 V: positive with 3 sigma of the pair's mismatch spread (sigma 0.006 over 30 seeds), so the gain keeps its sign at minimum control | >= 0.018 | 0.02632 | 0.02412 | 0.03367 | ctl alone, extracted |
| ctl_y_clamped | y at VCTL 0 V, below the clamp: the gain holds its minimum with the same sign (control pin's range, architecture) | >= 0.018 | 0.02306 | 0.02157 | 0.0244 | ctl alone, extracted |
| ctl_y_full | y at VCTL 1.2 V: full steer, so the maximum gain is the tails' ratio to IX (architecture: y >= 0.98 at 1.2 V) | >= 0.98 | 1 | 1 | 1 | ctl alone, extracted |
| ctl_tail_difference_full | (IY1 - IY2) / IU0 at VCTL 1.2 V: 79.5 by design (20.5 x (4 - 0.12) IU, less the dead band); the maximum gain is this ratio against IX = 20 IU0, so within +-0.5 dB, half of the specification's 1 dB window | 75.1 to 84.3 | 79.15 | 78.63 | 79.55 | ctl alone, extracted |
| bias_unit_current | IU, the current of one VBN sink unit (w 4 um, l 2 um) loaded by every sink of the amplifier, 3 to 4 us after EN rising. Gains, control law and DAC step are ratios of IU-made currents and rsil, so only absolutes move with it: at least 20 uA because the input stage's linear range A = IX RE + 2 VT falls with IX = 20 IU and HD3 has its least margin at slow_cold (IU 22.2 uA there); at most 33 uA, +30 %, where the idle supply current (8.4 mA at 25 uA) would near its 12 mA limit | 20 to 33 uA | 26.10 | 22.17 | 30.96 | bias alone, extracted |
| bias_vicm_headroom | VCC - VICM, running, the input resistors loaded by the input pair's bases and the 100 pF couplings. VICM sets the input pair's VCE under the cascodes one for one (0.38 V at 2 Vpp at slow_cold with 1.31 V here, against the 0.3 V of finding R4): at least 1.25 V; and the range sinks' drains below the pair (0.74 V lowest at slow_cold against the 0.3 V they need): at most 1.55 V | 1.25 to 1.55 V | 1.382 | 1.317 | 1.439 | bias alone, extracted |
| bias_start_time | From EN rising (1 ns edge, 50 ohm, after 4 us of power-down) to IU within 5 % of its final value for good. EN must bring the amplifier back within 1 us (pin table); the gain and offset follow IU within about 0.1 us (pden's enable time 0.39 us at tt, trim code 0, against this bench's 0.31 us, the cell extracted in both), so the cell has 0.8 us at most | <= 0.8 us | 0.3171 | 0.4055 | 0.2814 | bias alone, extracted |
| buf_out_level_low | Lower of OUTP and OUTN at rest (IY a side), buffer extracted, into 2 kohm and 0.5 pF: the pins' level is 0.9 to 2.0 V over the corners (architecture, pins) | >= 0.9 V | 1.607 | 1.267 | 1.848 | buf alone, extracted |
| buf_out_level_high | Higher of OUTP and OUTN at rest, as buf_out_level_low: at most 2.0 V (architecture, pins) | <= 2 V | 1.607 | 1.267 | 1.848 | buf alone, extracted |
| buf_follower_vce | Largest follower VCE over the quad's whole range (0 to 2 IY a side, the fully steered state of finding R3): no npn13G2 above the kit model's 1.6 V (specification) | <= 1.6 V | 1.461 | 1.141 | 1.508 | buf alone, extracted |
| buf_offset_mismatch | \|V(OUTP) - V(OUTN)\| at rest over 30 mismatch samples, buffer extracted: the block's share of the untrimmed offset; a worst of 6 mV keeps its sigma near 2 mV, which adds 2 % to the 10 mV sigma budget in quadrature (architecture, budgets) and leaves the trim range its 3.4 sigma | <= 6 mV | 0.04 to 3.069 (30 samples) |  |  | buf alone, extracted |
<!-- end of electrical table -->

## 7. Typical curves

The curves are drawn by `make datasheet-plots` (tools/datasheet_plots.py), which runs the benches it needs; each
plot names its corner and view. The plots here: gain and frequency response from `signoff sim tools/datasheet.toml
curves --corner tt_cold|tt|tt_hot` (2026-12-25); the offset samples and the transistors' HD3 points from the
closing CI run's offset and hd3 runs; the HD3 curve from the model on its tt fit (`make model-fit`, 2026-12-24).
They were drawn before this step's circuit changes (the control block's attenuation 0.6 and clamp, the bias cell
in units, the DAC step of 2.15 mV) and have not been drawn again: `make datasheet-plots` on 3216e6b drew the -40
and 27 C curves, but at 85 C (typical process) the curves bench lost its ac operating point from VCTL 0.05 V on
(finding R11) and was stopped after 25 minutes at 0.35 V. The table of section 6 is this step's.

![Gain at 10 MHz against VCTL, both ranges, -40, 27 and 85 C](plots/gain_vctl.png)

![Frequency response at VCTL 1.2 V and 0.7 V, both ranges](plots/frequency.png)

![HD3 against output level from the model](plots/hd3_level.png)

![Offset before and after trim over 30 mismatch samples](plots/offset_trim.png)

### 7.1 Trimmed offset against VCTL

The trim is made at maximum gain in the high range. The DAC's current flows in RL whatever the gain, while the
offset it cancels comes through the gain cell, so below full control and in the low range part of the trim is left
over. The record `make offset-vctl` (tools/datasheet.toml, bench offvctl) trims each of 30 mismatch samples as the
offset bench does, then steps VCTL from 1.2 V to 0.2 V in the high range and again in the low range, 1.2 us a level,
every analog block extracted (`make offset-vctl` on commit 8977bec, 2026-12-26). In the high range the trimmed offset
stays within 1.4 mV at VCTL 1.0 V and above and 1.9 mV at 0.8 V; below, the gain cell's share of the offset falls
with the gain while the DAC's correction does not, and the residual grows to 17.8 mV at 0.2 V. In the low range the
trim made in the high range leaves up to 18.3 mV at every VCTL.

![Trimmed output offset against VCTL, both ranges, 30 mismatch samples at tt](plots/offset_vctl.png)

<!-- offset-vctl table: typed by tools/offset_vctl_plot.py -->
Figures of make offset-vctl (30 samples at tt, exit 0): 30 samples with every level.

| VCTL (V) | high range: worst \|offset\| (mV), sample | spread (mV) | low range: worst \|offset\| (mV), sample | spread (mV) |
|---|---|---|---|---|
| 1.2 | 1.369 (s27) | -1.042 to 1.369 | 18.067 (s1) | -15.642 to 18.067 |
| 1.0 | 1.318 (s27) | -1.021 to 1.318 | 18.055 (s1) | -15.664 to 18.055 |
| 0.8 | 1.842 (s24) | -1.495 to 1.842 | 17.939 (s1) | -15.889 to 17.939 |
| 0.6 | 9.382 (s1) | -9.132 to 9.382 | 18.282 (s1) | -15.958 to 18.282 |
| 0.4 | 14.231 (s1) | -13.990 to 14.231 | 18.312 (s1) | -16.690 to 18.312 |
| 0.3 | 16.106 (s1) | -15.755 to 16.106 | 18.253 (s1) | -17.193 to 18.253 |
| 0.2 | 17.789 (s1) | -17.430 to 17.789 | 18.140 (s1) | -17.766 to 18.140 |
<!-- end of offset-vctl table -->

## 8. Offset trim

### 8.1 Procedure

The trim is made once, at test, at 3.3 V and 27 C, maximum gain (VCTL 1.2 V), high range, no signal:

1. Reset the trim register (RST_N low), so the code is 0.
2. Read V(OUTP) - V(OUTN).
3. Run the trim procedure on that reading: `python3 -m elmva.trim VOS_MV` prints the code.
4. Write the code through the serial port.

The procedure takes the DAC's transfer as the dac bench measures it at tt (all 31 codes,
python/elmva/data/dac_transfer_tt.txt, `make dac-transfer`), and picks the code whose move best cancels the
reading. A reading beyond the trim range (about +-32 mV at tt) gives the end code and says so. At the trim corner
itself (tt, 3.3 V, 27 C) the trimmed offset is within half a step plus the sample's own DAC scale error (the procedure
reads the nominal transfer): at most 1.218 mV over 30 mismatch samples (offset bench at tt in the closing CI run,
commit 606538f; half a step is 1.07 mV). On the model, every
untrimmed offset from -35 to +35 mV is left within 1.2 mV by the procedure's code (model records, Calibration).

### 8.2 Serial frame

A frame is five bits, sign first: S, M3, M2, M1, M0, taken on the rising edges of SCLK while SEN is high. The
code c = (S ? -1 : 1) x M.

| event | result |
|---|---|
| fifth rising edge of SCLK in a frame | TS, TM take the frame's code |
| SEN falls before the fifth edge (short frame) | nothing changes |
| a sixth edge in the same frame (long frame) | the code held before the frame comes back; the DAC sees the long frame's code for one SCLK period |
| SEN low | the frame ends; the next rising SEN starts a new one |
| RST_N low | code 0 at once, whatever SCLK and SEN do |
| SDO | the shift register's last stage: a frame shifts the previous frame out |

## 9. Verilog-A model

model/elmva.va (compiled by OpenVAF, `make model`) is the amplifier for an AGC-loop simulation: differential in
and out, VCTL, RANGE, the trim pins and EN. It holds

    G(VCTL, RANGE) = ZT IYFS fq(t1, t2) / A(RANGE)
    fq             = (t1 / (2 VT + t1 Vq) - t2 / (2 VT + t2 Vq)) (2 VT + 2 Vq) / 2
    t1, t2         = the quad's tails from the control pair's law: a clamp below VCLMP, an end at full control
    vout           = G a3 tanh(vin / a3) + step c + vos0,  one pole at fp,  29 ohm behind each output
    EN = 0         vout = 0, each output 1 Gohm to VEE, each input 0.8 Mohm to VICM (a level: no enable time)

The model bench (`signoff sim signoff/elmva.toml model`) fits every parameter from block simulations at its own
corner (control block, core in each range, buffer, DAC, the whole circuit's pole) and then runs the model and the
transistors over the control span in both ranges at 10 MHz; its figure is the largest gain difference
(model_agreement, at most 0.5 dB at tt). The fitted parameters of a corner are in its run folder (fit.json) and
printed with the figure; the module's defaults are the tt fit.

Where the model is not the circuit (design notes, Model); figures at tt, 3.3 V, 27 C, the model's from its records
on the tt fit (`make model-linearity`), the transistors' from `signoff sim signoff/elmva.toml hd3 --corner tt`:

| effect | model against transistors |
|---|---|
| HD3, low range, 1 Vpp | -78.3 dBc against -73.0 dBc: the model's cubic term is the gain cell's DC transfer only |
| HD3, high range, 1 Vpp | -48.7 dBc against -48.2 dBc |
| output common mode without load | about 25 mV low (set right at 2 kohm a side) |
| gain with VCTL far below the clamp | capacitive feedthrough (about 3e-4 at 10 MHz) left out |

Records too long for CI run on the model and are kept in the model records (`make model-linearity`, `make
model-spectrum`, `make model-trim`): HD3 and compression against level, two-tone IM3, and the trim procedure over
untrimmed offsets from -40 to +40 mV.

## 10. Layout

Every analog leaf block is drawn by its own KLayout script from the kit's PCells (layout/elmva_BLOCK.py, `make
layout`; the GDS is built, never committed), clean in the kit's DRC and matched to its netlist in LVS, each with
its own configuration (signoff/elmva_BLOCK.toml: DRC, LVS, extraction, and rows on the block alone between its real
neighbours), the project's LU.b and wide-metal rule script (rows BLOCK_lu_b_violations and
BLOCK_wide_space_violations in signoff/elmva.toml) and a planted layout slip in the DAC and in the range block that
LVS catches. In the amplifier's benches every block is its extraction (signoff/elmva.toml, a layout key a block).
Sizes from the built GDS (bounding boxes):

| block | script | size (um) | area (um2) | matching |
|---|---|---|---|---|
| elmva_core | layout/elmva_core.py | 87.3 x 230.2 | 20095 | input pairs, diodes and quad in common centroid, a ring of 120 diode-connected dummies |
| elmva_ctl | layout/elmva_ctl.py | 308.1 x 248.6 | 76607 | control pair 16 + 16 units in common centroid with 28 dummies, Re strips ABBA, mirrors 2 + 41 units interdigitated, attenuator meanders interdigitated |
| elmva_bias | layout/elmva_bias.py | 111.8 x 243.2 | 27186 | Q1/Q2 (8 + 64 units) on one 6 x 12 common-centroid grid in 40 dummies, R_W, R_B, R_T of like strips |
| elmva_buf | layout/elmva_buf.py | 221.4 x 184.1 | 40762 | RL+ and RL- four interleaved segments each with end dummies, followers and collector diodes ABBA, sinks ABBA, the 60:1 source around its diode |
| elmva_dac | layout/elmva_dac.py | 111.8 x 107.8 | 12054 | unit sources in common-centroid arrays with dummy rings |
| elmva_cas | layout/elmva_cas.py | 89.9 x 29.8 | 2679 | the two cascodes side by side and mirrored, divider meanders mirrored |
| elmva_range | layout/elmva_range.py | 79.5 x 25.6 | 2036 | tail sinks ABBA in two rows with end dummies, each range's switches side by side |
| elmva_ls | layout/elmva_ls.py | 20.6 x 17.6 | 363 (x 7) | latch halves mirror images |
| all drawn blocks | | | 182784 | the seven level shifters counted; the assembly and the trim register are not drawn here |

![Drawn core](elmva_core_layout.png)

![Drawn control block](elmva_ctl_layout.png)

![Drawn bias cell](elmva_bias_layout.png)

![Drawn buffer](elmva_buf_layout.png)

![Drawn trim DAC](elmva_dac_layout.png)

![Drawn input cascodes](elmva_cas_layout.png)

![Drawn range block](elmva_range_layout.png)

![Drawn level shifter](elmva_ls_layout.png)

The core's dummy units, and those of the control block and the bias cell, are diodes on their own net fed from a
bleed: a unit with no current at all made the npn13G2 model's self-heating give no operating point at fast and hot
corners. The buffer's follower collector nodes and clamp mid-points have 100 and 300 kohm bleeds to VEE for the
same reason (design notes).

## 11. Not met and limits of this datasheet

Every row of section 6 holds at every corner it names in the CI run named there, but the drawn core's own three rows
at fast_hot, which have no figure. What does not hold, or was not shown, with its best figure; all but the stretch
row stand on the pending list (signoff/pending), which CI prints:

| item | figure | where it stands |
|---|---|---|
| HD3 at most -50 dBc, high range (stretch, gates nothing) | -49.7 dBc at best, -42.6 dBc at slow_cold (signoff sim hd3, commit abf1870) | missed; a larger diode degeneration reached -46.4 dBc at slow_cold but put the quad at 1.62 V VCE at 2 Vpp (design notes) |
| operating points with fast transistors at 3.0 V and 85 C, and under mismatch at fast_hot | no figure from the benches that start from an operating point | crossings record; the fast_hot mismatch rows run from a power-up transient (ctlmmpu) |
| the drawn core's bench (core extracted, neighbours from schematics) at fast_hot: bandwidth, maximum gain, control range | no operating point (sparse solver, KLU, KLU with pivot thresholds 0.1 and 1e-6, gmin 1e-10); tt and slow_cold 635.29 / 665.28 MHz, 20.25 / 20.18 dB, 36.36 / 36.75 dB | pending; the whole amplifier with every block extracted gives its figures at fast_hot (section 6) |
| CI time: 30 minutes on 8 cores, about 180 CPU-minutes | 60 min 23 s, 380 CPU-minutes (CI on 013cb9b; 248 on c5b4860 on an earlier day: run beside it today, the earlier circuit's mismatch benches are no faster, design notes); the two mismatch benches take about 214 of them | pending (design notes, "CI time with every block drawn") |
| the quad's VCE and the output's fall at 2 Vpp at slow, cold and 3.6 V | 1.607 V and 5.51 mV with the larger diode degeneration, since taken back; not rerun | crossings record |

Margins worth knowing:

- Control range under mismatch: the worst of 30 samples is 33.34 / 33.28 / 31.39 dB at tt / slow_cold / fast_hot
  (either range; CI on 013cb9b) against 30 dB; the aim of 33 dB in every sample is missed at fast_hot, where the
  clamp's knee takes about 2.5 dB (design notes, "Control block"). Devices added to a block draw every sample anew:
  on 92a1c6f the worst were 32.90 / 33.13 / 31.28 dB.
- The offset before trim is a sign-off figure at tt only (13.02 mV sigma over 30 samples, CI on 013cb9b; 10.67 mV
  on 92a1c6f, with the samples drawn before the power-down switches of the bias cell and buffer were added).
- The model's HD3 figures in section 9 and its records are from the model's fit before this step's circuit changes
  (`make model-linearity` not rerun).
