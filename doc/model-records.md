# ELMVA model records

Written by `make model-linearity`, `make model-spectrum` and `make model-trim` (python/elmva/model_runs.py); each target rewrites its own section. Records too long for CI, run on the Verilog-A model (model/elmva.va) with the parameters that the model bench fitted at typical.

<!-- model-linearity -->
## Linearity: HD3 and gain compression against output level (`make model-linearity`)

Run 2026-12-25 00:58 UTC. Parameters: build/model/fit_tt.json (corner tt, 3.3 V, 27.0 C), written by `make model-fit` from the model bench's run (`signoff sim signoff/elmva.toml model --corner tt --samples 0`, model.gain_err_db = 0.045 dB in that run).
Model at VCTL 1.2 V (maximum gain), 10 MHz, each output 2 kohm and 0.5 pF, 100 ohm source with 100 pF coupling; a transient of 50 periods, Fourier of the last 10 (200 points a period). Compression: the gain at the level against the small-signal gain of an ac run. The model's third-order term is the gain cell's DC transfer (the model bench's core block); the output stage's and the dynamic terms are not in it.

| output asked (Vpp) | high: output (Vpp) | high: HD3 (dBc) | high: compression (dB) | low: output (Vpp) | low: HD3 (dBc) | low: compression (dB) |
|---|---|---|---|---|---|---|
| 0.1 | 0.100 | -88.8 | -0.001 | 0.100 | -118.3 | -0.000 |
| 0.2 | 0.200 | -76.8 | -0.004 | 0.200 | -106.2 | -0.000 |
| 0.3 | 0.300 | -69.7 | -0.009 | 0.300 | -99.2 | -0.000 |
| 0.5 | 0.499 | -60.9 | -0.024 | 0.500 | -90.3 | -0.001 |
| 0.7 | 0.696 | -55.1 | -0.046 | 0.700 | -84.5 | -0.002 |
| 1.0 | 0.989 | -48.9 | -0.094 | 1.000 | -78.3 | -0.003 |
| 1.2 | 1.182 | -45.8 | -0.134 | 1.199 | -75.1 | -0.005 |
| 1.5 | 1.464 | -42.0 | -0.209 | 1.499 | -71.2 | -0.007 |
| 1.7 | 1.649 | -39.9 | -0.266 | 1.698 | -69.1 | -0.009 |
| 2.0 | 1.918 | -37.1 | -0.365 | 1.997 | -66.2 | -0.013 |

- high range: HD3 at 1 Vpp -48.7 dBc (limit -40 dBc, stretch -50 dBc); compression at 2 Vpp asked -0.37 dB.
- low range: HD3 at 1 Vpp -78.3 dBc (limit -40 dBc, stretch -50 dBc); compression at 2 Vpp asked -0.01 dB.
- Failures: none.
<!-- /model-linearity -->

<!-- model-spectrum -->
## Two-tone spectrum: IM3 (`make model-spectrum`)

Run 2026-12-25 00:58 UTC. Parameters: build/model/fit_tt.json (corner tt, 3.3 V, 27.0 C), written by `make model-fit` from the model bench's run (`signoff sim signoff/elmva.toml model --corner tt --samples 0`, model.gain_err_db = 0.045 dB in that run).
Model at VCTL 1.2 V, tones 9.9 and 10.1 MHz of equal output level, each output 2 kohm and 0.5 pF, 100 ohm source with 100 pF coupling; a transient of 24 us, Fourier of the last 20 us (two common periods, 50 kHz bins, 1 ns grid). IM3: the larger of 2 f1 - f2 and 2 f2 - f1 against one tone; OIP3: the tone level extrapolated at 3:1 to where IM3 would equal it (differential Vpp).

| each tone asked (Vpp) | high: tone (Vpp) | high: IM3 (dBc) | high: OIP3 (Vpp) | low: tone (Vpp) | low: IM3 (dBc) | low: OIP3 (Vpp) |
|---|---|---|---|---|---|---|
| 0.125 | 0.125 | -75.4 | 9.59 | 0.125 | -104.8 | 51.96 |
| 0.250 | 0.249 | -63.4 | 9.58 | 0.250 | -92.8 | 52.17 |
| 0.500 | 0.496 | -51.4 | 9.55 | 0.500 | -80.8 | 52.21 |

![Two-tone output spectrum of the model, high range, largest level](model_im3.png)

- Failures: none.
<!-- /model-spectrum -->

<!-- model-trim -->
## Calibration: the trim procedure on the model (`make model-trim`)

Run 2026-12-25 00:58 UTC. Parameters: build/model/fit_tt.json (corner tt, 3.3 V, 27.0 C), written by `make model-fit` from the model bench's run (`signoff sim signoff/elmva.toml model --corner tt --samples 0`, model.gain_err_db = 0.045 dB in that run).
Model at VCTL 1.2 V, high range, inputs open, each output 2 kohm; its untrimmed output offset vos0 set from -40 to +40 mV. Each row: the offset read at code 0, the code the trim procedure (python/elmva/trim.py, on the dac bench's measured transfer at tt) returns, the offset it predicts, and the offset the model shows with that code. The model's DAC is one fitted step; the procedure's transfer is the transistors' own, so the difference between the last two columns is the model's step against the measured codes.

| vos0 (mV) | read at code 0 (mV) | code | predicted (mV) | with the code (mV) | note |
|---|---|---|---|---|---|
| -40.0 | -39.420 | +15 | -5.486 | -5.359 | beyond the trim range: end code |
| -35.0 | -34.493 | +15 | -0.558 | -0.431 |  |
| -30.0 | -29.565 | +13 | -0.149 | -0.045 |  |
| -25.0 | -24.638 | +11 | +0.259 | +0.341 |  |
| -20.0 | -19.710 | +9 | +0.664 | +0.727 |  |
| -15.0 | -14.783 | +7 | +1.078 | +1.113 |  |
| -10.0 | -9.855 | +4 | -0.788 | -0.772 |  |
| -5.0 | -4.928 | +2 | -0.391 | -0.386 |  |
| +0.0 | +0.000 | +0 | +0.000 | +0.000 |  |
| +5.0 | +4.928 | -2 | +0.391 | +0.386 |  |
| +10.0 | +9.855 | -4 | +0.788 | +0.772 |  |
| +15.0 | +14.783 | -7 | -1.078 | -1.113 |  |
| +20.0 | +19.710 | -9 | -0.664 | -0.727 |  |
| +25.0 | +24.638 | -11 | -0.259 | -0.341 |  |
| +30.0 | +29.565 | -13 | +0.149 | +0.045 |  |
| +35.0 | +34.493 | -15 | +0.558 | +0.431 |  |
| +40.0 | +39.420 | -15 | +5.486 | +5.359 | beyond the trim range: end code |

- Within the trim range: largest offset left 1.113 mV (limit 8 mV), largest difference from the prediction 0.127 mV.
- Failures: none.
<!-- /model-trim -->
