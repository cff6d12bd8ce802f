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
| layout | layout/elmva_*.py | one KLayout script a block, every analog leaf block drawn from the kit's PCells with its matching (`make layout`; the GDS is never committed; pictures doc/elmva_*_layout.png by `make layout-png`) |
| trim register | rtl/elmva_trim.sv | 5-bit serial register, 1.2 V logic; tb/ holds its self-checking bench and reset test, flow/ the stock OpenROAD flow script |
| model | model/elmva.va | Verilog-A model (gain law, pole, offset against code, cubic term), compiled with OpenVAF (`make model`) |
| benches | bench/*.sp | plain ngspice decks; bench/fixture.inc is the board they share, bench/cosim/ the trim register in the func bench (d_cosim with Icarus), bench/ctl_stb.inc the control block with its clamp loop open for the stability bench (generated) |
| Python | python/elmva/ | the trim procedure (trim.py), the offset and model command benches, post scripts and measurements; python/tests/ their tests, tests/cases/ their inputs |
| sign-off | signoff/ | elmva.toml (kind models: the amplifier, every analog block extracted), elmva_BLOCK.toml (each drawn block, kind analog: DRC, LVS, extraction, its own rows), the locked limits, and pending |
| records | doc/ | datasheet, design notes (each failure, cause, fix), design review table, crossings record, yield record, model records |

## Use

    make test            # the project's test command: builds, pytest, the amplifier's signoff run, the drawn blocks' runs, the pending list
    make blocks          # the drawn blocks' configurations only (four at a time)
    make sim             # every bench once at the tt corner, figures printed
    make model           # build/model/elmva.osdi from model/elmva.va
    make cosim           # build/cosim/elmva_trim.vvp, the trim register for the func bench
    make logic reset flow    # the trim register's bench, reset test and routed, timed flow
    make layout rules    # every drawn block's GDS, and the project's own LU.b and wide-metal spacing check on each (sign-off benches too)
    make gen             # retype the generated netlists
    make dac-transfer    # the trim procedure's DAC transfer from the dac bench at tt
    make datasheet-plots # the datasheet's curves (outside CI)
    make offset-vctl     # the trimmed offset against VCTL in both ranges over 30 mismatch samples (outside CI)
    make model-linearity model-spectrum model-trim    # long records on the model (outside CI), into doc/model-records.md
    make crossings       # the shortest benches at the crossings of the specification's ranges (outside CI)
    make yield           # ctlmm and offset over 300 mismatch samples at tt (outside CI), into doc/yield.md

## Tools

The project needs on the machine: ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock flow under
FLOW_HOME, KLayout's Python module, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and
pytest, and `signoff`, the project's sign-off command. `.ci/run` installs the Python packages and runs
`make test`. Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that every
failure is on the pending list (signoff/pending), which CI prints.

## Status

In progress (issue: the VICM diode's reverse voltage in power-down). Every analog leaf block is drawn
(layout/elmva_*.py); the amplifier's configuration simulates every block from its extraction (fingers merged by
`make extract`) and ends in SIGNOFF PASS, as does each block's own configuration but the core's, which is OPEN: its
bench (the core extracted, its neighbours from their schematics) finds no operating point at fast_hot, and its three
rows there are pending. The power-down mode (pin EN) is in the schematics, the Verilog-A model and the datasheet; no npn13G2 is
reverse-biased past the kit's 1.6 V in it (row vce_both_ways_power_down).
The last CI run (commit 013cb9b, fresh clone, empty HOME) passed in 60 min 23 s on 8 cores and 380 CPU-minutes, over
the aim of 30 minutes and about 180 CPU-minutes (signoff/pending, ci_time; design notes, "CI time with every block
drawn" and "Power-down: npn13G2 reversed by the keeper's level"); the datasheet's electrical table is typed from it.
