# ELMVA mismatch yield record

The control law's and the trim's mismatch benches (ctlmm: gain sign at VCTL 0.2 V, control range in both ranges and
the droop from 1.2 to 1.1 V; offset: the raw and trimmed output offset, its settling, and the DAC's steps at the sign
change and the carries, walked in the same corner deck) over 300 fixed-seed samples at tt, ten times CI's 30,
outside CI. A sample with no value is one whose run gave no figure (no operating point, a transient that
stopped); it counts as a failure here, as it does in CI.

Command: `make yield` (`signoff sim signoff/elmva.toml ctlmm offset --corner tt --samples 300`, then
tools/yield_record.py on the run's values). Samples 1 to 30 are CI's samples.

<!-- yield table: typed by tools/yield_record.py -->
Not run yet on this step's circuits.
<!-- end of yield table -->
