# ELMVA: variable-gain IF amplifier, IHP SG13G2

## 1. Description

ELMVA is the variable-gain IF amplifier of a 2.4 GHz receiver on IHP SG13G2. Its gain cell is a Gilbert
translinear cell: an emitter-degenerated npn13G2 input pair turns the IF voltage into currents, diode-connected
npn13G2 predistorters take their logarithm, and a cross-coupled npn13G2 quad steered by two control currents
multiplies them back out. At full control the gain is a ratio of currents and rsil resistors, so it holds over
process, supply and temperature.

- Two gain ranges, pin-selected: 20 dB and 0 dB maximum gain.
- Control range above 30 dB in each range, set by VCTL from 0.2 V to 1.2 V.
- Bandwidth above 600 MHz at maximum gain.
- HD3 below -43 dBc at 1 Vpp differential output, 10 MHz.
- Input noise about 3 nV/rtHz at 10 MHz.
- Signed 5-bit output-offset trim DAC, steps of about 2.3 mV, loaded through a 5-bit serial register.
- Supply: 3.0 to 3.6 V analog, 1.08 to 1.32 V logic; about 8 mA; -40 to 85 C.

## 2. Block diagram

The signal path runs from the pins through the core and the output buffer; the control, range, bias and trim
blocks steer it.

    INP/INN --[elmva_core: input pairs + RE | D1/D2 + Rd | quad Q3-Q6 + Rq]-- IOP/ION --[elmva_buf]-- OUTP/OUTN
                  ^ tails T1H..T2L         ^ cascodes [elmva_cas]   ^ IY1, IY2        ^ trim current
             [elmva_range] <- RANGE      [elmva_bias]        [elmva_ctl] <- VCTL   [elmva_dac] <- 5 x [elmva_ls]
                                                                                           ^ TS, TM3..TM0
    SCLK, SDI, SEN, RST_N --[elmva_trim, 1.2 V logic]-- TS, TM3..TM0 ; SDO

    gain = RL 2 IY y / (IX RE + 2 VT)     y = (VCTL - V0) / Vfs, clamped below 0.2 V, 1 at full control

| block | source | function |
|---|---|---|
| elmva_core | spice/elmva_core.sp (generated), layout/elmva_core.py | input pairs, predistortion diodes, quad; drawn in common centroid |
| elmva_cas | spice/elmva_cas.sp | sg13_hv cascodes between the pairs and the diodes |
| elmva_range | spice/elmva_range.sp | 0.5 mA tail sinks and sg13_hv range switches in series with them |
| elmva_ctl | spice/elmva_ctl.sp (generated) | VCTL level shift and clamp, degenerated control pair, mirrors to IY1/IY2 |
| elmva_bias | spice/elmva_bias.sp | delta-VBE current cell with start-up, input bias, VCREF |
| elmva_buf | spice/elmva_buf.sp | RL on a temperature-shifted rail, emitter followers |
| elmva_dac | spice/elmva_dac.sp | signed 5-bit current DAC into IOP/ION |
| elmva_ls | spice/elmva_ls.sp | 1.2 V to VCC level shifter, six in use |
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
| SCLK | 1.2 V CMOS | in | serial clock, up to 25 MHz; data taken on the rising edge |
| SDI | 1.2 V CMOS | in | serial data, sign bit first |
| SEN | 1.2 V CMOS | in | frame enable, high during a frame |
| RST_N | 1.2 V CMOS | in | low: trim code 0 |
| SDO | 1.2 V CMOS | out | last stage of the shift register |
| TS, TM3..TM0 | 1.2 V CMOS | internal | trim code c = (TS ? -1 : 1) x TM, from elmva_trim to the level shifters |

## 4. Absolute maximum ratings

These are the limits the design was simulated to; no run went beyond them.

| quantity | limit | basis |
|---|---|---|
| VCC | 3.6 V | highest simulated supply; every npn13G2 below 1.6 V VCE there (vce bench, every corner) |
| VDDD | 1.32 V | highest simulated logic supply |
| IF input | 2 Vpp differential | absmax bench: input pair VCE at least 0.3 V, output monotonic |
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
where the figure comes from: "extracted" where the drawn core's extracted netlist is in the run (all other
blocks from their schematics with estimated wire loads), "schematic" where every block is a schematic, "model"
where the Verilog-A model made it. Rows over mismatch take the worst of 30 fixed-seed samples.

<!-- electrical table: typed by tools/datasheet_table.py -->
<!-- end of electrical table -->

## 7. Typical curves

The curves are drawn by `make datasheet-plots` (tools/datasheet_plots.py) from `signoff sim` runs of the curves
and offset benches and from the model; each plot names its corner and view.

![Gain at 10 MHz against VCTL, both ranges, -40, 27 and 85 C](plots/gain_vctl.png)

![Frequency response at VCTL 1.2 V and 0.7 V, both ranges](plots/frequency.png)

![HD3 against output level from the model](plots/hd3_level.png)

![Offset before and after trim over 30 mismatch samples](plots/offset_trim.png)

## 8. Offset trim

### 8.1 Procedure

The trim is made once, at test, at 3.3 V and 27 C, maximum gain (VCTL 1.2 V), high range, no signal:

1. Reset the trim register (RST_N low), so the code is 0.
2. Read V(OUTP) - V(OUTN).
3. Run the trim procedure on that reading: `python3 -m elmva.trim VOS_MV` prints the code.
4. Write the code through the serial port.

The procedure takes the DAC's transfer as the dac bench measures it at tt (all 31 codes,
python/elmva/data/dac_transfer_tt.txt, `make dac-transfer`), and picks the code whose move best cancels the
reading. A reading beyond the trim range (about +-34 mV) gives the end code and says so. On the model, every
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
and out, VCTL, RANGE and the trim pins. It holds

    G(VCTL, RANGE) = ZT IYFS fq(t1, t2) / A(RANGE)
    fq             = (t1 / (2 VT + t1 Vq) - t2 / (2 VT + t2 Vq)) (2 VT + 2 Vq) / 2
    t1, t2         = the quad's tails from the control pair's law: a clamp below VCLMP, an end at full control
    vout           = G a3 tanh(vin / a3) + step c + vos0,  one pole at fp,  29 ohm behind each output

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

The core (input pairs, diodes and quad) is drawn by layout/elmva_core.py from the kit's PCells: each matched group
on a common-centroid grid, a ring of dummy units, the degeneration resistors beside their devices. It is clean in
DRC and matches its netlist in LVS (signoff/elmva_core.toml).

![Drawn core](elmva_core_layout.png)

## 11. Not met

What the sign-off does not hold yet, with its best figure, is on the pending list (signoff/pending), which CI
prints.
