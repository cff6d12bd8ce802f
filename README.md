# ELMVA: variable-gain IF amplifier on IHP SG13G2

ELMVA is the variable-gain IF amplifier of a 2.4 GHz receiver on IHP SG13G2: a Gilbert translinear gain cell
whose gain is a ratio of currents. An emitter-degenerated npn13G2 input pair turns the IF voltage into currents,
diode-connected npn13G2 predistorters take their logarithm, and a cross-coupled npn13G2 quad, steered by two
control currents, multiplies them back out. Two pin-selected ranges (20 dB and 0 dB maximum gain), a 30 dB control
span set by VCTL, a signed 5-bit output-offset trim DAC loaded through a serial trim register, emitter-follower
outputs; 3.0 to 3.6 V, -40 to 85 C.

The datasheet is doc/datasheet.md: pins, ratings, electrical characteristics at every corner with the run and the
view (schematic, extracted, model) of each figure, curves, the trim procedure and the serial frame, the layout.

## Contents

| part | where | what it is |
|---|---|---|
| blocks | spice/elmva_*.sp | one block a file, transistor level; the core and the control block typed out by spice/gen_core.py and spice/gen_ctl.py (committed beside their outputs) |
| layout | layout/elmva_core.py | the core drawn from the kit's PCells in common centroid (`make layout`; the GDS is never committed) |
| trim register | rtl/elmva_trim.sv | 5-bit serial register, 1.2 V logic; tb/ holds its self-checking bench and reset test, flow/ the stock OpenROAD flow script |
| model | model/elmva.va | Verilog-A model (gain law, pole, offset against code, cubic term), compiled with OpenVAF (`make model`) |
| benches | bench/*.sp | plain ngspice decks; bench/fixture.inc is the board they share, bench/cosim/ the trim register in the func bench (d_cosim with Icarus), bench/ctl_stb.inc the control block with its clamp loop open for the stability bench (generated) |
| Python | python/elmva/ | the trim procedure (trim.py), the offset and model command benches, post scripts and measurements; python/tests/ their tests, tests/cases/ their inputs |
| sign-off | signoff/ | elmva.toml (kind models), elmva_core.toml (the drawn core, kind analog), the locked limits, and pending |
| records | doc/ | datasheet, design notes (each failure, cause, fix), design review table, crossings record, yield record, model records |

## Use

    make test            # the project's test command: builds, pytest, both signoff runs, the pending list
    make sim             # every bench once at the tt corner, figures printed
    make model           # build/model/elmva.osdi from model/elmva.va
    make cosim           # build/cosim/elmva_trim.vvp, the trim register for the func bench
    make logic reset flow    # the trim register's bench, reset test and routed, timed flow
    make layout rules    # the drawn core, and the project's own LU.b and wide-metal spacing check on it (a sign-off bench too)
    make gen             # retype the generated netlists
    make dac-transfer    # the trim procedure's DAC transfer from the dac bench at tt
    make datasheet-plots # the datasheet's curves (outside CI)
    make model-linearity model-spectrum model-trim    # long records on the model (outside CI), into doc/model-records.md
    make crossings       # the shortest benches at the crossings of the specification's ranges (outside CI)
    make yield           # ctlmm and dacmm over 300 mismatch samples at tt (outside CI), into doc/yield.md

## Tools

The project needs on the machine: ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock flow under
FLOW_HOME, KLayout's Python module, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and
pytest, and `signoff`, the project's sign-off command. `.ci/run` installs the Python packages and runs
`make test`. Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that every
failure is on the pending list (signoff/pending), which CI prints.

## Status

The closing CI run: `.ci/run` in a fresh clone with an empty HOME on 2026-12-24, 28 minutes on 8 cores.
Both configurations end in SIGNOFF PASS: signoff/elmva.toml (the whole amplifier, kind models: 44 of 44 items,
3 of 3 planted faults caught) and signoff/elmva_core.toml (the drawn core, kind analog: DRC, LVS, extraction, 4
rows, 1 planted layout fault caught). Each figure below is from that run, with the drawn core extracted and the
other blocks from their schematics; rows over mismatch give the worst of 30 fixed-seed samples.

| specification row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1. control range, high / low range | >= 30 dB | 38.48 / 38.48 | 38.95 / 38.95 | 35.82 / 35.82 |
| 2. maximum gain, high range | 19 to 21 dB | 20.18 | 20.13 | 20.21 |
| 2. maximum gain, low range | -1 to 1 dB | 0.086 | 0.095 | 0.072 |
| 3. bandwidth, high range | >= 100 MHz | 684 | 716 | 693 |
| 4. HD3 at 1 Vpp, high / low range | <= -40 dBc | -48.2 / -73.0 | -43.1 / -70.5 | -49.1 / -59.7 |
| 5. offset after trim (30 samples) | <= 8 mV | 2.68 | 2.27 | 2.43 |
| 5. offset sigma before trim (30 samples) | reported | 10.86 mV | | |
| 6. input noise at 10 MHz | <= 10 nV/rtHz | 2.99 | 2.52 | 3.29 |
| 7. supply current | <= 12 mA at tt | 8.08 | | |
| stretch: HD3, high range | <= -50 dBc | -48.2 | -43.1 | -49.1 |
| stretch: gain drift at 0.7 V, -40 to 85 C | <= 0.3 dB | 0.052 | 0.062 | 0.094 |
| model agreement (gain, span, both ranges) | <= 0.5 dB at tt | 0.045 | | |

The whole circuit works from power-up at each corner with the trim code written through the serial port into the
trim register (gain error 0.155 / 0.120 / 0.164 dB); the register's bench and reset test show 0 failures and 0
unknown outputs, and the stock OpenROAD flow routes it with 0 violations and 0.694 / 0.233 ns slack at the slow
and fast corners with a 5 % derate at 25 MHz. The datasheet (doc/datasheet.md) has every row.

Open (signoff/pending): the crossings of the specification's ranges (the input pair's smallest VCE at 2 Vpp is
0.288 V at slow, cold and 3.6 V; benches that start from an operating point gave no figure with fast transistors
at 27 C or 3.0 V), G(1.2 V) - G(1.1 V) under mismatch (worst 1.57 dB at tt, no row), and the project's own LU.b
and wide-metal rule check, which runs as `make rules` because the sign-off command refuses a bench that reads only
the layout. The stretch HD3 row in the high range is missed at every corner.
