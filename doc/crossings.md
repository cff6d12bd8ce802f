# ELMVA at the crossings of the specification's ranges

Each block's shortest bench, run once at four corners that cross the specification's ranges, outside CI. The
blocks each bench stands for: ac (core, cascodes, range switches, control), startup (bias), dac (DAC and level
shifters), hd3 (load rail and followers), absmax (input pair at the 2 Vpp absolute maximum), vce (every npn13G2).

Command: `make crossings` (tools/crossings.sh on tools/crossings.toml: `signoff sim tools/crossings.toml BENCH
--corner CORNER --samples 0`, one bench a worker, its corners one after another), run on 2026-12-25 on commit
27c3dee (the circuits of the margins step as signed off, the drawn core extracted, the other blocks from their
schematics; the benches of that commit: dac a power-up transient, vce with 100 / 50 ns steps on its power-up
ramps). The start-up bench at x_slow_cold_hv was run again on 75a4c91, whose 100 us ramp has 20 ns steps again
(with 50 ns it stopped there, design notes). Logs in build/crossings/ (not committed).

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
| ac | control_range_hi / _lo | >= 30 dB | 36.84 | 30 min | 35.97 | 35.89 |
| ac | gain_max_hi | 19 to 21 dB | 20.13 | 30 min | 20.25 | 19.99 |
| ac | gain_max_lo | -1 to 1 dB | -0.015 | 30 min | 0.119 | -0.072 |
| ac | bandwidth | >= 100 MHz | 666 | 30 min | 584 | 686 |
| ac | gain sign at 0.2 V and 0 V, both ranges | +1 | +1 | 30 min | +1 | +1 |
| ac | gain_droop_1v1 | <= 0.2 dB | 0.0047 | 30 min | 0.0054 | 0.0036 |
| startup | startup | <= 10 us | 0.132 | 0.123 | 0.124 | 0.129 |
| dac | dac_step | <= 3 mV | 1.67 | 2.57 | 2.18 | stopped (1) |
| dac | dac_monotonic | >= 1.15 mV | 1.62 | 2.51 | 2.11 | stopped (1) |
| hd3 | hd3_hi | <= -40 dBc | -42.9 | 30 min | -48.0 | -47.7 |
| hd3 | hd3_lo | <= -40 dBc | -61.5 | 30 min | -68.1 | -70.0 |
| absmax | input_pair_vce_min | >= 0.3 V | 0.328 | no OP | 0.404 | 0.359 |
| absmax | input_pair_vce_min_crossing (at 3.6 V) | >= 0.3 V | 0.328 | 0.394 | 0.385 | 0.334 |
| absmax | output_monotonic_2vpp | <= 5 mV | 0.186 | no OP | 0.747 | 0.024 |
| vce | vce_max | <= 1.6 V | 1.545 | 30 min | 1.490 | 1.500 |

(1) The dac bench's power-up transient stopped at 1.59 us, while the supplies ramp ('timestep too small' in the
buffer's follower collector diode xqcn_4); the DC sweep it replaced gave 2.13 / 2.11 mV there. A scratch copy of the
deck with a 200 kohm bleed from each follower collector node to VEE runs through (design notes, Room in CI).

## 3. What the crossings found

- **The quad's VCE at 2 Vpp in the high range holds at slow, cold and 3.6 V**: the largest VCE of the run there is
  1.545 V (was 1.607 V with the diode degeneration 1.5 times the quad's, since taken back), and the output no longer
  falls at 2 Vpp (0.19 mV against 5.51 mV). Both findings of the earlier record are gone with the degeneration.
- **The input pair's VCE at 2 Vpp holds 0.3 V at every crossing that gave a figure** (0.328 V at x_slow_cold_hv,
  finding R10; row input_pair_vce_min_crossing keeps it in CI).
- **Fast transistors with slow passives at 27 C now give every figure** (x_rc_wcs_dev_ff: no operating point in the
  earlier record): the drawn core's dummy units as diodes on a bleed (finding R11) mended it.
- **No operating point with fast transistors at 3.0 V and 85 C** (x_fast_hot_lv): every bench that starts from an
  operating point gave no figure (finding R11, the bias cell's delta-VBE pair: design notes, operating points; on the
  pending list). The start-up and dac benches, which start from 0 V with a supply ramp, give their figures there.
- **The follower collector diode's stall**: the dac bench stopped at x_rc_bcs_dev_ss, where the vce bench now runs
  through (it had stopped there in the earlier record). On the pending list with the operating points.
- Start-up, HD3 in both ranges and the DAC's steps hold wherever a figure came out; the stretch row hd3_hi
  (-50 dBc) is missed at every crossing that gave a figure (-42.9 dBc at x_slow_cold_hv).
