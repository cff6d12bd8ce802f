# ELMVA mismatch yield record

The control law's and the trim's mismatch benches (ctlmm: gain sign at VCTL 0.2 V, control range in both ranges and
the droop from 1.2 to 1.1 V; offset: the raw and trimmed output offset, its settling, and the DAC's steps at the sign
change and the carries, walked in the same corner deck) over 300 fixed-seed samples at tt, ten times CI's 30,
outside CI. A sample with no value is one whose run gave no figure (no operating point, a transient that
stopped); it counts as a failure here, as it does in CI.

Command: `make yield` (`signoff sim signoff/elmva.toml ctlmm offset --corner tt --samples 300`, then
tools/yield_record.py on the run's values). Samples 1 to 30 are CI's samples.

<!-- yield table: typed by tools/yield_record.py -->
Figures of make yield on 606538f (300 samples at tt, -j 5; exit 1, since 5 ctlmm samples gave no value and signoff then leaves the ctlmm rows out of its values: they are read from the samples' logs), 2026-12-25.

| row | corner | limit | samples with a value | worst (sample) | samples that miss | samples with no value |
|---|---|---|---|---|---|---|
| offset_trimmed | tt | <= 8 mV | 300 of 300 | 1.932 (201) | 0: none | 0: none |
| offset_sigma_raw | tt | reported | 300 of 300 | -27.25 (162) | 0: none | 0: none |
| gain_sign_0v2_hi_mismatch | tt | >= 1 | 295 of 300 | 1 (1) | 0: none | 5: 147, 169, 177, 201, 264 |
| gain_sign_0v2_lo_mismatch | tt | >= 1 | 295 of 300 | 1 (1) | 0: none | 5: 147, 169, 177, 201, 264 |
| control_range_hi_mismatch | tt | >= 30 dB | 295 of 300 | 31.53 (87) | 0: none | 5: 147, 169, 177, 201, 264 |
| control_range_lo_mismatch | tt | >= 30 dB | 295 of 300 | 31.53 (87) | 0: none | 5: 147, 169, 177, 201, 264 |
| dac_monotonic_mismatch | tt | >= 1.15 mV | 300 of 300 | 1.889 (227) | 0: none | 0: none |
| gain_droop_1v1_mismatch | tt | <= 0.2 dB | 295 of 300 | 0.1611 (191) | 0: none | 5: 147, 169, 177, 201, 264 |
| dac_step_max_mismatch | tt | <= 3 mV | 300 of 300 | 2.394 (260) | 0: none | 0: none |
| offset_settled | tt | <= 0.2 mV | 300 of 300 | 0.1291 (227) | 0: none | 0: none |
<!-- end of yield table -->

## What the record shows

- **Five of 300 samples at tt (147, 169, 177, 201, 264) have no ac operating point** in the ctlmm bench: every one
  of their five analyses stops at the bias cell's delta-VBE unit xbias.xq1_1 ("trouble with xdut.xbias.xq1_1",
  the npn13G2 model's self-heating NaN; finding R11, design notes, operating points). The same samples' power-up
  transients in the offset bench give every figure, so the draw is not a dead circuit: the direct operating point is
  what fails. They count as failures here; on the pending list (operating_points).
- **No sample misses a limit where it gives a value.** The narrowest: the droop G(1.2 V) - G(1.1 V) reaches
  0.161 dB in sample 191 against 0.2 dB (CI's 30 samples: at most 0.005 dB), the control range 31.53 dB in sample 87
  against 30 dB (the 33 dB aim of the margins step is missed in the tail), the trimmed offset 1.93 mV in sample 201.
- The DAC's steps stay between 1.889 and 2.394 mV over the 300 samples (limits 1.15 and 3 mV), and every offset
  reading settles within 0.13 mV (limit 0.2 mV).
- The untrimmed offset spans -27.25 to +34.31 mV (sigma 10.6 mV). The largest, sample 201, lies beyond the trim
  range at tt (about +-32 mV): the end code leaves 1.93 mV, the worst trimmed offset of the record, within the row.
