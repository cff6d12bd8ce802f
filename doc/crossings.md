# ELMVA at the crossings of the specification's ranges

Each block's shortest bench, run once at four corners that cross the specification's ranges, outside CI. The
blocks each bench stands for: ac (core, cascodes, range switches, control), startup (bias), dac (DAC and level
shifters), hd3 (load rail and followers), absmax (input pair at the 2 Vpp absolute maximum), vce (every npn13G2).

Command: `make crossings` (tools/crossings.sh on tools/crossings.toml: `signoff sim tools/crossings.toml BENCH
--corner CORNER --samples 0`, one bench a worker, its corners one after another), run on 2026-12-24 on the commit
"dacmm: codes from 10 us after power-up" (the circuits of this record's commit), with the drawn core extracted and the other blocks from their
schematics. Logs in build/crossings/ (not committed).

## 1. Corners

| corner | transistors (MOS, HBT) | resistors, capacitors | VCC | temperature |
|---|---|---|---|---|
| x_slow_cold_hv | ss, wcs | wcs | 3.6 V | -40 C |
| x_fast_hot_lv | ff, bcs | bcs | 3.0 V | 85 C |
| x_rc_wcs_dev_ff | ff, bcs | wcs | 3.3 V | 27 C |
| x_rc_bcs_dev_ss | ss, wcs | bcs | 3.3 V | 27 C |

## 2. Figures

Each row as signoff printed it; "no value" is a run that ngspice did not finish (no operating point, or a
transient that stopped), "not run" a run that was stopped unfinished to free the machine for the CI run of
this step (ac and vce at the two rc corners).

| bench | row | limit | x_slow_cold_hv | x_fast_hot_lv | x_rc_wcs_dev_ff | x_rc_bcs_dev_ss |
|---|---|---|---|---|---|---|
| ac | control_range_hi / _lo | >= 30 dB | 39.14 | no value | not run | not run |
| ac | gain_max_hi | 19 to 21 dB | 20.19 | no value | not run | not run |
| ac | gain_max_lo | -1 to 1 dB | 0.03 | no value | not run | not run |
| ac | bandwidth | >= 100 MHz | 726 | no value | not run | not run |
| ac | gain sign at 0.2 V and 0 V, both ranges | +1 | +1 | no value | not run | not run |
| ac | gain_droop_1v1 | <= 0.2 dB | 0.017 | no value | not run | not run |
| startup | startup | <= 10 us | 0.095 | 0.122 | 0.098 | 0.125 |
| dac | dac_step | <= 3 mV | 1.77 | no value | no value | 2.25 |
| dac | dac_monotonic | >= 1.15 mV | 1.76 | no value | no value | 2.23 |
| hd3 | hd3_hi | <= -40 dBc | -43.4 | -48.5 | no value | -48.1 |
| hd3 | hd3_lo | <= -40 dBc | -64.7 | -54.3 | no value | -74.0 |
| absmax | input_pair_vce_min | >= 0.3 V | **0.288 (missed)** | 0.377 | no value | 0.313 |
| absmax | output_monotonic_2vpp | <= 5 mV | 0.099 (1) | 1.59 | no value | 0.198 |
| vce | vce_max | <= 1.6 V | no value | no value | not run | not run |

(1) signoff did not take 0.099 mV as a figure in mV; the bench now says so (`as_printed`), and the figure is as
the deck printed it.

## 3. What the crossings found

- **The input pair's smallest VCE at 2 Vpp misses 0.3 V at slow, cold and 3.6 V: 0.288 V** (absmax,
  x_slow_cold_hv; 0.338 V at slow_cold, which is at 3.0 V). Not mended in this step; on the pending list.
- **No operating point with fast transistors at 27 C or at 3.0 V**: ac and dac at x_fast_hot_lv, and every
  bench but startup at x_rc_wcs_dev_ff, stopped before a figure. This is the failure met in the offset bench at
  the fast_hot process and 27 C and in the fast_hot mismatch runs (design notes, "The offset bench's reading");
  the benches that start from 0 V with a supply ramp (startup, and hd3 and absmax at x_fast_hot_lv) finished.
  On the pending list.
- **The vce bench gave no figure** at x_slow_cold_hv (its transient stopped at 52 us, timestep too small in a
  follower collector diode, xbuf.xqcn_4) nor at x_fast_hot_lv (no operating point for its runs that start from
  one): no largest VCE at either. On the pending list.
- Start-up, HD3 in both ranges and the DAC's steps hold wherever a figure came out; HD3 in the high range is
  -43.4 dBc at x_slow_cold_hv against the -40 dBc limit.
