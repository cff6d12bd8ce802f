# ELMVA at the crossings of the specification's ranges

Each block's shortest bench, run once at four corners that cross the specification's ranges, outside CI. The
blocks each bench stands for: ac (core, cascodes, range switches, control), startup (bias), dac (DAC and level
shifters), hd3 (load rail and followers), absmax (input pair at the 2 Vpp absolute maximum), vce (every npn13G2).

Command: `make crossings` (tools/crossings.sh on tools/crossings.toml: `signoff sim tools/crossings.toml BENCH
--corner CORNER --samples 0`, one bench a worker, its corners one after another), run on 2026-12-25 on the
circuits of commit 843acfc (the control block's fast clamp, the bias cell in repeated units, the core with
diode degeneration 1.5 times the quad's, wider input cascodes and range switches), with the drawn core extracted
and the other blocks from their schematics. The dummy units of the drawn core changed after this run (design
notes, operating points), and the diode degeneration of that commit was taken back after the run (it put the
quad over its VCE rating at 2 Vpp, below). Logs in build/crossings/ (not committed).

## 1. Corners

| corner | transistors (MOS, HBT) | resistors, capacitors | VCC | temperature |
|---|---|---|---|---|
| x_slow_cold_hv | ss, wcs | wcs | 3.6 V | -40 C |
| x_fast_hot_lv | ff, bcs | bcs | 3.0 V | 85 C |
| x_rc_wcs_dev_ff | ff, bcs | wcs | 3.3 V | 27 C |
| x_rc_bcs_dev_ss | ss, wcs | bcs | 3.3 V | 27 C |

## 2. Figures

Each row as signoff printed it; "no OP" is a run whose operating point ngspice did not find ("Transient op
failed, timestep too small"), "30 min" a run that signoff stopped after its 30 minutes without a figure (gmin
stepping that did not end).

| bench | row | limit | x_slow_cold_hv | x_fast_hot_lv | x_rc_wcs_dev_ff | x_rc_bcs_dev_ss |
|---|---|---|---|---|---|---|
| ac | control_range_hi / _lo | >= 30 dB | 36.85 | 30 min | no OP | 35.90 |
| ac | gain_max_hi | 19 to 21 dB | 20.25 | 30 min | no OP | 20.10 |
| ac | gain_max_lo | -1 to 1 dB | 0.105 | 30 min | no OP | 0.055 |
| ac | bandwidth | >= 100 MHz | 602 | 30 min | no OP | 621 |
| ac | gain sign at 0.2 V and 0 V, both ranges | +1 | +1 | 30 min | no OP | +1 |
| ac | gain_droop_1v1 | <= 0.2 dB | 0.0048 | 30 min | no OP | 0.0035 |
| startup | startup | <= 10 us | 0.132 | 0.123 | 0.124 | 0.129 |
| dac | dac_step | <= 3 mV | 1.66 | 30 min | no OP | 2.13 |
| dac | dac_monotonic | >= 1.15 mV | 1.65 | 30 min | no OP | 2.11 |
| hd3 | hd3_hi | <= -40 dBc | -46.1 | 30 min | no OP | -51.0 |
| hd3 | hd3_lo | <= -40 dBc | -50.0 | 30 min | no OP | -56.3 |
| absmax | input_pair_vce_min | >= 0.3 V | 0.324 | no OP | no OP | 0.353 |
| absmax | output_monotonic_2vpp | <= 5 mV | **5.51 (missed)** | no OP | no OP | 1.59 |
| vce | vce_max | <= 1.6 V | **1.607 (missed)** | no OP | no OP | stopped (1) |

(1) The vce bench's transient stopped at 51.5 us of its power-up run ('timestep too small' in the buffer's
follower collector diode xqcn_4), the failure the offset bench meets in one slow_cold sample (design notes, "Bias
cell and trim DAC"); no largest VCE there.

## 3. What the crossings found

- **The quad's VCE reaches 1.607 V at slow, cold and 3.6 V** (vce run absmax_hi, xcore.xq3 and xq4: 2 Vpp at the
  inputs in the high range at maximum gain, the quad fully steered; 1.557 V in the low range). The diode
  degeneration raised to 1.5 times the quad's (finding R13) puts 2 IX Rd = 0.33 V across the conducting diode when
  the input pair is fully steered, 0.11 V more than before, and the quad's emitters follow it down. Not mended in
  this step's run; the degeneration was taken back to 200 ohm after it (the same state gave 1.616 V at tt; 1.469 V at
  tt after the change back, vce bench), and the crossing was not rerun. On the pending list.
- **The output falls 5.51 mV at 2 Vpp in the high range at x_slow_cold_hv** (absmax, limit 5 mV; 2.16 mV at most
  at the three corners): the same fully steered state, with the same degeneration; not rerun. On the pending list.
- **The input pair's VCE at 2 Vpp holds 0.3 V at every crossing that gave a figure** (0.324 V at x_slow_cold_hv,
  finding R10 mended: 0.288 V before the cascodes were widened; row input_pair_vce_min_crossing keeps it in CI).
- **No operating point with fast transistors at 3.0 V and 85 C, or at 27 C with slow passives**: every bench but
  startup gave no figure at x_fast_hot_lv and x_rc_wcs_dev_ff (finding R11, on the pending list: design notes,
  operating points). The start-up bench, which starts from 0 V with a supply ramp, finished at every crossing.
- Start-up, HD3 in both ranges and the DAC's steps hold wherever a figure came out; the stretch row hd3_hi
  (-50 dBc) is met at x_rc_bcs_dev_ss and missed at x_slow_cold_hv (-46.1 dBc).
