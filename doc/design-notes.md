# ELMVA design notes

What went wrong on the way to the first whole circuit, why, and what changed. Each entry names the run that
showed it. "Scratch" runs are ngspice decks outside the repository, at the typical corner unless stated; the
signoff runs are `signoff sim signoff/elmva.toml BENCH --corner tt`.

## Gain cell and input cascodes

**Input pair at 1.93 V VCE at power-up with a discharged 100 nF coupling capacitor.** Seen in the vce bench,
run up10n (10 ns VCC ramp, tt, scratch run of the bench with an ideal stand-in for the control block):
vce_up10n_v = 1.93 V at xcore.xq1h, while the bases were still near 0 V. Cause: with no cascode the collector sits
one diode below VCC while the emitter follows the lagging base; the first cascode's gate came from two PMOS
followers pulled up by a 100 kohm resistor, and the follower's |VGS| ran from 1.0 V (operation, 0.04 mA) to 2.3 V
(power-up, 10 uA), so no size both kept the followers off in operation and held the gate low at power-up
(scratch DC sweep of the base level, cas_sweep). Fix: the followers are fed by a 10 uA mirror (R1, MPD, MPS)
instead of the resistor, so G = min(VCC, max(INP, INN) + 1.35 V) with a sharp knee. Now: vce_up10n_v = 1.26 V
(same bench, same stand-in). Case 1 of the second review.

**The input cascodes do not act as closed switches.** Meant to sit in triode with G at VCC, they are saturated:
the hv nfet's bulk is the substrate, and with its source at 2 V the body effect lifts its VGS to about 1.2 V at
0.5 mA. The pair's VCE is 0.49 V at tt (0.44 V at ff, 3.6 V, 85 C; scratch DC sweep) instead of the 0.9 V of the
plan. HD3 in the low range is still -65 dBc at tt (hd3 bench, scratch run); the hot corner is where the margin is
thin. A lower VICM would give the pair more VCE; kept for the corner work.

**Output followers at 1.74 V VCE during power-up (open).** Second whole signoff run, bench vce, run up10n:
vce_max_v = 1.738 V at tt on xbuf.xqfp/xqfn (1.735 at fast_hot, 1.66 at slow_cold). A scratch rerun of that power-up
(20 us, tt) shows IOP falling to 1.56 V at 0.38 us, 0.73 V below its final 2.29 V, while the bias starts: the
quad's current surges into one side before the diodes and the control currents settle, and the follower's VCE is
VCC - V(IOP). In operation the followers' largest is 1.44 V (2 Vpp at the input in the low range). Not mended in
this step; listed in signoff/pending (vce_max, vce_max_all_corners).

## Benches

**hd3: the ac gain set the output 1.6% short of 1 Vpp.** hd3 bench, first scratch run: out_vpp_hi = 0.984 against
the bench's +-2% window. Cause: compression at 1 Vpp that the small-signal gain can't see. Fix: a 0.5 us
transient reads the output's peak-to-peak value and corrects the amplitude once before the 10-period run; now
out_vpp_hi = 1.003.

**startup: 'timestep too small' on the 100 us ramp.** startup bench, scratch run: the transient stopped at
57.8 us (VCC 1.9 V) in xbuf.xqcn_4, the follower's collector diode, with self-heating receiving NaN. Cause: the
200 ns maximum step let the self-heating npn13G2 jump while it turned on. Fix: gear integration and a 50 ns
maximum step in that run; both ramps now finish (t_start_us = 0.11 at tt).

**ac: single-point analyses could not be measured.** `ac lin 1 10e6 10e6` gave 'out of interval' for every
`meas ... at=10e6`. Fix: three points, 9, 10 and 11 MHz.

**offset: no operating point for mismatched samples at 3.6 V, 85 C or -40 C.** First whole signoff run: 31 of
the 90 offset runs gave no value (all 30 at fast_hot, one at slow_cold): "Transient op failed, timestep too small"
at xbias.xq1, the bias cell's diode, after the second deck changed temperature inside the run, and again when a
fresh deck started at the corner. The same circuit converges at 27 C and 3.3 V. Cause: the self-biased loop with
self-heating npn13G2 has no good start at the hot, high-supply point. Fix: the first reading writes its node
voltages (wrnodev) and the corner deck starts from them as node-sets, then reaches the corner's temperature by a DC
sweep in steps of about 5 K; a 29 K step still failed (scratch run of fast_hot sample 1). The sweep costs about a
minute a sample at the two outer corners. The second whole run still lost 7 of 90 samples (tt sample 21 among
them, an operating point at 27 C with a code set) and a transient started from the first reading's node voltages
failed at its first step at 85 C. Fix: the corner reading is taken the way the idle current is, from a power-up
transient (every node at 0 V, 3 us ramps, 10 us, the average of the last microsecond); it agrees with the direct
operating point where that converges (fast_hot sample 1: 3.393 mV both ways; tt sample 21: 0.800 mV). With a
1 us ramp one slow_cold sample (28) still stalled where the bias starts; the 3 us ramp with gmin 1e-10 S passes it.

**vce and startup: 'timestep too small' on the slow ramp at every corner.** First whole signoff run: the vce
bench at all three corners and the startup bench at fast_hot stopped in xbuf.xqcn_4 (or, with the collector
diodes replaced by resistors in a scratch copy, in xbuf.xqfn_4) at the moment the bias starts, near VCC = 1.4 V,
where VBN rises 0.6 V in about 100 ns. Cause: steps of 50 ns to 1 us across that edge; gear or gmin 1e-10 alone
did not cure it in the vce bench (in the startup bench each of gear at 20 ns, trapezoidal at 50 ns and gmin did). Fix: a 20 ns maximum step in the power-up runs (scratch runs at tt and fast_hot pass);
the power-up runs are cut to 200 and 300 us, past the point where the pair's VCE peaks.

**func: the code check read the nominal step.** First whole signoff run: code_err_steps = 2.0 at slow_cold, where
the DAC step is 1.72 mV (dac bench), not the nominal 2.3 mV; -8 codes moved -6 nominal steps. The measurement was
wrong, not the circuit. Fix: the -8 move is compared with eight times the +1 move of the same run, and the +1 move
must be a rise; a swapped sign reads 2 or more, a reversed bit order 7.9 (tests in python/tests/test_post.py).

**hd3 at fast_hot: the high range clips at 0.86 Vpp.** First whole signoff run: the hd3 bench's amplitude check
refused the run (0.97 Vpp after the correction, then 0.94 with the fundamental-based correction): the output does
not reach 1 Vpp. Cause: the quad saturates; with the RL rail a fixed 0.25 V below VCC, the quad's VCE at 85 C is
about 0.5 V at rest and its collectors swing 0.25 V (finding F7). Open: the temperature-shifted rail of the plan.

## Bias (elmva_bias)

**The start-up check could pass by itself.** Scratch start-up run with uic: an ideal 1.1 V source on the drain of
the IU0 sense device, stepped at t = 0, kicked VBN to 0.6 V within 10 ps (a 263 uA spike): a start without the
start-up device. Fix: that bench source ramps with VCC. With the injector MS removed from a copy of the block, the
cell now stays off on both ramps at tt, ss/-40 C/3.0 V and ff/85 C/3.6 V (IU0 below 10 pA at the end of each
run), so the start-up device is needed.

**VCREF first rose 8 mV from -40 to 85 C** (188.0, 193.1, 196.3 mV; scratch operating points of the first
sizing). Cause: too large a PTAT share; at 25 uA the unit npn13G2's VBE falls about 1.1 mV/K in this model, not
2 mV/K. Fix: one PTAT unit into the tap and R_T = 9.0 kohm (from 6.6 kohm with two units), node A fed by 4 units
instead of 6. Now 184.4, 185.6, 184.4 mV.

**Deleting a device by w=0 crashes ngspice** (segmentation fault in the PSP model). The "without start-up" run
deletes the instance in a copy of the block instead.

## Trim DAC and level shifter (elmva_dac, elmva_ls)

**31.8 fF on ION at 1.8 V.** Scratch compliance run at tt. Cause: with the sign switches straight on the bus, a
switch whose gate is at VCC is only saturated with its drain above VCC - VTH (about 2.3 V); below that the sign
and bus switches are in triode and show all 15 sink drains to the output. Fix: the bus cascode XCAS, its gate from
two stacked unit diodes: at most 10.9 fF from 1.75 to 2.8 V at all three corners.

**The unit current came out 3.6% high** (step 2.43 mV at tt, scratch code run; about 2.88 mV projected at 85 C).
Cause: channel-length modulation: the reference mirror at 2.0 V drain-source against the reference's 1.1 V
(+1.8%), the cells at 1.6 to 1.8 V against the unit diode's 0.96 V (+1.3%). Fix: the series diode XMC, units of
l = 8 um, and the bus cascode that holds the on-cells near the diode's voltage: IU is 0.5% low at tt.

**A narrow unit sink read 25% high.** A w = 0.5 um l = 2 um sink on VBN carried 3.92 uA for 3.125 uA (scratch
characterisation, narrow-width effect). Fix: IU comes through an 8:1 PMOS mirror of repeated full-width units.

## Gain control (elmva_ctl)

**The output sinks did not hold their current.** A plain hv NMOS output (w = 400 um, l = 1 um) moved 7.7% with its
node from 0.8 to 2.0 V (scratch characterisation). Fix: wide-swing cascoded mirrors; with an l = 1 um cascode
IY1 moves 0.3%.

**The clamp was soft at the crossing.** With a strong pull-up, the clamp amplifier's own balance current lifted
node A and gave y(0.2 V) = 0.0255 (scratch DC sweep of an earlier variant). Fix: longer amplifier devices and a 2%
skew in its mirror, so that the clamp takes over 1.5 mV below VCLMP: y(0.2 V) = 0.0217 at tt.

**Finding F4 failed at fast_hot.** y(1.2 V) = 0.958 at ff, 85 C with the control voltage attenuated by 0.4, 0.969
at 0.5 (scratch DC sweeps). Cause: the degenerated pair's off side still conducts; its 2 VT atanh(y) term needs
0.14 V at the pair at 85 C, where Vfs reaches 0.89 V. Fix: attenuation 0.5 and a 1.2 uA dead band at each mirror
input, which ends the law at y = 1: y(1.2 V) = 0.991 at ff, 85 C.

**The first dead band left a node floating.** A PMOS source into the turnaround diode left the NMOS mirror input
floating once the off branch fell below 1.2 uA; the ff, 85 C, 3.0 V sweep stopped at VCTL = 1.12 V with 'timestep
too small' in an npn13G2, and the scratch script reported y(1.2 V) = 0.945 from the incomplete sweep. Fix: the dead
band became NMOS sinks at the mirror inputs, which pull the node low; the script flags incomplete sweeps.

**The cascode-gate source was starved at ss, 3.0 V**: 0.27 V of headroom below VCC at 2.73 V. Fix: a separate
low-overdrive PMOS reference (PB2, PSK): 0.28 V of headroom, still saturated.

**The input cascode sat at the edge of triode** (VDS 0.12 V at 15 uA with a 1.32 V cascode bias). Fix: MV widened
to 3 um and the bias set to 1.19 V: VDS 0.22 V.

**Open: a fast falling VCTL edge flips the sign of y for a moment.** The clamp engages only as fast as its
amplifier slews: 0.6 V in 100 ns into the clamp gives y = -0.22 for about 40 ns, 0.6 V/us gives -0.034, 0.1 V/us
stays positive (scratch transients). The static law keeps its sign; an AGC loop's control voltage moves far slower.

## Corners and mismatch (second step)

**The gain curve drifted 5.8 dB at mid control** (drift bench, every corner; G(1.2 V) - G(1.1 V) 1.10 dB at
fast_hot). Cause: Re in rsil made It Re = VT ln8 Re/R_W PTAT. Fix: Re as rhigh then rppd (2.05 + 0.98 kohm,
-0.15 %/K). A first mix at 47 % rhigh left y 0.34 dB apart over temperature; the pair's VT term needs It Re to fall
about 0.07 %/K beyond cancelling PTAT, and the gain goes about as y^1.7. Now: drift 0.083 / 0.088 / 0.059 dB,
droop 0.014 / 0.017 / -0.004 dB (`signoff sim signoff/elmva.toml drift|ac --corner tt|slow_cold|fast_hot`).

**The control-law null crossed the clamp under mismatch.** ac at tt, 30 samples: 5 of 30 inverted at 0.2 V, 8 at
0 V; y(0.2 V) sigma 0.022, mostly MOS (the 2 : 41 output mirrors' input devices, 20 um2 at l = 0.5 um, estimated,
not isolated). Fix: mirror units at l = 2 um: y sigma 0.007, 0 of 30 flips. Open: droop under mismatch, 5 of 30
samples above 0.2 dB at tt (worst 1.57 dB), no row yet.

**The input pair saturated at 2 Vpp and the output folded back** (finding R4). New absmax bench, first circuit,
fast_hot: smallest pair VCE 0.011 V, fold-back 151 mV (high range), 50 mV (low). Lowering VICM by 0.3 V alone gave
0.05 V: the cascode gate's PMOS followers, meant as a maximum selector, select the lower base, so at 2 Vpp G fell
0.4 V with the falling base (scratch run at slow_cold: G 2.62 V at VCC 3.0 V). Fix: one follower on the bases'
mid-point (two 100 kohm rhigh), cascodes 240 um, VICM = VCC - 1.4 V. A follower of W/L 0.5 kept G at VCC but lifted
the pair's power-up VCE to 1.79 V at fast_hot; W/L 1 gives 1.47 V. Now 0.337 V at slow_cold and fast_hot, fold-back
below 2.5 mV (scratch copies, `signoff sim ... absmax|vce --corner`).

**A 10 MHz triangle read the output's lag as fold-back** (about 10 mV at each turn with 1 ns of lag). The absmax
bench drives 1 MHz.

**The drawn core's wiring is ten times the estimate**: about 100 fF on IOP, ION, KP, KN against 10 fF. Bandwidth
925 -> 706 MHz at tt (ac, core extracted), IOP/ION about 0.25 pF a side against the 0.3 pF budget.

**The quad saturated at fast_hot under a fixed 0.25 V rail drop** (hd3_hi clipped at 0.86 Vpp; finding F7). Fix:
the load rail RT from a PMOS source with a PMOS shunt follower whose gate sits on a replica of the quad's emitter
level lifted by a PTAT drop, so the rail-to-emitter span stays near 1.45 V: Vr 0.27 / 0.12 / 0.09 V at slow_cold /
tt / fast_hot. Without a bleed from VCC to RT the operating point failed at fast_hot (the source's mirror had not
conducted yet); a 4.9 kohm rsil bleed holds RT up. Now hd3_hi -48.2 / -43.1 / -49.1 dBc at tt / slow_cold /
fast_hot (CI run of this step).

**The output followers reached 1.74 V VCE at power-up** (finding R3: the fully steered quad). Fix: the followers'
collector diodes from RT instead of VCC, and two-diode clamps from RT to IOP/ION. Now vce_max 1.45 / 1.47 / 1.47 V
(CI run of this step).

**Dummy units and the operating point.** With the core drawn, its 120 dummy units (collector, base, emitter and
substrate on VEE) came into every bench. In the mismatch runs 10 of 30 ctlmm samples, 30 of 30 dac samples and 43
of 90 offset runs lost their operating point: gmin stepping, source stepping and the transient start all ended in
NaN node voltages and singular matrices, first at the dummies' internal nodes. Cause: ngspice's first, direct
iteration from 0 V gives an npn13G2 at zero bias a NaN temperature step (one device alone in a deck shows it; a
biased one does not, nor does the same deck with the direct iteration skipped); ngspice zeroes only the first NaN
of a run and the rest spread. Runs apart on the ctlmm samples at tt: dummies deleted, 1 of 30 still failed;
dummies' collectors on VD, 2 to 3 of 30; rshunt 1e12, 5 of 30; gmin 1e-10 S, other samples failed; KLU, 2 of 30;
noopiter (the operating point starts with gmin stepping, which every run needed anyway), 0 of 30 with the dummies
as drawn, figures equal to the KLU runs' within 0.001 dB. Fix: noopiter in both configurations. A DC sweep
still starts with the direct iteration (ngspice's sweep code ignores noopiter): the dac bench lost 4 of 30 samples
at tt with it, so the mismatch row on the DAC moved to a short transient over the sign change and the carries
(bench dacmm); the dac bench's sweep stays for the nominal corners, where it converges. At fast_hot, though, no
operating point was found in any mismatch sample, for dacmm's transient as for ctlmm's ac runs, while the nominal
fast_hot ac runs converge: dacmm now starts from 0 V with a 3 us supply ramp (uic; 30 of 30 met at fast_hot,
smallest step 1.82 mV). With the codes from 5 us, slow_cold sample 22 read steps growing from 1.00 to 1.54 mV
(code 0 still moving 1.8 mV between 5 and 10 us: the output settles for several microseconds after power-up in
that sample, not isolated yet); from 10 us its steps are 1.60 to 1.70 mV, so the codes start at 10 us (40 to 50 s
a run), and the ctlmm rows run at tt and slow_cold (30 of 30 met at each) until that
bench gets a power-up start too (pending).

**The offset bench's reading at the fast_hot process and 27 C found no operating point** in 30 of 30 samples of
the CI run after noopiter came in (also with the nominal models, at 3.3 and at 3.6 V; at 85 C and 3.6 V it
converged), while a power-up transient from 0 V settled to 0.0013 mV in 11 s. Two of 30 power-up transients at
slow_cold stopped with 'timestep too small' during the ramp. Fix: every reading of the offset bench is a power-up
transient, and one that stops is run once more with a 6 us ramp and a 16 us record; at fast_hot and slow_cold
(`signoff sim signoff/elmva.toml offset --corner fast_hot|slow_cold`) all 60 runs gave figures, 7 with the second
start, and the first and repeated readings agreed within 1 uV in every one.

**Open: the input pair's smallest VCE at 2 Vpp is 0.288 V at slow, cold and 3.6 V** (crossings record; 0.338 V at
slow_cold, 3.0 V; project row input_pair_vce_min asks 0.3 V). Cause not isolated yet; not mended in this step.

## Start-up fault and trim procedure (third step)

**Without the start-up device the startup bench gave no figure.** With the injector MS deleted (planted fault
startup_removed), IU0 stayed below 0.1 nA for the whole record at tt and the post stopped with 'still moving at the
end of the record'; at slow_cold the 100 us ramp stopped at 64 us with 'timestep too small' in a buffer npn13G2
at zero current. Cause: the post took a bias that never starts for a record too short, and a circuit with every
transistor at zero current is the self-heating model's stalling case (kit notes). Fix: the post reads a bias whose
final R_W voltage is below a tenth of its running 56 mV as never started and prints the record's length after VCC
at 90% as the start-up time, with a comment line saying it is a least value; the bench runs with gmin 1e-10 S.
Now (`signoff sim signoff/elmva.toml startup`, fault patch on a copy): 40 us at tt and at slow_cold (limit 10 us);
at fast_hot the bias starts without the injector, from leakage, in 3.9 us, so that corner does not catch the
fault. The clean design reads 0.18 us at slow_cold with gmin as without it.

**The trim used a typed nominal step.** The first trim procedure divided the reading by the DAC's nominal 2.3 mV.
Now it takes the dac bench's measured transfer at tt (all 31 codes, python/elmva/data/dac_transfer_tt.txt, made by
`make dac-transfer`) and picks the code whose move best cancels the reading.

**The control-range rows under mismatch had no figure at fast_hot** (no ac operating point in any sample; see
"Dummy units and the operating point"). Fix: bench ctlmmpu starts from a 3 us supply ramp (uic) and holds four
states for 2 us each (high and low range, VCTL 1.2 and 0.2 V), reading each gain as the ratio of the output's and
the input's 10 MHz Fourier terms over the state's last ten periods. Nominal fast_hot, against the ac bench: 20.15 /
-15.52 dB (high range, 1.2 / 0.2 V) against 20.21 / -15.61 dB, control range 35.68 against 35.82 dB; two mismatch
samples 37.62 to 37.72 dB, signs kept (`signoff sim signoff/elmva.toml ctlmmpu|ctlmm --corner fast_hot`). The
rows at tt and slow_cold stay on the ac bench.

**The first CI run of ctlmmpu lost fast_hot sample 11** at the range switch (8 us: "timestep too small" in the
buffer's xqcn_4, trapezoidal integration, 10 ns steps of RANGE, VCTL and the input level). Scratch runs of that
sample: gear integration alone, or 100 ns steps alone, ran through, with figures equal to four digits (32.463 /
32.481 dB); a 2 ns largest step in place of 1 ns gave the same figures in 47 s against 88 s. The bench now has
all three. Over 30 samples at fast_hot: signs kept, control range 30.001 to 41.73 dB (`signoff sim
signoff/elmva.toml ctlmmpu --corner fast_hot --samples 30`). The worst sample (7, 20.04 dB at 1.2 V, -9.96 dB at
0.2 V) meets the project's 30 dB with no margin: its null sits far enough below VCLMP that the clamp leaves y
about 0.05 (finding R2's spread against the 15 mV clamp step). Not mended: by the clamp's own trade, a larger
step would move the other end of the spread toward a sign flip (reasoned, not run).

**The drift row had no figure at fast_hot** (stretch row gain_drift_mid: "AC operating point failed" at 27 C with
ff transistors and 3.6 V, as the offset bench's reading there). Fix: the drift bench starts each temperature from
a power-up transient and reads the gains at 0.45, 0.7 and 0.95 V by Fourier, as ctlmmpu. First cut with 20 mV at
the input: 13.946 dB at 0.7 V, tt, 27 C, steady from 6 to 20 us (scratch run), against 13.765 dB from the ac
run: at partial control the quad expands by about 2 % at that level. With 4 mV: 13.764 dB. Now 0.052 / 0.062 /
0.094 dB at tt / slow_cold / fast_hot (`signoff sim signoff/elmva.toml drift`, gear and a 2 ns largest step as
ctlmmpu), where the ac bench read 0.108 / 0.109 dB and no figure; its gains at -40 and 85 C sit 0.02 to 0.03 dB
from the ac runs'.

## Trim register (elmva_trim)

**The first frame after power-up was lost in simulation.** Self-checking bench (`make logic`), pins driven from
time zero with RST_N high and SEN low, then a reset pulse: failures = 7, the first frame (code -15) left TS/TM at
0 while the model loaded it; every later frame matched. Cause: the edge count's clear frame_n = rst_n & sen was a
continuous assignment, 0 from time zero, and RST_N falling with SEN low does not move it, so the count's
asynchronous clear never saw an edge and the count stayed unknown until SEN first fell. The gates hold the count
at 0 while the clear is low; the RTL, as a simulation model, did not. Fix: frame_n is written in always_comb,
which runs once at time zero after the registers' processes have started; the same bench gives failures = 0 with
pins driven from time zero. A bench that holds RST_N itself low from time zero still leaves every register
unknown (a variable's initial value is no event): the benches drive RST_N high, or unknown, before its first fall.

**The bench's first reset cleared nothing.** First run of the self-checking bench: failures = 14, TS/TM unknown
until the second frame. Cause: RST_N was declared low, so the reset pulse that followed drove it low again with
no edge. Fix: the bench declares RST_N high; the reset test drives one copy from unknown to low at 1 ns.

**59 hold buffers on a 58-cell register.** First flow run: the repair after the clock tree found 23 hold
violations (worst -0.316 ns against a 0.2 ns margin) and added 59 buffers, 66% of the cell area. Cause: the SDC's
0.5 ns clock uncertainty applied to hold as well as setup; on one SCLK edge inside the block only the tree's skew
counts. Fix: 0.5 ns for setup (the controller's jitter), 0.1 ns for hold; 25 hold buffers now, and the routed
design's hold slack is 0.69 ns slow and 0.23 ns fast (`make flow`).

## Serial port in the whole circuit

The func bench writes its trim codes through the serial port: rtl/elmva_trim.sv runs in Icarus inside ngspice
(d_cosim, `make cosim`, bench/cosim/), two 25 MHz frames load +1 at 4.50 us and -8 at 6.00 us, and the register's
outputs drive TS, TM3..TM0 through 0 / VDDD bridges with 200 ps edges. `signoff sim signoff/elmva.toml func
--corner tt|slow_cold|fast_hot --samples 0`: gain_err_db 0.155 / 0.120 / 0.163, code_err_steps 0.0050 / 0.0003 /
0.0099, codes on the pins 0, +1, -8 at every corner, loaded at 4.502 and 6.002 us; 71 / 81 / 69 s a run.

**A frame that loads the wrong code left the post without a figure.** The pin-level post stopped with "no trim
step" when code +1 moved the offset by less than a quarter step: a missing value, not a failing row. Scratch run:
the register compiled from a copy of rtl/elmva_trim.sv whose fifth edge loads the frame rotated ({sdi, shift}),
func at tt: +1 moved -0.0016 steps. Fix: below a quarter step the nominal 2.3 mV step stands in, so the +1 error
reads about 1; the same run now prints code_err_steps = 19.8 (pin_code_p1 = 0, pin_code_m8 = +12) and
func_code_moves is missed.

**XSPICE devices lower trtol for the whole circuit.** With the bridges and d_cosim in the deck ngspice prints
"Reducing trtol to 1 for xspice 'A' devices" (default 7): the tt run took 71 s against 66 s for the pin-level
deck, with gain_err_db and code_err_steps equal to five digits. ngspice's setting is kept.

## Model

The Verilog-A model (model/elmva.va) and its command bench (`signoff sim signoff/elmva.toml model --corner C
--samples 0`, python/elmva/model_bench.py). Scratch runs are the bench's decks run by hand on the tt header.

**Gain taken as proportional to y was 4.6 dB off at the bottom of the span.** Scratch run of the core with its
control block, high range, 2 mV input: gm against VCTL beside IY1, IY2. Cause: the quad's emitter degeneration
(IY Rq = 0.1 V against 2 VT = 52 mV) keeps the transfer exact at full control only; at small y the gain is
y a (a + 2 Vq) / (a + Vq)^2 = 0.57 y (architecture, F3 lever). Fix: the model carries the quad's share
(t1 / (2 VT + t1 Vq) - t2 / (2 VT + t2 Vq)) (2 VT + 2 Vq) / 2 with the tails t1, t2 and a fitted Vq; the fit's
worst residual is 0.001 dB (figure quad_err_db).

**The tails' sum is not constant.** Scratch DC sweep of the control block: IY1 + IY2 = 1.967 mA at the clamp,
1.97 mA at mid control, 2.028 mA at full control. Cause: the 1.2 uA dead band at each mirror input takes from
both tails until the off side stops. With t1, t2 = 1 +- y the quad share at small y reads about 0.3 dB high.
Fix: the model's tails come from the pair's law through a smooth dead band (dbf, wdb, tg), and the control law is
fitted on the quad's share rather than on y, so the fit weighs each point as the gain sees it: worst 0.095 dB at
tt (figure law_err_db), against 0.16 dB for a plain smooth limit on y.

**Recovered ngspice warnings failed the bench at slow_cold and fast_hot.** First runs at those corners: "ngspice
failed on ctl.sp" (slow_cold) and "on core_lo.sp" (fast_hot), both with every row written. Cause: the bench also
took "singular matrix" as a failure; ngspice prints it from the first, direct iteration of an operating point and
then recovers by gmin stepping (design notes, "Dummy units and the operating point"). Fix: error lines, aborted
runs and 'timestep too small' fail a deck, and every table is read with its expected row count, so a sweep that
stops short still fails.

**The output common mode read 80 mV high with the load.** Buffer block at tt: 1.675 V open, 1.595 V with 2 kohm
on each output, where 29 ohm of differential output resistance gives only 55 mV. Cause: the follower's
common-mode drop also holds its base current through RL and the rail's shift. Fix: the model's vocm is set so the
common mode is right at the specified load; open-circuit it reads about 25 mV low (noted, not modelled).

**The HD3 record showed -84 dBc on a linear model.** `make model-linearity` first cut: the same -84 dBc at 0.1 and
1 Vpp with a3 set to 1e6 V. Cause: the 100 pF coupling capacitors' start transient (0.26 us time constant) was
still in the record after 6 periods and leaked into every bin. Fix: 40 periods before the 10 analysed: floor
-162 dBc, and HD3 now falls 20 dB a decade of level.

**The control-law fit refused a law whose clamp sits next to its null.** Model bench on a scratch copy with the
planted fault model_clamp_step (VCLMP 1.4 mV above the null), tt: "control law fit: worst residual 1.084 dB". Cause:
below the clamp y still creeps up, 0.0008 at 0 V to 0.0023 at 0.18 V, bending over about 30 mV, which one sharp
knee and a straight leak can't follow once y there is that small (0.095 dB in the clean design, where y is 0.02).
Fix: the clamp has a sharp knee and a broad one (kb, wb). Worst law residual now 0.028 dB at tt in the clean
design and 0.078 dB with the fault, which then prints null_margin_mv = 1.37 and fails its row; model_agreement
fails with it (1.57 dB at tt, 1.77 dB at slow_cold, 2.31 dB at fast_hot): at y near 0.001 the whole circuit's gain
at 10 MHz holds an imaginary part of about 3e-4 (fast_hot, VCTL 0 to 0.15 V, low range), a capacitive feedthrough
the model leaves out; beside the clean design's smallest gain (0.0126) it adds in quadrature, under 0.01 dB.

**The clamp-step fault gave no figure on the CI machine.** CI of the Verilog-A model, trim and datasheet issue,
faults check: at slow_cold the fault's model bench stopped with "control law fit: worst residual 0.577 dB"; the
same data had fitted to 0.068 dB here. Cause: with the clamp 1.4 mV above the null the law's fit has local minima,
and one start lands in either by round-off: the fault's slow_cold table, its two tail currents scaled by 1e-6 noise,
fitted to 0.07 or 0.58 dB. Fix: the fit starts from twelve fixed clamp positions and widths (clamp shifted 0, +5,
-5 and +10 mV; knee 0.5, 2 and 8 mV) and keeps the lowest worst residual: 0.065 to 0.071 dB for all twelve noisy
copies; the clean design's fits are unchanged (0.028 / 0.026 / 0.043 dB at tt / slow_cold / fast_hot, replayed
on the closing CI run's tables). A scratch `signoff run signoff/elmva.toml --only faults` then caught the fault at
every corner (null_margin_mv 1.37 / 1.33 / 1.25).

**Open: the model's HD3 in the low range reads 5 dB better than the transistors.** At tt and 1 Vpp: model -48.7 /
-78.3 dBc (high / low range, `make model-linearity` on the tt fit), transistors -48.19 / -72.98 dBc (`signoff sim
signoff/elmva.toml hd3 --corner tt`). The model's third-order term is the gain cell's DC transfer alone; the output
buffer's DC transfer adds about -103 dBc at 1 Vpp (scratch sweep of the buffer block to +-0.5 mA), so the low range's
extra distortion is not static in the output stage: dynamic (10 MHz) terms, not isolated. Low-range records from
the model are optimistic by about that much; the high range, where HD3 binds, agrees within 0.5 dB.

## Control block: clamp slew, stability, droop (findings R6, R7, P5)

Block runs are scratch ngspice decks of elmva_bias and elmva_ctl alone, IY1 and IY2 into 1.5 V, y = (IY1 - IY2) /
(IY1 + IY2) read from a DC sweep of VCTL through 100 ohm; mismatch there is the kit's with mm_ok=0 on every device
outside the group named, seeds 1 to 30 (not the signoff samples' draws). Whole-circuit figures are `signoff sim
signoff/elmva.toml BENCH --corner C` at the commit that adds this section.

**The clamp slewed behind a falling VCTL (R6).** Block run, tt, VCTL 1.2 to 0 V in 1 us: y fell to -0.057 and stayed
negative for 82 ns, the 1.3-1.4 us cycle's mean -0.016 (the review's whole-circuit figure: gain -0.108 against the
+0.109 floor). Cause: the OTA's 25 uA had to slew oo from its idle, 0.25 V below VCC, to the pull-up's 50 uA level
0.96 V lower, into 0.5 pF; the OTA only steers fully once A is tens of mV below B, so oo took about 200 ns. Fix: a
50 uA tail (2 IU) into 0.3 pF, with a 20 k rppd zero in series with the capacitor for the phase (the pole at A, 1/gm
of PFA against the OTA pair's gate); the anti-windup device PAW with its gate on a fixed PMOS diode (PAD), so the idle OTA output
stops 0.09 to 0.13 V below VCC (below). Now (bench slew, both ramps at 1.2 V/us and both 100 ns steps, the gain of each 10 MHz cycle
projected on the maximum gain's phase): every cycle keeps the sign at tt, slow_cold and fast_hot; the smallest cycle
against the floor (gain_min_rel_floor) 0.69 / 0.38 / 0.83, in the cycle at 1.5 us, VCTL 0.06 V, on the falling ramp.
The 100 ns steps never reach the floor: the mirrors' gates (NO's 3280 um2) smooth the step more than the clamp lags.
The same bench on the clamp as it was (scratch copy of the tt run with the former elmva_ctl): sign_min = -1,
gain_min_rel_floor = -1.19 in the cycle after the falling 100 ns step. This closes the open note "a fast falling
VCTL edge flips the sign of y for a moment" of the gain-control section.

**A pull-up held at its threshold softened the clamp's knee.** First attempt: oo's idle set by a replica stack
(PPU's replica diode and PAW's, fed by IU) so that PPU carried 1.5 uA at idle, matched by copies into R and B. Block
run, tt: at VCTL 0.2 V, A sat 56 mV above B with PPU well on, and the loop gain at VCTL 0.1 V fell to 2.4 (Tian
probe, scratch). Cause: the OTA, a tanh pair, leaves full steering some 70 mV before balance, and PAW's level
follows the current it takes, so oo sagged below idle and the exponential PPU turned on far above the clamp level.
Dropped.

**A 0.2 pF compensation alone left 27 deg.** Block Tian runs, VCTL 0: 0.5 pF with 1 IU (the old clamp) 49.5 deg at
15 MHz at tt; 0.2 pF with 2 IU 27 deg at 34 MHz. With the 20 k zero: 0.2 pF gave 49 / 45 / 52 deg (tt / fast_hot /
slow_cold), 0.3 pF gives 59 / 55 / 61 deg. 3 IU with 0.3 pF: 50 to 52 deg, kept at 2 IU.

**The anti-windup device loaded the OTA near its balance, then stalled the model bench.** With the first PAW
(10u/1u, gate on the mirror node o1: idle oo 0.35 to 0.42 V below VCC), block run at fast_hot: A 9 mV above B at
VCTL 0.2 V and y(0.2 V) 0.042 against 0.029 with the old clamp. Cause: o1 rises as the pair balances, and PAW took
part of the OTA's output current while the pair was still steering. A 2u/2u PAW gave y(0.2 V) 0.035 at fast_hot but
let oo idle 60 mV below VCC, with PM2 deep in triode: the model bench's DC sweep of the core with this block (tt)
stopped at VCTL 0.95 V with 'timestep too small' and then failed its next sweep at 0 V (the same deck passed with the
former block, with the new mirrors alone, and with PAW 10u/1u). Fix: PAW 10u/1u with its gate on PAD, a 20u/2u diode
at IU (VCC - 1.04 to 1.12 V), which does not move with the OTA's balance: idle oo 0.09 to 0.13 V below VCC, y(0.2 V)
0.035 / 0.026 / 0.025 at fast_hot / tt / slow_cold, and the core decks of the model bench converge at tt, slow_cold
and fast_hot in both ranges (scratch copies of the tt deck with the corner's models); the model bench at tt:
model_agreement 0.050 dB, null_margin_mv 14.2.

**The stability bench needs the loop open inside elmva_ctl.** The block's port list is fixed (the model bench
instantiates it), and a deck can't cut a net inside a subcircuit. Two estimates from outside were tried in block
runs against a Tian probe inside a scratch copy: the closed-loop ratio A/(B - A) with a current injected into VCLMP
read the phase margin 5 to 10 deg high (the B path skips the OTA's mirror pole), and the driving-point ratio at A
with oo grounded by a large capacitor read a DC loop gain of 345 against 253 (the DC check of the loop gives 278).
Fix: spice/gen_ctl.py also types bench/ctl_stb.inc, the same netlist as elmva_ctl with the pull-up's gate on its own
port (`make check-gen` holds both to the generator), and the bench closes the loop there through a Tian probe. Now
(bench stability, VCTL 0, 0.1, 0.2, 0.3 V): worst 57.5 / 58.6 / 54.3 deg at 37.7 / 42.1 / 34.8 MHz, always at VCTL 0
(tt / slow_cold / fast_hot); at 0.3 V the loop gain stays below 1 (the clamp idle).

**The control law's null spread: its shares (R7).** Block runs, tt, 30 seeds: standard deviation of the null (VCTL
where IY1 = IY2, clamp disabled) with only the named group mismatched, before this step and at its end:

| group | devices (before; at the end) | null sigma before | at the end |
|---|---|---|---|
| bias cell (VCREF, VCLMP, VBN) | elmva_bias | 4.2 mV | 4.2 mV |
| PMOS turnarounds | PD1, PO1, PD2, PO2 (80u/1u; 160u/4u) | 4.1 mV | 0.8 mV |
| mirror inputs | ND1, ND2 (2 units of 20u/2u; of 20u/4u) | 3.8 mV | 1.6 mV |
| control pair | 16 + 16 npn13G2 units | 2.0 mV | 1.7 mV |
| followers and their sources | PFA, PFR, PFB, PSA, PSR, PSB | 1.3 mV | 1.3 mV |
| Re | rhigh and rppd units | 1.1 mV | 0.9 mV |
| mirror outputs | NO1, NO2 (41 units) | 0.8 mV | 0.4 mV |
| dead band | PDL, NDL, NDL1, NDL2 (1.2 uA; 3 uA) | 0.5 mV | 0.3 mV |
| attenuator, cascodes | rppd units, MC, MK | below 0.05 mV | |
| all of elmva_ctl | | 7.1 mV | 3.7 mV |
| elmva_ctl and elmva_bias | | 6.5 mV | 4.4 mV |

The shares at the end are at attenuation 0.6 (below), which scales the pair's, Re's and the mirrors' shares at VCTL
by 0.83. The clamp OTA moves the floor, not the null: y(0 V) sigma 0.0014 (0.9 mV at VCTL). The mirror inputs' share
is the kit's length spread (3 nm a device, not scaled by area) as much as VT: four units in place of two took it
only to 2.9 mV, l = 4u to 1.7 mV. Fix: turnarounds 160u/4u, mirror units 20u/4u at both ends (the cascodes set ND's
VDS to NO's, so the ratio holds with NO at 0.29 V VDS at slow_cold). The bias cell's share is now the largest.

**The bias cell: Vfs and the null ride on IU0.** Block runs, tt, only elmva_bias mismatched: null sigma 4.2 mV
(VCREF moves with IU0; VCLMP follows, so the floor moves 0.0008 sigma only). Seed 29: IU0 27 % high (R_W at 71.3 mV
against 56 mV), VCREF 199.5 mV, VCLMP 215.6 mV; the control pair's tail It = 4 IU rides along, It Re grows by 27 %,
and the off side still carried 1.6 uA above the 1.2 uA dead band at VCTL 1.2 V: y(1.1 V) 0.906, y(1.2 V) 0.971.
Whole circuit (ctlmm, 30 samples, tt, at alpha 0.5): droop 1.32 dB in sample 29, 0.008 to 0.2 dB in the others. For
the lead: the bias cell's single Q1 and VBN copies set both.

**1.2 V was not full control in every sample.** The droop G(1.2 V) - G(1.1 V) over mismatch: 5 of 30 above 0.2 dB at
tt before this step (1.57 dB worst, pending droop_mismatch). Attempts: (1) a 3 uA dead band (PDL 4.8u/2u, NDL
8u/4u), which ends the law at y = 1 wherever the off side carries less: y(1.2 V) 1 in every block sample at tt, but
the IU0 sample still drooped 1.32 dB at tt and 1.86 dB at slow_cold (ctlmm, 30 samples, alpha 0.5); block runs at
slow_cold gave y(1.2 V) 0.979 at worst. (2) attenuation 0.55 (4 + 5 units): y(1.1 V) 0.979 at worst at slow_cold.
(3) attenuation 0.6 (2 + 3 units) with the dead band: y(1.1 V) and y(1.2 V) 1 in every block sample at tt, slow_cold
and fast_hot. The cost: y(0.2 V) grows by the same 20 %, about 1.5 dB of control range, and the control pair's
full-steer VCE is 0.33 V at fast_hot (vce bench; the former comment gave 0.40 V: the base of the steered side sits
0.1 V higher) (ac, nominal: 36.37 / 36.90 / 33.87 dB at tt / slow_cold / fast_hot against 38.48 / 38.95 / 35.82
before this step). Now, over 30 samples (ctlmm at tt and slow_cold, ctlmmpu at fast_hot): control range worst 32.66 / 32.33 / 30.53 dB
(31.33 / 30.99 / 30.00 before this step; 33.14 / 33.15 / 30.96 with the 2u/2u PAW that the model bench could not
sweep), droop worst 0.018 / 0.031 / 0.003 dB, every sign kept at 0.2 V. The 33 dB aim is missed, by 0.3 to 0.7 dB at
tt and slow_cold and by 2.5 dB at fast_hot (sample 16): there the nominal range is 33.87 dB, about 2.5 dB of it lost
to the clamp's knee (PPU carries 0.6 uA at VCTL 0.2 V with A 3.2 mV above B; a sharp knee would give y(0.2 V) 0.026
against 0.035, block run), and the bias cell's share of the null (4.2 mV) is the largest left. Part of the knee is PAW itself (0.6 uA at VCTL 0.2 V at fast_hot, where the hot VT is low) and part PM2's
channel-length modulation (0.52 V VSD against PM1's 1.24 V). Block run, not taken into the design in this step:
without PAW y(0.2 V) 0.0317 at fast_hot (about +0.8 dB of range), phase margin and the ramp's worst cycle unchanged,
but with oo at the rail when idle (the convergence case above); an OTA with more output resistance (a cascoded
mirror) and PAW on a higher fixed level are the next levers.

**fast_hot still finds no ac operating point under mismatch** (ctlmm, 2 samples: "Transient op failed, timestep too
small" in both); the fast_hot rows stay on ctlmmpu.

**The model bench's buffer deck finds no operating point at fast_hot** (`signoff sim signoff/elmva.toml model
--corner fast_hot`: "ngspice failed on buf.sp", 'timestep too small' at xbias.xq1 at the sweep's first point). That
deck holds elmva_bias and elmva_buf alone, with the quad's collectors as sinks of the full-scale current taken from
this block's deck: 1.1795 mA now (the dead band takes 3 uA a side, not 1.2 uA). Rerun by hand with
the sinks at 1.15, 1.19 and 1.20 mA it converges, at 1.1795 and 1.21 mA it does not: the bias and buffer's DC
convergence at fast_hot, not this block. Open (pending); the model bench passes at tt (0.050 dB, null margin 14.2 mV)
and slow_cold (0.074 dB, 14.1 mV).

**The mid-control drift at fast_hot grew** (stretch row gain_drift_mid, drift bench): 0.049 / 0.022 / 0.258 dB at tt /
slow_cold / fast_hot, against 0.052 / 0.062 / 0.094 dB before this step. At attenuation 0.6, VCTL 0.7 V sits at y
0.83 to 0.86, further up the pair's atanh bend, where Re's rhigh/rppd mix (set for y near 0.68) no longer cancels the
VT term at 85 C. The row is met (0.3 dB); a retuned mix or the drift points moved to the same y are left for the next
step.

## Bias cell and trim DAC: step over mismatch, settled offset

**The trim step spread with one npn13G2 in the delta-VBE cell** (findings R8, P3). Shares found by scratch runs of
the bias cell and the DAC alone (operating point at code 15, ION held at VCC - 1 V, 200 seeds, the kit's mismatch
turned off one group at a time with mm_ok=0): the unit current spread 6.2 % sigma at tt (6.0 % at fast_hot); with
Q1 and Q2 exact 1.7 % (1.5 %); with Q1 alone exact 2.25 % at fast_hot, so Q1 gives about 5.6 %, Q2's eight units
1.6 %, the VBN reference diode XMB with the DAC's unit sink XMR 1.4 %, the DAC's own diode and units 0.8 % of the
full scale, R_W 0.3 %. In the first 30 seeds of that deck one draw gave Q1 an area of 0.574 (-4.3 sigma) and the
unit current +30 %, the size of the 3.55 mV worst step (+29 % on 2.76 mV). Fix 1: Q1 and Q2 as 8 and 64 repeated
units (one 6 x 12 array, Q1 the centre 2 x 4 block), R_W shortened 1 % for the same IU0 (the lower density in Q2
lowers its VBE error): unit-current sigma 2.4 % at fast_hot (4 and 32 units gave 3.1 %). First dacmm run with it,
fast_hot, 30 samples: largest step 2.68 to 2.97 mV, 1 % below the limit. The rest is the DAC's own carries: 15 units
of 1.2 % each give the 7-to-8 step 3.2 % sigma, and the largest of the ten steps sits 1.4 % above the mean unit
with 2.3 % sigma (scratch runs as above), so the worst of 30 lands near 2.76 x (1.014 + 2 x 0.023) = 2.93 mV. Fix 2:
the unit current is 2/17 of IU0 (17 diode units, 2 out) instead of 1/8: 5.9 % lower, step 2.148 mV at tt (dac bench),
+-15 steps still cover +-32 mV against a raw offset of 8.5 mV sigma (offset bench, tt, 30 samples). Not taken: the
DAC units at w=2u l=16u (same area, a quarter of the W/L) bring the carry to 2.5 % sigma but lift VCAS about 0.3 V,
against 0.55 V of headroom below VCC at slow_cold. Now: the table at the end of this section.

**The offset was still settling when the offset bench read it** (finding R9). Scratch power-up of the offset
bench's deck at slow_cold, seed 22, code 0, 40 us: the offset at 5, 6, 7, 8, 9, 10, 12 and 20 us read 2.330,
0.077, -0.992, -1.501, -1.743, -1.859, -1.941 and -1.965 mV: a 1.35 us time constant, and the bench's 9-10 us
average sat 0.16 mV from the end. The nodes decaying with it: INP/INN, VICM, the input pair's emitters and the input
cascodes' gate, i.e. the input common mode (the output follows it through the mismatch, about 3 % of the common-mode
move here). Cause: VICM's source resistance R_P (5.8 kohm) charging the two 100 pF couplings through the 2.5 kohm
input resistors: (5.8 + 1.25) kohm x 200 pF = 1.4 us. Fix: R_P a quarter (1.45 kohm) at four times the current
(QV four units, sixteen sinks; VICM within 2 mV of before at every corner, 0.3 mA more supply current): 0.54 us;
the same deck then read 10.604, 10.767, 10.794 and 10.798 mV at 5, 6, 7 and 8 us and did not move after. An
npn13G2 follower in place of R_P would drive VICM harder, but its collector-emitter voltage reaches the supply for a
moment on a fast supply ramp. Not slow, not mended: the emitters of the unselected pair (T1L/T2L) and the off tail
IY2 float on leakage and drift for tens of microseconds, 0.03 mV at the output. The offset bench now reads each
deck twice, 6.0-6.5 us and 8.5-9.0 us (record 9 us, was 10 us) and prints the larger change as settle_mv (row
offset_settled, at most 0.2 mV); the dacmm codes start at 6 us (record 8.4 us, was 12.4 us). In tt sample 18 (offset
bench, 30 samples, the largest settle_mv there, 0.087 mV) a 30 us scratch rerun of its reading deck put the 8.5-9 us
reading within 1 uV of the 30 us value, and in slow_cold sample 18 (0.149 mV, the largest of the three corners)
within 3 uV: the figure is the early reading's lag, an upper bound on the late one's.

**slow_cold sample 17 stalled on both power-up ramps** of the offset bench's reading at 27 C ('timestep too small'
in the buffer's collector diode xqcn_4, both times at VCC 1.96 V, 20 ns largest step). The same retry with 5 ns
steps, or with trapezoidal integration, ran through to the same reading (6.2176 mV, scratch runs of its decks). The
retry now takes 5 ns steps; 6 of 30 slow_cold samples used it in the run below.

Figures with these changes (`signoff sim signoff/elmva.toml BENCH --corner C`, 30 samples where a row has them;
commits a58d7ab and after; tt / slow_cold / fast_hot):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| dac step_max_mv, step_min_mv (nominal) | 2.148, 2.131 | 1.627, 1.616 | 2.613, 2.589 |
| dacmm step_max_mv over 30 samples (row dac_step_max_mismatch, <= 3 mV) | 2.071 to 2.362 | 1.560 to 1.806 | 2.530 to 2.845 |
| dacmm step_min_mv over 30 samples (row dac_monotonic_mismatch, >= 1.15 mV) | 2.003 to 2.281 | 1.498 to 1.745 | 2.451 to 2.754 |
| offset vos_trim_mv over 30 samples (<= 8 mV) | 0.001 to 1.017 | 0.005 to 1.571 | 0.039 to 1.786 |
| offset vos_raw_mv sigma | 8.51 | 8.50 | 8.46 |
| offset settle_mv over 30 samples (row offset_settled, <= 0.2 mV) | 0.001 to 0.087 | 0.001 to 0.149 | 0.001 to 0.083 |
| startup t_start_us | 0.112 | 0.186 | 0.101 |

At tt also: gain_max_hi 20.18 dB, ctrl_range_hi 38.48 dB, bandwidth 684 MHz, droop 0.014 dB (ac); icc 8.38 mA (idd,
0.30 mA more than before for VICM); gain_err 0.155 dB, code_err 0.014 steps (func). vce_max 1.449 V at tt, 1.480 V at fast_hot (vce). The start-up fault on a copy:
t_start_us = 40 at tt, row missed. A dacmm sample runs about 30 s at 8.4 us (37 s at 12.4 us); an offset corner of 30
samples took about 9 minutes on two cores.

## Headroom, operating points and HD3 of the core and range block (findings R10, R11, R13)

Runs here are `signoff sim signoff/elmva.toml BENCH --corner C --samples 0` with the drawn core extracted, on the
commits named; "scratch" runs are a run folder's deck edited by hand (probes added, or the extracted core's lines
changed) and run in ngspice, the other blocks as in the commit.

**The input pair's VCE at 2 Vpp was 0.288 V at slow, cold and 3.6 V** (absmax, slow_cold with `--at vdd=3.6`,
commit bdad4de; limit 0.3 V). Cause: the cascode gate G sits near VCC there (3.49 V at 3.6 V) and the cascode's VGS
at 1 mA (the fully steered pair) is large, its body being the substrate with its source at 2.3 V; the emitters
follow VICM = VCC - 1.40 V up. Fix (commit 021698e, then b46673c): the cascodes twice as wide (480 um): +44 mV at
the crossing. A 10 kohm lift in series with the gate follower added 18 mV there but raised the pair's power-up VCE
to 1.58 V at fast_hot (vce bench; limit 1.6 V), so it was taken out again. The range switches are four times as
wide (40 um): the sink drains at 2 Vpp in the low range at slow_cold rose from 0.338 to 0.377 V (scratch run of the
absmax deck, 021698e; 0.347 V with RE_lo of e5810c9); the comment in the range block, written for VICM = VCC - 1.0 V, now gives the operating points of
VCC - 1.40 V. Now, with the core of e5810c9: vce_pair_min_v 0.378 / 0.377 / 0.384 V at tt / slow_cold / fast_hot and
0.328 V at slow, cold and 3.6 V (row input_pair_vce_min_crossing); the pair's power-up VCE 1.496 V at fast_hot
(vce_max_v, vce bench); foldback at most 2.16 mV.

**HD3 in the high range is set by the input pair's V-to-I conversion** (finding R13). Scratch hd3 decks at tt and
slow_cold (commit 021698e) with the pair's differential current read from the drops across RD1 and RD2 (linear rsil,
so I1 - I2 exactly) and the quad's from IOP - ION: pair -47.9 / -42.8 dBc, quad output -48.2 / -43.1 dBc, amplifier
output -48.2 / -43.1 dBc at 1 Vpp. The quad adds nothing. The hand law (VT / 6A) x^2 holds once x is read at the
corner: x = 0.34 at tt but 0.49 at slow_cold (the pair's peak current over IX Rd), since both RL IY and IX Rd
follow VT (and wcs), so the same 0.5 V output needs more x where A is smaller: about -42 dBc by hand at slow_cold.
At a fixed gain and output, HD3 falls as 1 / (RL IY)^3; every lever on RL IY costs headroom or another block.

Attempts to reach the stretch -50 dBc at every corner:
1. *Diode degeneration above the quad's (commit e5810c9, taken out again: see below).* With r = (2 VT + 2 IX Rd) / (2 VT + 2 IY Rq)
   above 1 the quad gives current gain r, so the pair runs at x / r; r is a ratio of PTAT drops, so the gain stays a
   ratio. Rd 331 ohm (r = 1.52), RE_hi 316 ohm and RE_lo 4.28 kohm hold both gains (20.30 / 0.22 dB at tt).
   hd3_hi -51.6 / -46.4 / -52.8 dBc at tt / slow_cold / fast_hot (was -48.2 / -43.1 / -49.1). The quad's own cubic,
   (VT / 6b) (r^3 - 1) / r x^2 with b = 2 VT + 2 IY Rq, now sets the low range: hd3_lo -56.7 / -51.7 / -56.1 dBc (was
   -71.0 / -67.6 / -59.7; limit -40). Scratch run with r = 2 (Rd about 445 ohm, RE_hi about 480 ohm): -52.6 / -47.5 dBc; the
   lever saturates near -4.8 dB (the quad's compression), and the KP drop at full steer grows by 0.13 V against the
   cascodes' 0.3 V of VDS, so r = 1.5 was taken.
2. *RL IY and A a third larger (not made).* -7.4 dB by the cube law, but RL IY at rest rises 0.25 V: at fast_hot the
   quad's VCE at rest was 0.50 V (0.57 V with Rd of attempt 1, scratch operating point) and the rail span cannot grow (the rail source is in triode, 0.09 V below VCC). A PMOS
   bleed of a quarter of IY into IOP/ION would keep RL's DC drop, but then RL itself rises a third and with it the
   trim step (2.3 to about 3.1 mV nominal, over the 3 mV row); the other way, IY a third larger, is the control
   block's, not this one's.
3. *A linearised V-to-I converter (not made).* A multi-tanh or cross-quad input stage redraws the input array and
   its cascodes; not attempted in this step.
The stretch row hd3_hi stays missed at slow_cold (best -46.4 dBc).

**The larger diode degeneration put the quad over its VCE rating at 2 Vpp.** With Rd at 331 ohm the vce bench gave
1.616 V at tt (run absmax_hi: 2 Vpp at the inputs in the high range at maximum gain, xcore.xq3; `signoff sim
signoff/elmva.toml vce --corner tt`, after e5810c9; row vce_max_all_corners, at most 1.6 V) and 1.607 V at slow, cold
and 3.6 V (crossings record). Cause: with the input pair fully steered one diode carries 2 IX, so its drop 2 IX Rd
grows by 0.13 V with Rd, and the quad's emitters follow it down while the off collector stays at the rail; the
runs of attempt 1 had read vce at fast_hot only (1.496 V). Fix: Rd, RE_hi and RE_lo back to 200 ohm, 174 ohm and
2.77 kohm (the snapped resistor ends and labels stay); HD3 in the high range returns to the figures before attempt
1 (closing CI run). A ratio r between 1 and 1.5 that keeps the quad under 1.6 V at 2 Vpp, or a clamp on the
diodes' drop at full steer, is the next attempt; not made in this step.

**Operating points with the dummies as drawn (R11), open.** Operating-point decks (the ac bench's deck with `op`
alone, scratch) on the extraction of e5810c9: tt, slow_cold, fast_hot and fast_hot at 3.0 V converge (the ac bench itself at fast_hot and 3.0 V does not: singular
matrix at nodes of the control block, `--at vdd=3.0`, b46673c); tt sample 49
(singular matrix at dummy x103) and the fast_hot process at 27 C (dummy x114) do not; with the 120 dummies deleted
from the extracted core both converge. Dummy wirings tried on the extraction of bdad4de (tt samples 1-10 and 49,
ff at 27 C, ff at 85 C and 3.0 V, nominal tt, slow_cold, fast_hot): collector on VD with base and emitter on VEE
fails sample 49 and ff 27 C, and would put VCC across each dummy against the 1.6 V vce row; all terminals on VD
fails sample 49; base-collector diodes across Rd or Rq fail sample 49 (and ff 27 C across Rq); collector on VD with
base on DP and emitter on KP passes sample 49 and ff 27 C but fails nominal fast_hot and ff at 3.0 V (singular
matrix in the control block) and costs 48 MHz of bandwidth; the same split between both sides fails ff 27 C. No
wiring was robust, so the dummies stay as drawn. The fast_hot mismatch samples fail with the dummies deleted too:
with the control block replaced by two 1 mA sinks, the DAC and the level shifters by sources, sample 1 converges;
with only the control block, or only the level shifters, replaced it does not, so each of elmva_ctl and elmva_ls
alone loses it (NaN from the first gmin step, nodes of the control block's resistor strings singular). Those
blocks are not this one's. With MOS or HBT mismatch alone, the others nominal, sample 1 still fails.

## Operating points: where the NaN starts (R11, second look)

Runs here are scratch operating-point decks: the run folders' decks of `signoff sim signoff/elmva.toml ac` on commit
843acfc (the drawn core extracted, options `reltol=1e-4 noopiter`) with the control section replaced by `op` alone
(VCTL 1.2 V, high range), run in ngspice; "selft=0" is the kit's self-heating switch of npn13G2 set on some
instances of the scratch deck only, as a probe, never as a design change. A failed operating point takes 2.5 min
(every stepping method and the transient op), a found one 0.5 to 23 s.

**fast_hot at 3.0 V (`--at vdd=3.0`).** The deck fails: "The temperature limiting function received NaN" in the
first dynamic gmin step, then every node NaN. Without `noopiter` it fails the same way. With self-heating off on
every npn13G2 it converges in 2.7 s (VBN 1.098 V, IY1 1.308 V, IY2 1.899 V, outputs 1.234 V). Bisected by block:
self-heating on in the core only converges; on everywhere but the core fails; on in the bias cell only fails; on in
the control block only converges. Within the bias cell, self-heating on in one group alone (QV, QA, Q1 or Q2) and
off elsewhere converges in each of the four cases. So at 3.0 V the NaN is the npn13G2 self-heating branch of the
bias cell's delta-VBE pair taken together (Q1 and Q2), not a single device, a floating node or a dummy.

**fast_hot sample 1 (`--samples 5`; the signoff run found none of samples 1 to 3).** The deck fails also with
self-heating off everywhere (first singular node an internal node of the control block's rhigh unit XREH1_2, then
NaN), so here self-heating is not the trigger. Still failing: the eight rhigh units replaced by rppd of about the
same value; resistor mismatch off. Found: MOS mismatch off with HBT mismatch on (23 s), HBT mismatch off with MOS
mismatch on (4 s). The nominal fast_hot ac bench finds its operating point (g_hi_1v2 20.29 dB, same run).

**tt sample 49.** Not lost on this commit: `signoff sim signoff/elmva.toml ac --corner tt --samples 60 -j 2` (843acfc)
finds every sample's operating points and figures (sample 49: g_hi_1v2 20.275 dB; over the 60 samples g_hi_1v2 20.089
to 20.419 dB, f3db 559 to 579 MHz, every sign row 1). The first look's loss of sample 49 was on older extractions
(bdad4de, e5810c9). In a scratch deck of seed 49 with self-heating off on the 120 dummy units alone (a probe that
should only help if the dummies were the cause) the operating point is lost.

**One npn13G2 alone (scratch decks, kit corners hbt_typ/bcs/wcs at -40, 27, 85 C, `noopiter`).** A unit that carries
no current gives the NaN (or a singular matrix at its internal collector node collCI): all terminals on ground (at
bcs 27 C and at 85 C in every corner), all three on 1 V, collector alone on 1 V, emitter alone on 1 V; clean at -40 C
and (most cases) at typ/wcs 27 C. The same unit with self-heating off is clean everywhere. A diode-connected unit fed
1 nA or 100 nA is clean at every corner; a unit with its collector on 3.3 V and 10 nA into its base gives the NaN and
loses dynamic gmin stepping. So the dummies as drawn (collector, base and emitter on VEE) sit for good on the point
where the model is singular at fast and hot corners, while every real unit leaves it after the first iterate.

**Diode-connected dummies (scratch).** The 120 dummies of the extracted core rewired with collector and base on a new
net, emitter on VEE, and the net fed from VD through one rppd (w=1u l=386u, about 100 kohm, some 25 uA in all): fast_hot
process at 27 C (`--at temp=27`'s deck), which loses its operating point with the dummies as drawn (also with
self-heating off on the dummies alone, or on the bias cell alone), converges, and its whole ac deck gives every figure
(g_hi_1v2 20.289 dB, f3db 689 MHz, re_lo_0v 0.0142). With the bleed ten times longer (about 1 Mohm, 3 uA, 25 nA a dummy,
the net at 0.56 V) the same: 20.289 dB / 689 MHz; nominal ac decks with it: fast_hot 20.285 dB / 575 MHz (the same as
drawn: the dummies touch no signal net), slow_cold 20.201 dB / 594 MHz, tt 20.255 dB / 567 MHz. It does not mend
fast_hot at 3.0 V or fast_hot sample 1.

**Diode-connected dummies drawn (commit f13e4ad).** The 120 dummy units are now diodes on the net DM (collector and
base joined on Metal1 beside each unit, up to a Via1 onto a Metal2 line over each run of dummies and down each outer
column; emitter on the ring, VEE), fed from VD through a bleed RDM, rhigh w=0.5u, three 61 um segments (about
0.5 Mohm, some 6 uA; a 9 um band between the input array and the diodes, VD's right trunk strapped down to it). The
schematic (spice/gen_core.py) has the same 120 units and RDM; `signoff run signoff/elmva_core.toml -j 2`: SIGNOFF PASS
(DRC, LVS, extraction; area 20095 um2, was 19310); `make layout rules`: 0 violations. The vce bench's generator now
probes DM too. With it: `signoff sim signoff/elmva.toml ac --corner fast_hot --at temp=27` gives every figure
(g_hi_1v2 20.289 dB, bandwidth 687.7 MHz, control range 35.66 dB, every sign row 1; before: no operating point);
`ac --corner tt`: 20.255 dB, 566.2 MHz (566.98 MHz before); `ac --corner slow_cold,fast_hot`: 20.201 / 20.285 dB,
every sign row 1. `vce idd --corner tt,slow_cold,fast_hot -j 2`: the dummies' VCE 0.58 / 0.69 / 0.49 V (tt /
slow_cold / fast_hot, up10n); vce_max_v 1.616 / 1.518 V at tt / fast_hot (absmax_hi, quad Q3), the tt figure the
same on 87625d2 before the change (1.61588 V, a scratch copy of that commit), so the row vce_max_all_corners is
missed at tt independently of the dummies; icc 8.417 mA at tt, 9.416 mA at fast_hot; idd at slow_cold gives no
figure (transient timestep too small at 0.66 us in the buffer's QCN_4), the same on 87625d2.

**Other probes, none mending.** fast_hot sample 1 with 1 uA sinks on IY1 and IY2 (so that the quad's off half does
not sit at zero current at VCTL 1.2 V): fails; at 3.0 V: fails. fast_hot sample 1 with the lv MOS (the level
shifters' inverters) nominal: fails; with the core's units nominal (HBT mismatch elsewhere): fails. The bias cell
alone (inputs on 100 pF) at fast_hot 3.0 V converges (VBN 1.098 V). Nodes whose only DC path is a collector
junction while the cascode above them is still off: a bleed rppd from the bias cell's C2 to B (equal in operation,
so no current there; 30 kohm or 300 kohm) fails at 3.0 V; bleeds of 300 kohm from the control pair's collectors c1
and c2 to the cascode replica's source kd fail at 3.0 V and at sample 1; all three bleeds with the diode-connected
dummies (1 Mohm) fail at both.

Reading: two causes. (1) The dummies as drawn were a fixed singular point of the kit's model at fast and hot corners;
the diode-connected dummies on their bleed remove it (fast_hot at 27 C mended, commit f13e4ad). (2) Apart from the
dummies, the failures are the Newton path through a NaN of the npn13G2 model reached from different places (the bias
cell's delta-VBE pair at 3.0 V; MOS and HBT mismatch together at fast_hot): taking self-heating off a group of
devices, or mismatch off one device kind, flips a case either way, and no bleed tried mends them (scratch decks with
the 100 kohm and 1 Mohm bleeds: fast_hot at 3.0 V and fast_hot sample 1 still fail). `noopiter` stays (without it the
3.0 V deck fails the same way). Next: the bias cell's start-up (it acts only through G) for the 3.0 V case. The
fast_hot mismatch rows stay where they are: no fast_hot mismatch sample has an ac operating point.

## Closing runs of the margins step

**dacmm stalled in one fast_hot sample in CI.** The first whole `.ci/run` of this step (fresh clone, 2026-12-25,
commit abf1870) ended in SIGNOFF FAIL: dacmm at fast_hot sample 11 stopped at 6.0 us, the first code edge,
'timestep too small' in the buffer's follower collector diode xbuf.xqcn_4 (a self-heating npn13G2), so the rows
dac_monotonic_mismatch and dac_step_max_mismatch had 1 of 90 runs without a value. The same device stalled the
offset bench's power-up in one slow_cold sample and the vce bench at ss transistors with bcs passives (crossings
record). Fix in the bench: gear integration, as the vce and offset benches use; sample 11 then gives its steps
(2.489 mV smallest, `signoff sim signoff/elmva.toml dacmm --corner fast_hot --samples 11`). The cause in the
buffer (a collector diode that carries almost nothing while the rail settles) is not mended in this step.

**CI took longer, not shorter.** That run took 37 min 47 s on 8 cores and 272 CPU-minutes (user time), against
27 min 48 s and 187 CPU-minutes before this step, although the model bench now runs once and its null margin on a
13 s bench. What grew: the DAC step and the settled-offset rows over 30 samples at every corner (dacmm and offset at
three corners, 90 runs each), the slew and stability benches, and 72 more npn13G2 in the bias cell. The 22-minute
aim of the issue is missed; on the pending list.

## Room in CI (finding R14, second look)

Figures below are from `signoff sim signoff/elmva.toml BENCH --corner C` runs on the circuits of 9a5129e (schematic
blocks, drawn core), one ngspice thread a run, wall times of single runs on a machine shared with other runs.

**Where the time went.** The second closing CI run of the margins step took 2566 s. Single runs: dac at fast_hot 15
min (a DC sweep of 31 codes whose points went the long way through the npn13G2 model's NaN, while one operating point
at code -15 takes 2 s and at tt the whole sweep 90 s); the offset bench 42 s a sample (three 9 us power-ups: read,
apply, and a reread that repeats the read deck and so proves only that a seed draws the same sample, finding R9);
dacmm 66 s a sample (a 6 us power-up before 2.4 us of codes); ctlmmpu 110 s a sample (14 us at 2 ns steps); vce 455 s
a corner (power-ups of 200 and 300 us at 20 ns steps: 25 000 points); drift 200 s and hd3 160 s a corner; startup
100 s a corner, run again three times by the start-up fault.

**Fixes, each against the figures before it:**
- dac: a 12 us power-up transient, codes -15 to +15 from 6 us, 200 ns each, each level the mean of its last 50 ns.
  68 s at fast_hot. Steps against the sweep: tt 2.099 to 2.152 mV (sweep 2.131 to 2.148), slow_cold 1.597 to 1.629
  (1.616 to 1.627), fast_hot 2.548 to 2.616. The transient's levels ripple by up to 0.04 mV about the sweep's (the
  first step after the power-up and the carries read low). The trim procedure's transfer is regenerated from it
  (`make dac-transfer`).
- offset and dacmm in one bench: the reread goes (the early and late readings of each deck now show settling, and
  both decks take the same header and so its one seed: the same sample); the corner deck, after its trimmed
  reading at 9 us, walks the dacmm codes (-8 for 400 ns, then 200 ns each). The dacmm bench and its own power-up go.
  46 s a sample for both. fast_hot samples 1 and 2: smallest step 2.558 / 2.593 mV (dacmm 2.550 / 2.601), largest
  2.658 / 2.662 (2.650 / 2.663). The walk costs 1600 of the corner deck's 2474 time points: edges of 20 ns in place
  of 2 ns were slower (60 s a sample), and 40 ns largest steps left no time point in some 50 ns level windows
  (`meas ... out of interval`, the bench failed: kept at 20 ns).
- ctlmmpu: 5 ns largest step (figures within 0.001 dB of 2 ns) and states of 1 us read over their last 0.5 us in
  place of 2 us read over 1 us. Samples 1 and 2 at fast_hot: control range high 32.036 / 34.014 dB (was 32.041 /
  34.029), low 32.009 / 34.002 dB (32.031 / 34.031), droop 0.0038 dB both ways. 36 s a sample.
- drift: 5 ns largest step, states kept: drift_mid_db 0.2826 dB at fast_hot as with 2 ns; states shortened to 1 us
  read 0.2893 dB (the gain at 0.7 V still settles after 0.4 us), so the states stay 2 us. About 80 s a corner.
- vce: largest step 100 ns on the 10 ns ramp, 50 ns on the 100 us ramp; 100 ns there stalled at tt and fast_hot
  ('timestep too small' in xbuf.xqcn_4 at 56 and 38 us). Every run's largest VCE the same to 0.1 mV at tt and
  fast_hot; up100u at slow_cold 1.2302 V against 1.2297 V; vce_max_v 1.46933 / 1.47567 / 1.50211 V unchanged
  (270 s a corner). The three swing runs then at 1 ns in place of 0.5 ns: their largest VCE within 0.16 mV at every
  corner, vce_max_v 1.46923 / 1.47567 / 1.50211 V (220 s a corner on a shared machine).
- startup: 50 ns largest step on the 100 us ramp gave t_start_us 0.112 / 0.186 / 0.0996 us at tt / slow_cold /
  fast_hot as 20 ns did, and the planted fault (start-up device removed) still read 40 us, missed; but `make
  crossings` then stopped at slow transistors, -40 C and 3.6 V ('timestep too small' at 52 us in xbuf.xqcn_4, where
  20 ns had read 0.132 us). Taken back to 20 ns: the bench stays at about 100 s a corner.
- hd3: 0.5 ns largest step: -47.861 / -68.775 dBc at tt against -47.857 / -68.823 dBc with 0.25 ns. 105 s a corner.

**Probe (not a design change): the follower collector diodes' stall.** The stall in xbuf.xqcn_4 ('timestep too
small', self-heating npn13G2) has now stopped, at some corner or sample, the vce, startup, offset, dacmm and dac
benches, always while the supplies ramp or at the first edge after. A scratch copy of the dac bench's deck at slow
transistors with fast passives, 27 C, 3.3 V (from `make crossings` on 27c3dee: the deck stops at 1.59 us with the
circuit as it is) runs through to every code with a 200 kohm resistor from each follower collector node (CFP, CFN)
to VEE added in the deck, so that the collector diodes never sit at zero current. A drawn bleed of that kind is the
candidate fix for the next step; it was not made here, since the yield and crossings records of this step are taken
on the circuits as they are.

**The closing runs of this second look.** `.ci/run` in a fresh clone with an empty HOME: on 606538f 21 min 9 s on 8
cores, 151 CPU-minutes; on 3216e6b (vce swing runs at 1 ns, the start-up bench back at 20 ns) 20 min 18 s, 134
CPU-minutes; SIGNOFF PASS on both configurations each time. CPU-minutes per bench in the run on 606538f (run
folders' spans): offset 76 (90 runs), ctlmmpu 17, ctlmm 13, vce 12, hd3 7, drift 4, slew 3.4, dac 3.3, func 3.2,
absmax 2.9, startup 2.4, model 2.2, the rest under 1.5 each. The offset bench (read, trim, apply and walk, 90
samples) is half of it; its walk's 13 code edges cost more time points than a whole power-up.

**The long records.** `make yield` on 606538f (300 samples at tt, ctlmm and offset): signoff printed "not measured"
for every ctlmm row, since 5 samples gave no value, and left those rows out of its values; the record script now
reads such rows from the samples' own logs (tools/yield_record.py, with tests), so doc/yield.md lists the 295 values
and the five samples without one. `make crossings` on 27c3dee: doc/crossings.md rewritten.

**The dac bench's level could repeat a failed measure.** Review of the transient dac bench: its loop measured every
code into one vector name, and a meas that finds no time point keeps the old value (kit notes), which would have read
as a step of zero. Fix: each level starts at 1 kV and the post script refuses any level of 1 V or more as one the bench
did not measure (test in python/tests/test_post.py); at tt the figures are unchanged (2.152 / 2.099 mV).

**The datasheet curves at 85 C.** `make datasheet-plots` on 3216e6b: the curves bench at typical process and 85 C
lost its ac operating point from VCTL 0.05 V on (singular matrix at the control block's ncz, then the NaN of finding
R11) and had given 8 of 25 points after 25 minutes; it was stopped, and the curves of the datasheet stay those of the
step before (pending: datasheet_curves).

## Power-down mode, first cut (pin EN)

**What was added.** Pin EN through one more elmva_ls (ENH high when on, ENL high in power-down). In power-down:
PG of the bias cell and of the rail's mirror held at VCC; G, S (start-up) and VBN held at VEE; the start-up's
pull-up MPU gated by ENL, so that at EN rising the cell starts again from zero through MPU and MS; a pmos header
(w=1000u) from VCC to the diode rail VD, which now feeds D1/D2, the VICM diode QV, the rail's replica diode QR1 and
the dummies' bleed, with a small nmos holding VD at VEE; foot switches on the rail's reference resistor and on the
cascodes' gate divider R1, a head switch on the rail's bleed; the control block's OTA output held at VCC and its
mirror gates g1/g2 at VEE; a VICM keeper of 0.70 + 0.95 Mohm rhigh between two switches, on only in power-down.

**Seen: 231 uA in power-down** (`signoff sim signoff/elmva.toml standby --corner tt`, an operating point with EN
low, a bench since dropped). Cause: with the OTA's tail off, its output oo floated to 0.87 V; the pull-up PPU then
drove A to 2.88 V into the VCTL follower PFA (VCTL 1.2 V), which conducted to VEE. Fix: oo held at VCC (XPOO); the
mirror gates held low (XNG1/2) so that no path opens from the keeper through the input pairs' and the quad's
base-collector junctions into IY1/IY2. Shows now: 1.77 uA at tt in the same bench.

**Seen: no operating point with EN low at slow_cold** (the same bench: gmin and source stepping fail, also with
gmin 1e-10). Every bias off leaves nodes held only by junction leakage at -40 C. Not mended; the pden bench reaches
power-down from the running state instead (power-up with EN high, EN low from 3 to 13 us, high from 13 to 16 us).

**Seen: disable time 10 us at fast_hot** from the first post script: the level shifter's input draws VDDD current
while EN climbs to half its level, just before the measured edge, and the current there was taken as never settled.
Fix: the standby window and the disable search end 0.1 us before EN rises; a pytest case holds the spike. Shows now:
0.54 us (the same run's record, post rerun).

**The running amplifier** (`signoff sim signoff/elmva.toml ac idd --corner tt,slow_cold,fast_hot`, before on
3d1c61b, after on 467ecec): maximum gains within 0.002 dB (20.141 / 20.075 / 20.178 dB high range before, 20.140 /
20.074 / 20.178 after), bandwidth within 0.04 % (656.62 to 656.41 MHz at slow_cold), icc within 0.25 % (8.417 /
7.257 / 9.416 mA before, 8.436 / 7.239 / 9.435 after). The quad's VCE at rest at fast_hot (operating point of the
idd deck with its supplies at value) 0.516 V before, 0.522 V after: the header drops about 8 mV at 1.45 mA, VICM
and the quad's bases follow it, the rail RT only 1 mV.

**Figures** (`signoff sim signoff/elmva.toml pden`, one corner a run, circuits of 467ecec): standby 1.82 / 1.19 /
3.57 uA at tt / slow_cold / fast_hot; disable 0.41 / 0.34 / 0.54 us; enable 0.39 / 0.47 / 0.34 us; gain at the end
20.12 / 20.07 / 20.14 dB. The disable tail (tens of uA for 0.3 to 0.5 us) is the rail's 9000 um source: its gate
line PG pulled to VCC by a 2 um pmos. At fast_hot the standby current is 3.6 uA, above the 2 uA aim: the keeper
takes 2.2 uA of it, junction leakage the rest.

**EN toggles.** The vce bench has a run en_toggle (EN low twice for 2 us at 1 Vpp out, maximum gain, high range,
100 pF coupling): `signoff sim signoff/elmva.toml vce --corner fast_hot` on 6cdab79 gives 1.3226 V in that run
(xcore.xq4), vce_max_v 1.50037 V over all runs (xcore.xq2h in up10n; 1.50211 V before). The entoggle bench writes
code -8 once through the serial port, reads gain and offset, toggles EN ten times (0.3 us low each) and reads again:
at tt gain 20.119 dB before and after (change 7e-5 dB), offset -17.143 mV before and after (change 0.1 uV), code -8
on the pins after (`signoff sim signoff/elmva.toml entoggle --corner tt`). slow_cold: 20.071 dB, -12.988 / -12.987 mV
(changes 6e-5 dB, 0.7 uV); fast_hot: 20.133 / 20.134 dB, -20.847 mV (changes 2.4e-4 dB, 0.3 uV); code -8 at both
(`--corner slow_cold,fast_hot`, commit a4e1496). About 8 minutes a corner.

**Open in this cut:** the func bench itself does not run the mode (entoggle, a bench of its own, does); the enable
time against the coupling capacitance not recorded; the VD hold puts up to 1.2 V reverse on the emitter-base
junctions of D1/D2 (DP at the keeper level less a VBE) while powered down, to be checked against the kit's rating;
no datasheet plot of the enable transient.

## Power-down mode: the whole configuration after merging main

`signoff run signoff/elmva.toml -j 3` on f4481a7 (main merged into the power-down branch): SIGNOFF FAIL, 53 of 59
items, 4630 s on a machine shared with other runs. Every row met as on main except two benches that start from an
operating point:

**Seen: no operating point in the stability bench at fast_hot** ('temperature limiting function received NaN' in the
first dynamic gmin step, then gmin, source stepping and the transient op all fail; the run stopped by hand after three
of its eight ac points). tt and slow_cold: 57.45 / 58.60 deg (main 57.5 / 58.6). Scratch op-only copies of the run's
deck at VCTL 0 (`op` in place of the control section): with every power-down device taken out it converges; without
those of the bias cell or of the control block it still fails; without those of the buffer (XMRS, XMBS, XMPO) it
converges; of those three, without XMPO alone it converges, without XMRS or XMBS alone it fails. Cause: XMPO, the
buffer's 2 um pmos that holds PG at VCC in power-down (off while running), puts the solver's path into the npn13G2
self-heating NaN of the bias cell's delta-VBE pair (design notes, 'Operating points: where the NaN starts'); nothing
physical changes, the same NaN as before. Fix: XMPO w=8u (as and ps with it). Shows now: `signoff sim
signoff/elmva.toml stability pden --corner fast_hot` on d4b9a08: phase margin 54.24 deg at 34.8 MHz (main 54.3 deg);
standby 3.568 uA, enable 0.34 us, disable 0.537 us (before 3.565 / 0.34 / 0.536). Not rerun: stability at tt and
slow_cold, and the other benches, with the wider XMPO (an off device while running).

**Seen: the core bench at fast_hot, no operating point** (`signoff run signoff/elmva_core.toml -j 2`, circuits of
8bbc099 with XMPO still 2 um in its copy of the blocks: 'trouble with xbias.xq1_1', the same NaN; stopped by hand
after two transient op attempts): DRC, LVS, extraction and the fault pass, the core rows at tt and slow_cold met
(20.246 / 20.189 dB, 631.5 / 661.1 MHz, control range 36.36 / 36.69 dB). With XMPO 8 um: `signoff sim
signoff/elmva_core.toml core --corner fast_hot` on dcbbe89 gives 20.275 dB, 640.0 MHz, 33.93 dB, every row met.

**Seen: ctlmm at tt, mismatch sample 18, no operating point** (the same steps all fail; stopped by hand after four of
its five ac points; rows gain_sign_0v2_hi/lo_mismatch, control_range_hi/lo_mismatch, gain_droop_1v1_mismatch: 59 of
60 values, every one of them met). On main the yield record lost samples 147, 169, 177, 201 and 264 of 300 at tt, not
18: the power-down devices move which samples reach the same NaN. With XMPO 8 um: `signoff sim signoff/elmva.toml
ctlmm --corner tt --samples 18 -j 3` on 7b9a15e finds all 18 (control range 33.04 to 39.78 dB high range, droop
0.0043 to 0.0047 dB, every sign row 1). slow_cold's 30 samples and the rest of tt not rerun with it.

**Running time of the new benches** (run folders of the run above, wall time of each one-thread run on the shared
machine): pden 109 / 91 / 117 s at tt / slow_cold / fast_hot (5.3 CPU-minutes); entoggle 427 / 354 / 309 s (18.2
CPU-minutes) before the change below; the whole run 4630 s at -j 3 against CI's 21 minutes on 8 cores on main.

**Tried, taken back: a shorter entoggle.** Ten toggles of 0.3 us low and 0.5 us high (5 to 12.5 us), the second
reading 1.0 us after the last enable (13.5 to 14.4 us), 5 ns largest step: `signoff sim signoff/elmva.toml entoggle
--corner slow_cold` 336 s against 354 s (16 210 time points against about 17 000): each toggle's two edges and the
enable transient take some 700 time points whatever the holds and the largest step. The offset change grew from
0.75 uV to 18.6 uV (the couplings' common mode still settles 1 us after the enable); gain change 3.8e-4 dB against
6e-5 dB. The figure moved for 5 % of the time: the bench stays as it was.

**Tried, taken back: the func bench through a power-down.** EN low from 6.1 to 6.4 us, after the -8 frame, so that
the -8 offset (read 7.0 to 7.5 us) and both gains come after an enable: `signoff sim signoff/elmva.toml func --corner
slow_cold,fast_hot` on d4b9a08: code_err_steps 0.297 / 0.109 against 0.011 / 0.018 without it (limit 0.5), gain errors
unchanged (0.071 / 0.134 dB), code -8 on the pins. The offset read 0.6 us after the enable has not settled, so the row
would measure the settling and not the code; holding it would take the -8 window later and the bench longer. The
entoggle bench stands for the mode in the whole circuit (code written once, ten toggles, gain, offset and code after).

## Input cascodes drawn (elmva_cas)

**How it is drawn** (layout/elmva_cas.py, `make layout`; configuration signoff/elmva_cas.toml, kind analog). XMCP
and XMCN are one sg13_hv_nmos PCell each (w = 480 um in 48 fingers of 10 um, l = 0.45 um), side by side, XMCN the
mirror image of XMCP about the 4 um gap between them. Of each device's 49 strips the 25 sources (CP, CN: the input
pairs' collectors) are the outer and every other one, the 24 drains (KP, KN: the quad's emitters) between them.
Each strip drops a Via1 onto two 0.8 um Metal2 tracks of its net (two carry the 1 mA of full steer); the source
tracks end on a Metal2 bar outside (CP left, CN right), the drain tracks on a bar in the gap (KP, KN), and the four
bars end in pins below the bottom tie: CP, KP, KN, CN from left to right, each the mirror place of its partner. One
poly bar over each device's fingers, Metal1 across the gap: G. Substrate ties (p+, Metal1, VEE) below, above and at
both ends of the pair. Above the top tie, beyond a channel of three Metal2 lines (G, M, PD) that Metal3 drops reach,
one row: XRMP and XRMN as rhigh meanders (four 9 um segments each, 36 um), mirror images with M between their inner
ends and INP / INN on the outer ends; the follower XMF in its own NWell on G (its n+ tie on G); XMPD and XMPS in one
NWell on VCC, sources inner on the VCC tie, gates on one PD line under them; XR1 as an rhigh meander of eight 10 um
segments (80 um), its PD end to the mirror's line, its NR1 end in Metal1 onto the foot switch XMR1, whose gate is
the port ENH. Ports on metal in the top cell: VCC, INP, INN, CP, CN, KP, KN, ENH, VEE. Area 89.9 x 29.8 um
(2679.3 um2, LVS figure). The rule script on its GDS: 3 N+ areas, one tie (all strips joined), lu_b_violations 0,
wide_space_violations 0 (`signoff sim signoff/elmva.toml rules_cas --corner tt`, 0e65208).

**Schematic: the estimated wire loads are gone** (XCW_G 20 fF, XCW_PD 3 fF, XCW_M 3 fF: kit cparasitic, which
LVS takes for ideal elements, as the level shifter's and DAC's were). The extraction gives G 106.6 fF (the gate bar
over 96 fingers and the drops), PD 3.6 fF, M 3.3 fF; CP / CN 47.94 / 47.92 fF and KP / KN 47.01 / 47.07 fF in all,
33.4 fF of it from each cascode's source to its own drain (tracks over the other net's strips); 212.8 fF of wiring
(`signoff run signoff/elmva_cas.toml`, pex). Until its layout key is in signoff/elmva.toml the whole amplifier
simulates the schematic without the estimates.

**Failures met while drawing.** DRC, first run: M1.b, 2 places (0.175 um notch between the PD line under the mirror
and the Via1 pad of its drop 0.45 um below it; fix: the drop 0.6 um below). Second run: M2.b and M3.b, 2 each (the
PD drop's two Via2 pads 0.15 um apart, the Metal3 between them narrower; fix: a drop shorter than 1 um is drawn at
pad width on Metal2 and Metal3). LVS matched from the first run (9 devices, 9 ports; the meanders' segments merge
in series into XRMP, XRMN 36 um and XR1 80 um).

**The block bench ran minutes at fast_hot.** bench/cas.sp is the whole amplifier on the fixture (the other blocks
their schematics), elmva_cas extracted: an operating point, then a 1 MHz triangle of 2 Vpp at the pins for 3 us,
high range, VCTL 1.2 V, as the absmax bench. tt and slow_cold took about 30 s; fast_hot 8 min 17 s
(`signoff sim signoff/elmva_cas.toml cas --corner fast_hot`, 0e65208), the schematic instead of the extraction 34 s.
Cause, from scratch copies of that run's deck: the extracted caps on the meanders' segment joints (removing them
alone brought it to 46 s; either meander's alone, or only their couplings, or only their caps to VEE, did not).
Shortened to 1 us, the run took 3 min 51 s: 514 time points, none rejected, 114 of 133 s of the transient in the
sparse solver's factoring (`rusage all`); with two segments a meander instead of four and eight it was still running
after 6 min and was stopped. First fix, `.options klu`: fast_hot in 34 s with the same figures to the printed digits
(0.398176 V, 0.159207 V), but in the closing run KLU's operating point failed at slow_cold (dynamic and true gmin
and source stepping; NaN from the temperature limiting function), also with KLU switched on only
for the transient after a sparse operating point. Fix: the sparse solver with a smaller pivot threshold,
`.options pivrel=1e-6` (default 1e-3): fast_hot 57 s, tt and slow_cold 31 s, every figure as with the default to
the printed digits.

**Figures** (closing run, `signoff run signoff/elmva_cas.toml -j 2` on caa142d, elmva_cas extracted, the other
blocks their schematics, no mismatch):

| figure (bench cas) | tt | slow_cold | fast_hot |
|---|---|---|---|
| G at rest (V) | 3.118 | 2.859 | 3.394 |
| VCC - G at rest (V) | 0.182 | 0.141 | 0.206 |
| pair VCE at rest, smaller of the two (V) | 0.915 | 0.909 | 0.931 |
| cascode VDS at rest, smaller (V) | 0.361 | 0.319 | 0.384 |
| input at the pins, peak to peak (V) | 2.018 | 2.022 | 2.014 |
| cascode VDS at 2 Vpp, smallest (V) | 0.201 | 0.212 | 0.159 |
| pair VCE at 2 Vpp, smallest: row cas_pair_headroom, at least 0.3 V (V) | 0.385 | 0.382 | 0.398 |

The operating points in the schematic's comments hold on the extracted block: G 3.12 V at tt, the pair's VCE at rest
0.91 V (0.91 / 0.93 V at slow_cold / fast_hot). Its 2 Vpp figures were stale at fast_hot: 0.38 V in the comment,
0.399 V in the absmax bench on the schematic (high range; low range 0.450 V), tt 0.386 / 0.428 V, slow_cold 0.382 /
0.417 V, slow_cold at 3.6 V 0.332 / 0.365 V (`signoff sim signoff/elmva.toml absmax --corner tt,slow_cold,fast_hot`,
e98a31d); the comment now reads 0.39 / 0.38 / 0.40 / 0.33 V. Closing
run: DRC zero errors, LVS 9 devices and 9 ports matched, pex 212.8 fF of wiring, the row met at the three corners
(spec 116 s); SIGNOFF PASS. The rule rows rules_cas (LU.b, wide-metal space) are in signoff/elmva.toml, kind models,
beside the core's: both 0 (`signoff sim signoff/elmva.toml rules_cas --corner tt`, 0e65208; the GDS is unchanged
since).

Not done here: the layout key of elmva_cas in signoff/elmva.toml (the whole amplifier still simulates the schematic);
a mismatch row on the cascodes (a VGS mismatch of a few mV moves a pair's VCE by as much, against 82 mV of margin);
dummy segments beside the meanders (XRMP and XRMN are mirror images, their outer segments both at an edge); the
picture tool now also hides layer 52 (the rhigh PCell's HeatRes name texts), beside layers 63 and 51.

## Level shifter and range block drawn (elmva_ls, elmva_range)

Both blocks are drawn from the kit's MOS PCells by their own KLayout scripts (layout/elmva_ls.py,
layout/elmva_range.py; `make layout`), each with its configuration of kind analog (signoff/elmva_ls.toml,
signoff/elmva_range.toml) and a bench of the block alone, extracted, between its neighbours (bench/ls.sp,
bench/range.sp). Neither is wired into signoff/elmva.toml yet: the whole amplifier still simulates their schematics.

| block | drawn | area | matching |
|---|---|---|---|
| elmva_ls | 20.6 x 17.6 um | 362.56 um2 | latch and output inverters: the right half the mirror image of the left about the cell's axis (XN2, XP2, XOBN, XOBP mirrored PCells, X1/X2 tracks crossing once each); the 1.2 V inverter apart in its own NWell on VDDD |
| elmva_range | 79.5 x 25.6 um | 2035.7 um2 | XMS1 and XMS2 as 10 + 10 two-finger units (w = 8 um, l = 2 um) in two rows, ABBA along a row and its mirror in the other, one unit of each in every column: both centroids at the array's centre (the script prints 0.000 um for each); one dummy unit (every terminal on VEE, dropped by LVS) at each end of each row; the + and - switch of each range side by side under one gate bar |

Figures (extracted, `signoff run signoff/elmva_ls.toml -j 2` and `signoff run signoff/elmva_range.toml -j 2` on the
circuits and layouts of commit fb80455; each bench run at tt, slow_cold and fast_hot, no mismatch):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ls delay A to Y or YB, worst of the corner's supplies, 1.08 / 3.6 V and 1.32 / 3.0 V (ns) | 2.47 | 2.73 | 2.53 |
| ls outputs from the rails 40 ns after an edge (mV) | 0 / <0.001 | 0 / <0.001 | 0 / <0.001 |
| range IX high / low range (mA) | 0.5047 / 0.5043 | 0.4971 / 0.4966 | 0.5102 / 0.5099 |
| range switch drop at IX, high / low range (mV) | 27.8 / 27.3 | 20.6 / 20.3 | 34.7 / 33.8 |
| range sink drain, lowest (V) | 1.105 | 0.737 | 1.469 |

The range bench's emitters sit at 1.163 / 1.132 V (high / low range) at tt, as the block's comment has them; at
slow_cold 0.78 / 0.76 V against the comment's 0.87 / 0.84 V, since the bench holds VICM at VCC - 1.40 V where the
bias cell's VICM moves up to 0.1 V over temperature. The switch drops are those of the comment (28 / 19 / 40 mV in
the whole amplifier on the schematic; 28 / 21 / 35 mV here, the block extracted).

Failures met while drawing:

**LVS refused both schematics: "ideal elements, which can't be drawn: XCw1, XCw2, XCw3"** (signoff run --only
drc,lvs on elmva_ls). Cause: the estimated wire loads (cparasitic) of a schematic have no device in a layout. Fix:
the estimates are gone from spice/elmva_ls.sp (2, 2, 1 fF) and spice/elmva_range.sp (4, 4 fF); a comment says the
extraction gives them. Until the layouts are wired into signoff/elmva.toml, the whole amplifier's benches see these
two blocks without those few fF.

**DRC NW.e1 on the level shifter: 3 places at the VCC NWell tie** (NWell enclosure of an N+ tie inside thick oxide,
0.62 um). Cause: the NWell reached 0.4 um beyond the tie strip. Fix: 0.8 um all round.

**DRC on the range block's substrate ties: Cnt.c 91, Cnt.b 18, CntB.a1 2.** Cause: the contact grid started 0.13 um
inside a tie's Metal1, 0.03 um inside its active (Cnt.c asks 0.07 um), and where a side tie crossed a horizontal one
both drew contacts on the same spot (overlaps read as short contact bars). Fix: contacts 0.07 um inside the active,
and the side ties' contacts only between the horizontal ties.

**The ls bench's rows were refused: "the deck of bench ls never uses {vdd}".** Cause: the first deck set its two
supply settings itself. Fix: each run takes the corner's own supplies first, then the two settings the block's
comment names (VDDD 1.08 V with VCC 3.6 V, where the latch's pull-down is weakest against the pmos, and 1.32 V with
3.0 V), and prints the worst.

**The rule script's rows give no value in kind analog** ("the command of bench rules never read $SIGNOFF_NETLIST,
so its figures are not this circuit's"), also with `cell` given. The rule script reads the GDS alone, as it does for
the core in signoff/elmva.toml (kind models), where signoff judges it. The four rows stay in both configurations
and on the pending list with a 'tool:' reason; `make rules` (now over the core and both blocks) stands in: 0 LU.b
and 0 wide-space violations on each. So both configurations end in SIGNOFF OPEN, with DRC, LVS, extraction and the
bench rows passed.

Not done here: a mismatch row on the two sinks (ngspice's mismatch draws no gradient, which is what the common
centroid is for, and the bench reads the tails' sum exactly but their difference only through RE); the level
shifter between its own neighbours in the amplifier (the bench loads each output with six range-switch gates,
0.49 pF charged 0 to 3.3 V at tt in a scratch run, for the 0.5 pF of its comment).

## Trim DAC drawn (elmva_dac)

**How it is drawn.** One KLayout script places the kit's sg13_hv_nmos and sg13_hv_pmos PCells a unit at a time in
rows, each row on its own tie strip (p+ on VEE, n+ on VCC in one NWell over the pmos rows), so every N+ area lies
within a few um of a tie. Each source/drain strip drops a Via1 onto its net's Metal2 track across the row; each gate
rises through a poly neck to a contact and a Metal1 stub to its gate track; the tracks end on Metal3 trunks in the
two side channels, where the ports are labelled. A terminal on the row's bulk net (the cells' sources, the pmos
sources) runs down its strip to the tie. The sixteen nmos units of the unit diode and cells 1, 2, 4, 8 form one 4 x 4
common-centroid block (cell 8 on the chequerboard, cells 4 and 2 in point-symmetric pairs: centroids on the centre;
cell 1 and the diode in the two centre places left, half a pitch off) in a ring of 20 dummy units; the 21 pmos units
(17 diode, two into ND, two into the cascode stack, both pairs about the centre unit) form a 3 x 7 block in a ring of
24 dummies. A dummy has every terminal on its bulk net, which LVS drops. The sign switches XSP and XSN are mirror
images about the bus cascode, their drains outward, and IOP/ION (and S/SB) take the same trunk place on either side.
Area 111.8 x 107.8 um (12,054 um2, the run below).

**DRC, first run: 52 violations in three rules** (`signoff run signoff/elmva_dac.toml --only drc` on the first
draw). NW.e1 (11): the NWell 0.4 um round the n+ ties, against 0.62 um inside thick oxide; now 0.8 um. M3.d (15): a
net on one track only got a trunk 0.4 um long (0.12 um2 against 0.144); Pin.f_M3 (26): a port's 1 um pin stood out of
such a trunk. Each trunk now runs 0.6 um past its last via. Zero errors since.

**LVS: the schematic held ideal elements.** The first whole run failed lvs on the six cparasitic wire estimates
(XCw1-XCw6), which no layout can match. Fix: they are out of the schematic, since the block's extraction gives its
wire loads. The whole amplifier, with the DAC still simulated from its schematic until its layout key is in: ac at
tt without them, bandwidth 631.8 MHz against 627.3 MHz with them, the gains and control ranges within 0.0001 dB
(`signoff sim signoff/elmva.toml ac --corner tt --samples 0`, on 66bbd2e and with the schematic of 9a5129e); the DC
figures don't see them.

**IOP and ION were loaded unequally.** In the first draw IOP's trunk was the fourteenth in the left channel and ION's
the first in the right: 5.8 against 4.5 fF extracted on the two outputs. The two now take the first place on either
side: 4.47 and 4.51 fF (`signoff extract signoff/elmva_dac.toml`, c69d408).

**The rule script can't be a bench of this configuration.** In kind analog a command bench must read
$SIGNOFF_NETLIST; the rule script reads the GDS alone, so its two rows (LU.b, wide-metal space) give no value there
and stand open in the pending list with a 'tool:' reason. `make rules` runs it on the DAC's GDS meanwhile: 51 N+
areas, 9 ties, lu_b_violations = 0, wide_space_violations = 0. Their place is beside the core's rows in the kind
models configuration.

**The block bench** (bench/dac_block.sp, extracted DAC): VBN from a diode-connected unit as the bias cell's reference
diode, fed 55 mV PTAT over a copy of R_W (25.0 uA at 27 C, following the rsil corner); the switches from the five
level shifters; IOP/ION into RL (743 ohm rsil) from a rail 0.12 V below VCC, with the quad's 1 mA standing current on
each. Code -15 to +15 in DC; figures the 30 steps' largest and smallest, the 7-to-8 carry, the span and the current at
+15. Nominal (`signoff sim signoff/elmva_dac.toml dacb --corner C --samples 0`), tt / slow_cold / fast_hot: step
2.171 to 2.188 / 1.666 to 1.678 / 2.610 to 2.633 mV, the smallest at the 7-to-8 carry at each; span 65.4 / 50.2 /
78.7 mV; 44.1 / 37.4 / 52.1 uA at +15. The schematic gives the same at tt to the printed digits. The operating point
in the block's comments holds on the extracted block at code 15, tt: PD 2.18, PX 1.07, ND 0.94, VCAS 2.14, NM 0.95 V;
PX 0.742 V at slow_cold and 1.387 V at fast_hot (0.75-1.38 V in the series diode's comment, from the whole
amplifier, whose VBN comes from the bias cell itself); 75 uA in all at every code.
These figures leave out the bias cell's npn13G2 spread, which the amplifier's dacmm rows carry.

Over 30 mismatch samples of the DAC, its bias unit and level shifters (rows dac_block_monotonic, at least 1.15 mV,
and dac_block_step_max, at most 3 mV), tt / slow_cold / fast_hot: smallest step 2.059 / 1.567 / 2.493 mV, largest
2.314 / 1.793 / 2.760 mV. Closing run: `signoff run signoff/elmva_dac.toml -j 2` on f91ecdb, about 2 minutes: drc (zero
errors), lvs (52 devices and 15 ports match), pex, the two step rows (90 values each) and the fault pass (the planted slip, cell 1's drain on cell
2's track, fails lvs: 19 nmos in the layout against 20); the two rule rows stand open (above), so the verdict is
SIGNOFF OPEN, not PASS.

## Drawn blocks in the amplifier

The branches of the power-down mode, the input cascodes and the level shifter, range block and trim DAC were merged
into one tree (ce995b9); signoff/elmva.toml then got the layout keys of elmva_cas, elmva_range, elmva_dac and
elmva_ls beside the core's, and their configurations went into `make test`.

**Seen: no operating point at fast_hot after the merge.** `signoff sim signoff/elmva.toml ac --corner fast_hot` on
ce995b9, with the four blocks still from their schematics and options `reltol=1e-4 noopiter`: dynamic gmin, true
gmin and source stepping and the transient op all failed ('temperature limiting function received NaN', the
npn13G2 self-heating NaN of finding R11), in a run that would have taken tens of minutes. The same with the four
layout keys, and with `pivrel=1e-6`. The merge changed no DC path: the drawn blocks' estimated wire loads (kit
cparasitic, capacitors) left their schematics, which changes only the matrix's size and ordering, and so the Newton
path. Scratch decks (the run folder's deck with its control section replaced by `op`, ngspice alone): `.nodeset` on
the bias cell's B, C2, G, PG, E2 and on VBN, failed; `gminsteps=0` (source stepping at once), failed; no `noopiter`,
failed; `optran 0 0 0 10n 20u 10u` and `optran 0 0 0 100n 100u 50u` (a transient operating point with the supplies
ramped), failed with 'timestep too small'; the KLU solver (`.option klu`), found in 3.2 s: VBN 1.0988 V, the bias
cell's B 0.6163 V, IY1 1.975 V, OUTP 1.840 V.

**Fix: the KLU solver in the amplifier's configuration.** With the four drawn blocks extracted,
`signoff sim signoff/elmva.toml ac --corner tt,slow_cold,fast_hot -j 3` with KLU gave every figure at the three
corners in 43.6 s (tt: g_hi_1v2 20.141 dB, f3db 637.17 MHz, the same to the printed digits as the sparse solver's;
fast_hot: 20.178 dB, 647.71 MHz, control range 33.92 dB). Earlier notes found KLU losing the cascode bench's
operating point at slow_cold on the branch; on the merged tree its bench (below) finds every corner's.

**The extractions' cost.** Magic lists every MOS finger as a device: the input cascodes 96 fingers for the
schematic's two devices, the range block 80 devices for 6, the DAC 96 for 52. `ac --corner tt` with the sparse
solver: 24 s from the schematics; with the four blocks extracted 59 s (37 s with pivrel 1e-6); one block extracted
at a time: cas 33 s, range 26 s, dac 25 s, ls 24 s.

**The cascode bench.** Its configuration's run on the merged tree (`signoff run signoff/elmva_cas.toml -j 2`) lost
fast_hot's operating point with the sparse solver and the deck's `pivrel=1e-6` (the same NaN). With KLU and the
deck's pivrel, tt lost its own; with KLU alone every corner runs: pair VCE at 2 Vpp 0.386 / 0.382 / 0.399 V at tt /
slow_cold / fast_hot (`signoff sim signoff/elmva_cas.toml cas`, 43 s at tt).

**KLU over the whole configuration, then back.** `signoff run signoff/elmva.toml -j 3` with KLU and the four blocks
extracted (on b4df564, 77 min on a machine shared with three drawing runs): 56 of 67 spec items passed. KLU can't run
.noise ('Noise simulation is not (yet) supported with option KLU', every corner); the dac transient stopped at the
first code edge at every corner ('timestep too small', node xdut.vbn, 6.001 us); stability lost tt's and one other
operating point; the model and ctllaw benches' control-block fit failed (worst residual 0.786 dB against 0.1 dB, a
singular matrix at the control block's s1 in their block deck); ctlmm lost 10 of 60 samples. The sparse solver went
back into the configuration; the cascode configuration keeps KLU (its bench found every corner with it, above).

**Every block drawn, sparse solver** (merge-all at 474eb03 with options `reltol=1e-4 noopiter`, `signoff sim
signoff/elmva.toml ac noise stability idd ctllaw dac --corner tt,slow_cold,fast_hot -j 8`): ac, noise, idd and dac
give every figure at the three corners, no "Schematic of" line (tt: gain 20.153 dB, bandwidth 575.6 MHz, the
buffer's extracted wiring taking about 60 MHz; fast_hot: 20.193 dB, control range 33.86 dB; noise 2.97 / 2.50 /
3.27 nV/rtHz; icc 8.45 / 7.24 / 9.48 mA; DAC steps 2.04-2.26 / 1.57-1.70 / 2.46-2.75 mV). Lost: stability at tt
(dynamic and true gmin and source stepping fail at VCTL 0.1 V, 'temperature limiting function received NaN');
ctllaw at slow_cold, whose whole-gain-cell DC sweep of VCTL had not finished after 30 minutes; ctlmm at tt in
samples 1 to 3 (each over 13 minutes before it was stopped). The model bench at tt gives its figures (gain_err 0.062
dB) but took about 20 minutes on the loaded machine (2.2 CPU-minutes before).

**Stability at tt, tried** (each `signoff sim` of a scratch copy of the configuration, tt and fast_hot): KLU found tt
(56.43 deg) and slow_cold (58.19 deg) but lost fast_hot; the sparse solver with rshunt 1e12, without noopiter, or
with gmin 1e-13 found fast_hot's eight operating points and lost tt's after 2 to 4 of them; KLU with rshunt 1e12
lost both; the VCTL points in the other order (0.3 V first) lost the first. Per ngspice's limiter, the first NaN of
a process is set to zero and later ones are not, so each further operating point of a deck (this one solves eight
after resets) is more exposed; no option tried finds all three corners.

**The control-law rows over mismatch move to the power-up bench.** ctlmm (ac from an operating point) lost tt
samples 1 to 3 with every block drawn; with the control block or the buffer from its schematic both samples ran,
with the bias cell from its schematic, or all three, they did not (scratch copies, `--samples 2`): no block is the
cause. The rows gain_sign_0v2_hi/lo_mismatch, control_range_hi/lo_mismatch and gain_droop_1v1_mismatch now read
ctlmmpu (power-up transient, Fourier gains) at every corner, as fast_hot already did; the ctlmm bench is gone.
`ctlmmpu --corner tt,slow_cold --samples 2`: tt both samples; slow_cold sample 2 stopped at 7.55 us, the range
switch ('timestep too small' in the buffer's replica diode xqr1).

**Stability as a command bench.** python/elmva/stb_bench.py runs bench/stability.sp with KLU and, if KLU stops,
once more with the configuration's sparse solver, then the same post. `signoff sim signoff/elmva.toml stability`
(every block drawn, 0575561's parent): tt 56.425 deg (KLU), slow_cold 58.189 deg (KLU; the sparse solver gave the
same 58.189), fast_hot 53.468 deg (sparse, on the second start after KLU stopped in 77 s).

**The model bench's VCTL sweeps run down.** ctllaw at slow_cold had not finished its gain-cell sweep after 30
minutes: the sweep began at VCTL 0 V, whose first point is a fresh operating point with the gain at its floor.
The sweeps now start at 1.2 V, the point the input sweep before them has just solved, and walk down; the rows are
put back in VCTL order and checked against the span (python/elmva/model_bench.py, with a test).

**The extractions' fingers.** With every block drawn the amplifier held 2033 devices and 3538 wiring capacitances
against 977 devices before: Magic lists each MOS finger as a device (the buffer's 60:1 source as 180, the control
block's 620 MOS fingers for 52 schematic devices). An offset-bench sample took about 200 s against 50 s (CI run on
4b8a406, stopped), which would have put CI near an hour and 400 CPU-minutes; KLU on the same apply deck gave the
same levels to the printed digit in 133 s, so the solver was not the cost. `make extract` now writes each drawn
block's Magic netlist (`signoff extract`) and merges the fingers that share gate, bulk, model, length and finger
width and join the same two nets into one device, widths, finger counts, areas and perimeters summed side by side
(python/elmva/merge_fingers.py, with tests); the wiring capacitances are kept as they are. The amplifier's
configuration simulates these netlists (`extracted` beside each `layout` key), which signoff matches against the
schematics: 1238 MOS fingers become 131 devices. `signoff sim signoff/elmva.toml ac --corner tt`: gain 20.153 dB
and control range 36.35 dB as before, bandwidth 573.65 MHz against 575.57 MHz with the fingers apart. The blocks'
own configurations keep Magic's netlist as it is.

**The trimmed offset against VCTL (record, outside CI).** `signoff sim tools/datasheet.toml offvctl --corner tt
--samples 2 -j 2` on 40b867d (four blocks drawn), about 90 s a sample: sample 1 -0.80 mV at 1.2 V high range, -0.59 mV
at 0.2 V, 1.03 mV at 1.2 V low range; sample 2 from -0.007 mV to 1.95 mV (high range) and 3.85 mV (low range). Levels
0.6 us long still moved by up to 0.39 mV after the 0.6 V step and the range switch, so the levels are now 1.2 us long.
The 30-sample record has not been run on the drawn circuit (pending).

**A planted layout slip in a second block.** tests/faults/elmva_range_layout_slip.patch puts the low range's +
switch's source on sink 2's drain tracks; `signoff run signoff/elmva_range.toml -j 2` passes its fault item (lvs
fails on the copy) and ends in SIGNOFF PASS.

## Control block drawn (elmva_ctl)

**How it is drawn** (layout/elmva_ctl.py, `make layout`; configuration signoff/elmva_ctl.toml, kind analog). One
KLayout script places the kit's PCells a unit at a time in rows, bottom to top: one nmos row (bias sinks, OTA pair,
collector and mirror-input cascodes), four rows of output-mirror units, the output cascodes, two rows of pmos
turnarounds, two pmos bias rows, the followers, Re's row (rhigh and rppd units side by side), and the attenuator's row
with the npn13G2 array beside it (the array's Metal3 tracks pass over the resistors). Each MOS row stands on its
own tie (p+ on VEE; n+ on VCC in one NWell for a pmos row); each source/drain strip drops a Via1 onto its net's Metal2
track across the row, each unit's fingers meet in a poly bar whose contact rises to its gate's track; a net met in
more than one row, or a port, has a Metal4 trunk in a side channel (ports labelled there). The resistors drop their
ends onto tracks under (and for one-segment units over) their row; the npn array is the core's unit and track scheme
(Metal3 tracks a row). Matching, as the script reports it:

| group | drawn as | centroid |
|---|---|---|
| control pair Q1 / Q2 | 16 + 16 npn13G2 units, ABBA along a row and its mirror in the next (4 x 8), in a ring of 28 dummy units (6 x 10 places) | both on the array's centre |
| Re, rhigh and rppd | four 11u x 4u rhigh units a side, ABBA twice, a dummy at each end; beside them in the same row the four 4u x 3.5u rppd units a side the same way | both sides on the row's centre |
| output mirrors | ND1, NO1, ND2, NO2 as 2 + 41 + 2 + 41 units of 20u/4u (two 10 um fingers), NO1 and NO2 alternating unit by unit in four rows of 22, ND1 and ND2 in point-symmetric pairs at the centre, the two places left over side by side at one end, 10 dummy units | ND1, ND2 on the centre; NO1, NO2 0.26 / 0.23 units right, 0.04 rows up (first draw: the left-over places at two rows' ends, 0.04 rows up / down) |
| attenuator and reference base | ten 115 um rppd units as meanders of four 28.75 um segments, in one row with a dummy at each end: DA at places 5, 7, DB at 3, 6, 9 of 1..10 | DA and DB both 0.5 places right of the row's centre (alpha's ratio); RA too; RB 1.17 left (both its ends are on R, so only its sum counts) |
| OTA pair MO1 / MO2 | four 10u/4u units each, ABBAABBA, a dummy at each end | on the group's centre |
| collector cascodes, mirror-input cascodes | two 40 um units a side each, ABBA, dummies at the ends | on the centre |
| turnarounds PD1/PO1, PD2/PO2 | four 40u/4u units each in two rows, ABBA and swapped between the rows | |
| followers PFA, PFR, PFB (and PFK, PAW) | side by side in one row, each in its own NWell on its source with its own n+ tie | |

Area 308.1 x 248.6 um (76,607 um2, LVS figure; the first draw, a row a group, was 303.1 x 303.7 um, 92,051 um2);
5.30 pF of wiring (pex), most of it on the mirror gates g1/g2 (0.81 / 0.79 pF), the cascode gate vcb (0.71 pF) and
the turnaround drains (0.33 / 0.37 pF), all low-impedance nodes. The clamp's compensation cap (cmim) sits beyond the left
channel beside VCC's trunk. The rule script on its GDS: lu_b_violations 0, wide_space_violations 0 (`signoff sim
signoff/elmva.toml rules_ctl --corner tt`, and `python3 -m elmva.rules` on the GDS of 065e8f3).

**Schematic changes for LVS.** The 29 estimated wire loads (cparasitic) are out of spice/elmva_ctl.sp (LVS refuses
ideal elements; the extraction gives them). The pair's 28 dummy units are in it, as diodes on their own net DM fed by
a small pmos from the PMOS bias line (XPDM, 1u/2u: 0.71 uA at tt, 0.62 / 0.82 uA at slow_cold / fast_hot, 25 nA a
dummy, from a scratch copy of the bench with an ammeter in its feed): a dummy with every terminal on VEE is the
model's singular point at fast, hot corners (design notes, "Dummy units and the operating point"), and in power-down
pb rises to VCC and the feed stops. The MOS and resistor dummies have every terminal on VEE (LVS drops them).

**Failures met while drawing.** LVS, first run: Nc and Nr merged into VEE. Cause: each npn row's ring went to VEE's
trunk at the ring's bottom wall, whose via stack put a Metal3 pad at the height of the base tracks, which cross the
VEE trunk on their way out. Fix: the ring's tap at 1.0 um above the unit's centre, between the emitter and collector
tracks. DRC, first run: V2.c1 in 13 places: a wide (0.8 um) track's three-via stack at its trunk stood beyond the
track's end. Fix: wide tracks run 0.8 um past their trunk. The rule script then found 4 N+ areas beyond 20 um of a
tie (LU.b): the output cascodes' 20 um fingers, 21.4 um above their row's tie. Fix: a second tie over every row with
fingers longer than 15 um. Zero DRC errors and an LVS match since.

**Wire loads on the clamp loop.** In the first draw the clamp's inputs A and B shared 68 fF (their tracks and trunks
side by side) and the OTA's mirror node o1 carried 207 fF; in the compacted draw the OTA's output oo shared 57 fF with
pag and 47 fF with o1 (their tracks side by side in the pmos row of the mirror and pull-up). Tracks are now ordered so
that A, oo and o1 each lie beside quiet, diode-held nets (pk, vcas, pag, rk), the trunks of oo and o1 run between the
rails with more room, and the tracks of A, B, oo and o1 have 0.8 um to their neighbours instead of 0.3 um. With the
ordering alone (48aa1bb) A, B, oo, o1 carried 215, 166, 166, 177 fF, and the slew bench's dip of the gain during a
falling VCTL ramp deepened (below); with the room too (065e8f3): A-B 0.6 fF, oo-o1 5.9 fF; totals A 137, B 107, oo 105,
o1 98, ncz 42 fF. The stability bench's open-loop copy (bench/ctl_stb.inc), never drawn, now carries each net's
extracted total to VEE in place of the 3 to 10 fF estimates: phase margin 56.4 / 58.2 / 53.5 degrees at tt /
slow_cold / fast_hot, unity gain at 26.9 / 28.5 / 26.0 MHz, against 57.5 / 58.6 / 54.2 degrees and 37.7 / 41.9 /
34.8 MHz with the estimates (`signoff sim signoff/elmva.toml stability --corner tt,slow_cold,fast_hot`).

**The block bench** (bench/ctl.sp). The extracted block between stand-ins of its neighbours: VBN from a diode unit on
IU0 (55 mV PTAT across a copy of R_W, 25.0 uA at 27 C, as the DAC's block bench), VCREF and VCLMP at the bias cell's
0.1856 / 0.2006 V behind 1.8 kohm, VCTL through 100 ohm, ENH/ENL from a level shifter; IY1 and IY2 through ammeters
into the quad's emitter side as in the core (RQ3-RQ6 and 25 npn13G2 units a device, bases on D1/D2 of 25 units each
through Rd, collectors through RL from the load rail). Operating points at VCTL 0, 0.2, 0.7 and 1.2 V; each level
reports only if its own operating point was found (else -1, which fails its rows). Figures (`signoff run
signoff/elmva_ctl.toml -j 2` on ea7ee4b and again on 065e8f3, the same to the printed digits, extracted; the
schematic within 0.0001 in y and 0.02 dB):

| figure (bench ctl) | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|
| y at VCTL 0 V (clamped) | 0.0231 | 0.0216 | 0.0244 | ctl_y_clamped, at least 0.018 |
| y at VCTL 0.2 V | 0.0263 | 0.0241 | 0.0337 | ctl_y_floor, at least 0.018 |
| y at VCTL 0.7 V | 0.827 | 0.787 | 0.867 | |
| y at VCTL 1.2 V | 1.000 | 1.000 | 1.000 | ctl_y_full, at least 0.98 |
| IY1 + IY2 at 0.2 / 0.7 / 1.2 V (mA) | 1.862 / 1.890 / 1.976 | 1.589 / 1.613 / 1.686 | 2.197 / 2.232 / 2.332 | |
| (IY1 - IY2) / IU0 at 1.2 V | 79.15 | 78.63 | 79.55 | ctl_tail_difference_full, 75.1 to 84.3 |
| 20 log10 of (IY1 - IY2) at 1.2 V over 0.2 V (dB) | 32.11 | 32.87 | 29.97 | ctl_control_range, at least 27 |
| A at 0.7 V (V); oo below VCC (V) | 1.825; 0.107 | 1.863; 0.088 | 1.795; 0.128 | |

The control-range row's limit: the gain is RL (IY1 - IY2) / A, but the quad adds to the tails' ratio at small y: the
whole amplifier's ac bench gives 36.36 dB at tt (`signoff sim signoff/elmva.toml ac --corner tt`, this branch) against
32.11 dB here, and the datasheet's 33.92 dB at fast_hot against 29.97 dB here. So the block needs 26 dB for the
amplifier's 30 dB; the row asks 27. With a fixed IU0 of 25 uA at every corner the fast_hot figure was 29.33 dB (It
too small for 85 C, so a larger y(0.2 V)); the PTAT IU0 is the bias cell's.

**The whole amplifier with the block drawn** (a scratch copy of signoff/elmva.toml under build/, not committed, with
elmva_ctl's layout key beside the core's; the lead's configuration still simulates the schematic). At tt, -j 1, on the
layout of 065e8f3, against the same benches on the schematic (`signoff sim signoff/elmva.toml BENCH --corner tt`):

| figure | schematic | drawn (extracted) |
|---|---|---|
| ac: gain_max_hi / gain_max_lo (dB) | 20.140 / 0.039 | 20.140 / 0.039 |
| ac: ctrl_range_hi (dB); bw_hi (MHz) | 36.36; 631.7 | 36.36; 631.7 |
| func: gain_hi_db / gain_err_db; code_err_steps | 20.119 / 0.119; 0.0144 | 20.118 / 0.118; 0.0144 |
| pden: disable / enable time (us); standby current (uA) | 0.386 / 0.385; 1.839 | 0.396 / 0.390; 1.849 |
| seconds: ac, func, pden | 32, 67, 107 | 52, 164, 228 |

Every operating point was found at tt and no run stalled; the extraction (28 dummy diodes, 5.3 pF of wiring, the
mirrors' units apart) costs about twice the time.

**The slew bench with the block drawn** (vctl_slew_sign; same scratch copy, `slew --corner tt,slow_cold`, 317 s): the
sign holds in every cycle (sign_min 1). The gain's lowest point during the falling VCTL ramps, relative to its floor
(gain_min_rel_floor), is where the wire loads show: schematic 0.705 / 0.399 at tt / slow_cold; first draw 0.690 /
0.385; compacted with the tracks only reordered (48aa1bb) 0.499 / 0.145; with the room beside A, B, oo and o1
(065e8f3) 0.649 / 0.332. The clamp's node A and the OTA's output oo are what the ramp slews: each femtofarad there
delays the clamp's catch.

**Seen while checking, not from this block: no operating point at fast_hot.** `signoff sim signoff/elmva.toml ac
--corner fast_hot` and `... slew --corner fast_hot` find no operating point ('temperature limiting function received
NaN', gmin and source stepping failed; ac's transient start was still running at 256 s, slew's stopped with 'timestep
too small'). The same two runs with the control block's netlist of ce995b9 (main before this branch, in a scratch
copy) fail the same way, so it is not the drawn block's dummies or their feed; with the layout key in, slew at
fast_hot fails the same way too.

**Closing run.** `make layout`, then `signoff run signoff/elmva_ctl.toml -j 2` on bd786e2 (layout of 065e8f3), 25 s:
drc zero errors, lvs matched, pex 5.30 pF, the five block rows met at tt, slow_cold and fast_hot: SIGNOFF PASS. The
rule rows ctl_lu_b_violations and ctl_wide_space_violations are 0 (`signoff sim signoff/elmva.toml rules_ctl --corner
tt`). Not done here: elmva_ctl's layout key in signoff/elmva.toml (the whole amplifier still simulates its schematic,
now without wire loads); the mismatch rows (ctlmm, ctlmmpu) with the block drawn; a mismatch row of the block alone.

## Bias cell drawn (elmva_bias)

**How it is drawn** (layout/elmva_bias.py, `make layout`; configuration signoff/elmva_bias.toml, kind analog).
Bottom to top: three bands of resistor meanders, the npn13G2 array, two nmos rows, two pmos rows in one NWell.
Every net but S has one Metal4 trunk in a side channel: the array's rows reach it on Metal3 tracks, the MOS rows on
Metal2 tracks, the resistors' ends on Metal3 straps under their band. Ports are labelled on their trunks, the inner
nets (B, C2, E2, G, PG, A, EV, VICM, DM, KT, KB, S) named by text, so the benches' probes (xbias.e2, xbias.b,
xbias.c2, xbias.ev, xbias.a, xbias.vicm) keep their names in the extraction. The array: Q1's 8 units the centre
2 x 4 block of a 6 x 12 grid, Q2's 64 round them (both centroids at the array's centre: the script prints 0.000 um
for each), a ring of 40 dummy units, each a diode on DM as the core's, and QV's four units and QA in a short row
above; the unit rings abut into one Metal1 grid on VEE, so every N+ area lies within 3 um of a tie. R_W stands
centred under the array between R_B's two parts, R_T in the band under them: all rsil strips of w = 1 um, 29.5 to
31.2 um long, in one orientation. The lowest band holds R_P, the input resistors (rppd, side by side), the keeper's
rhigh meanders and the dummies' bleed. The sixteen VICM sinks share a row with the VBN diode XMB at its centre; the
start-up devices (XMSN, XMS) and the power-down switches (XMOV, XMOS, XMOG, XMKN) share the next row with the
cascodes XMN1/XMN2, beside the array. The eight pmos mirror units are one row: XM1 and XM2 (the delta-VBE loop's
pair) side by side at its centre, MA's four units two on each side, XM3 and XMP1 beside the pair, a dummy at each
end (every terminal on VCC, dropped by LVS); XMPU, XMOP and XMKP in the row above. Area 110.8 x 236.1 um
(26,165 um2, LVS figure). The rule script on its GDS: 142 N+ areas, 3 ties, lu_b_violations 0,
wide_space_violations 0 (`signoff sim signoff/elmva.toml rules_bias --corner tt`).

**DRC and LVS** were clean from the first run: the array's unit and ring geometry is the core's, the MOS rows the
trim DAC's, and the contact and NWell rules those two met (design notes above) were kept. LVS matches 251 devices
and 10 ports (the meanders' strips merged in series).

**The schematic, changed for the drawing, with its figures kept.** The twelve estimated wire loads (cparasitic)
are gone: LVS takes them for ideal elements; the extraction gives the wiring, 1207 fF in all. The dummy ring is in
the schematic: 40 units XQD, diodes on DM, with a 0.54 Mohm rhigh bleed XRDM from VD (5.0 uA, DM 0.61 V at tt:
scratch run of the bias bench deck with the schematic), as the core's dummies, since units with every terminal on
VEE lost operating points there. The whole amplifier gains 40 npn13G2 instances; the vce bench is regenerated by
`make gen` and lists xbias.xqd.

**The meanders' contact heads took 3 to 4 % off IU.** First extraction: IU 21.40 / 29.91 uA at slow_cold /
fast_hot (bias bench), the same deck with the schematic 22.08 / 31.14 uA (scratch runs of the run folder's deck).
Cause: the kit's rsil model adds a contact head (4.5 ohm um / w) at each end of a device, and each of the PCell's
serial segments is a device with its two heads: R_W in ten strips carried 18 heads more than one 319.7 um strip
(+81 ohm, +3.6 %), R_T in forty +3.9 %, R_B +3.8 to 5.2 %, R_P +2.8 %, the rppd input resistors +1.4 %, the rhigh
ones about 0.3 %. Fix: the schematic writes each resistor as the strips drawn, in series, each strip shortened so
that their sum keeps the one-strip resistance at the model's nominal sheet (R_W 10 x 30.8 um for 319.7 um, R_T
40 x 31.235 um for 1300 um, R_B 2 x 11.1 and 10 x 29.45 um, R_P 10 x 39.885 um, input resistors 2 x 9.365 um,
keeper 8 x 31.905 and 10 x 34.605 um, bleed 4 x 45.67 um); LVS merges the strips, and the schematic simulates what
is drawn. At tt IU is 26.095 uA extracted and on the new schematic, 26.104 uA on main's single strips (scratch);
VCREF 185.6 mV, VCLMP 200.6 mV on both. At the corners the heads do not follow the sheet's corner, so the cell's
figures move by their share: slow_cold 22.166 against 22.075 uA (+0.4 %), fast_hot 30.956 against 31.145 uA
(-0.6 %), VCREF and VCLMP within 0.2 mV.

**The start-up node's wiring slowed the start by 0.1 us.** With S on a trunk like every other net, the start-up
time (EN rising to IU within 5 %) was 0.393 / 0.517 / 0.341 us at tt / slow_cold / fast_hot extracted, against
0.288 us at tt on the schematic; pden's enable time at tt with the cell extracted 0.485 us against 0.38 us. Cause:
S, which the 1 uA pull-up XMPU charges, carried 37.5 fF of wiring (estimate 2 fF): a scratch run of the extracted
deck without S's capacitances gave 0.294 us at tt, one without G's 0.372 us. Fix: S is a short Metal3 line of its
own beside its rows, XMPU placed with its drain under it: 6.2 fF (`signoff extract signoff/elmva_bias.toml`), start-up
0.312 / 0.400 / 0.278 us, pden's enable time 0.39 us at tt.

Extracted wiring against the old estimates, per net (fF): B 112.7 (20), E2 107.9 (12), C2 81.7 (12), PG 58.1 (15),
VBN 68.2 (30), G 34.9 (3), S 6.2 (2), VICM 57.1 (10), A 53.4 (3), VCLMP 23.1 (8), VCREF 14.9 (8); DM 132.7.

**Figures** (`signoff run signoff/elmva_bias.toml -j 2` on f9d28a4, the cell extracted, the other blocks their schematics, no
mismatch; bench bias: the amplifier's blocks wired as in elmva on the fixture's source and loads, one more VBN
sink unit as the meter of IU, power-up with EN high, EN low from 3 to 7 us, running figures 3 to 4 us after EN
rising):

| figure (bench bias) | tt | slow_cold | fast_hot |
|---|---|---|---|
| IU, one VBN sink unit's current: row bias_unit_current, 20 to 33 uA (uA) | 26.095 | 22.166 | 30.956 |
| IU after power-up, before the power-down (uA) | 26.102 | 22.171 | 30.963 |
| IU in power-down (nA) | 4.8e-5 | 4.3e-6 | 0.0065 |
| VCC - VICM: row bias_vicm_headroom, 1.25 to 1.55 V (V) | 1.381 | 1.311 | 1.442 |
| VCREF / VCLMP (mV) | 185.6 / 200.6 | 184.6 / 199.4 | 184.2 / 199.2 |
| EN rising to IU within 5 %: row bias_start_time, at most 0.8 us (us) | 0.312 | 0.400 | 0.278 |

The meter unit reads about 5 % above the current in R_W (24.7 uA at tt, E2 at 55.0 mV, the same scratch run): it
works at VDS 3.2 V where the reference diode has 1.1 V. The cell's comments named 25.0 uA for R_W's current; they
now give the run's 24.7 uA. Closing run: DRC zero errors, LVS 251 devices and 10 ports matched, pex
1207 fF of wiring, the three rows met at the three corners (spec 128 s); SIGNOFF PASS (on f9d28a4, about 2 min; on 6ef7f34, with the
bench's since dropped pivrel option, the same figures). The rule rows rules_bias
(LU.b, wide-metal space) are in signoff/elmva.toml, kind models, beside the other drawn blocks': both 0.

Over 10 mismatch samples at tt (`signoff sim signoff/elmva_bias.toml bias --corner tt --samples 10 -j 2`, on
6ef7f34's cell, outside the configuration's rows): IU 25.21 to 26.92 uA, sigma 0.59 uA (2.3 %, the 2.4 % that
finding R8's repeated units aimed at), VCC - VICM 1.355 to 1.405 V, VCLMP - VCREF 14.8 to 15.2 mV, start-up 0.307
to 0.316 us; every sample gave every figure.

**The whole amplifier with the cell drawn** (a scratch copy of signoff/elmva.toml under build/ with
`[[cell]] name = "elmva_bias" layout = "build/gds/elmva_bias.gds"` beside the core's; not committed): `signoff sim
CONFIG BENCH --corner tt -j 1`, against signoff/elmva.toml (the new schematic), both on the layout and circuits of
f70e6b1:

| bench, figure | schematic | drawn, extracted |
|---|---|---|
| ac: gain_max_hi / gain_max_lo (dB) | 20.139 / 0.039 | 20.139 / 0.039 |
| ac: ctrl_range_hi / ctrl_range_lo (dB) | 36.357 / 36.357 | 36.357 / 36.357 |
| ac: bw_hi (MHz) | 631.7 | 631.7 |
| func: gain_err (dB), code_err (steps) | 0.1176 / 0.0143 | 0.1176 / 0.0150 |
| pden: standby current (uA) | 1.839 | 1.839 |
| pden: enable / disable time (us) | 0.380 / 0.388 | 0.390 / 0.388 |
| startup: t_start (us), from uic at the 10 ns and 100 us ramps | 0.119 | 0.139 |
| seconds: ac, func, pden, startup | 36, 89, 123, 95 | 43, 92, 121, 99 |

No run lost its operating point or stalled; the startup bench's probe xbias.e2 finds its net in the extraction. Not
run with the cell drawn: the other benches and corners, mismatch.

**What the drawn cell costs the whole amplifier's runs.** The schematic now holds what is drawn: 40 dummy units and
98 resistor strips where main had 10 resistors. The func bench at tt took 59.3 s of CPU with main's cell and 72.7 s
with this one (+23 %; `signoff sim ... func --corner tt -j 1`, main's cell through a scratch configuration naming its
file, the machine shared, so a few seconds either way); the dummies alone 68.9 s, the strips alone 66.9 s. With the
cell's layout key in, the extraction brings the same devices and its 1207 fF (func 90 s of CPU in the run above).
Fewer, longer strips (R_T in 40) would cut part of the strips' share at the cost of a taller cell; not tried.

**Mismatch rows of the whole amplifier with the new schematic** (the cell's 40 dummies and 98 strips add mismatch
draws; not compared sample by sample with main's): `signoff sim signoff/elmva.toml ctlmm --corner tt --samples 30
-j 1` (8 min): every sample gave its figures, control range 33.52 to 40.93 dB (high) and 33.52 to 40.97 dB (low),
sign kept at 0.2 V, droop 0.0043 to 0.0048 dB; `... ctlmmpu --corner fast_hot --samples 30 -j 1` (17 min): control
range 31.53 to 37.51 dB (high) and 31.52 to 37.52 dB (low), sign kept, droop 0.0037 to 0.0040 dB; `... offset
--corner fast_hot --samples 30 -j 2` (11 min): largest DAC step 2.571 to 2.810 mV (at most 3), smallest 2.364 to
2.660 mV, trimmed offset 0.057 to 2.084 mV, settling 0.086 mV at most, raw offset sigma 10.96 mV. Every row met.
Not run: these rows at slow_cold, the offset bench at tt.

Not done here: the layout key of elmva_bias in signoff/elmva.toml (the whole amplifier still simulates the
schematic); a mismatch row on the cell (its IU spread over 30 samples is carried by the amplifier's dacmm and ctlmm
rows); R_T, R_B and R_W interleaved strip by strip (they stand side by side, like strips, one orientation); a row
on the start-up time across the supply ramp's speed (the startup bench keeps it on the schematic).

## Load rail and output followers drawn (elmva_buf)

**How it is drawn** (layout/elmva_buf.py, `make layout`; configuration signoff/elmva_buf.toml, kind analog). Bottom to
top: the follower sinks, the VBN units, the resistor band with the npn array standing at its centre, the shunt in
its own NWell on RT, the lift mirror and the 60:1 source in one NWell on VCC. MOS rows as in the DAC: each device one
PCell on a tie strip, source/drain strips onto Metal2 tracks across the row, gates on a poly bar with a Metal1 stub to
a gate track. XMSP and XMSN are four 56 um PCells (14 fingers each) in ABBA. XMPS is six PCells of 1500 um (30
fingers of 50 um) with the mirror diode XMPD (3 fingers of 50 um) at the centre, n+ ties standing between the seven
devices. The npn units as in the core (the kit's npn13G2 PCell, its p+ ring under Metal1 on VEE, rings abutting):
followers XQFP/XQFN in two rows of eight, ABBA and BAAB; collector diodes XQCP/XQCN in two rows of four, the same; the
clamps and the replica diodes two a row above. RL+ and RL- are four rsil segments each, P N N P P N N P, with a bare
poly strip of the same size at either end; the long resistors are the PCells' own meanders. Every net leaves its
section on a horizontal track to a Metal4 trunk in a side channel, the + side's nets left and the - side's right in
the same places, IOP and ION outermost so that no other track crosses them; ports labelled on their trunks. The script
prints every matched group's centroid on its group's centre. Area 221.4 x 183.4 um, 40 607 um2 (LVS figure).

**The schematic for LVS.** The estimated wire loads (eight cparasitic) are gone, since LVS takes them for ideal
elements and the extraction gives them. RL+ and RL- are written as the four segments drawn: 4 x 52.275 um gives
742.61 ohm at typical against 742.62 ohm for one 213 um strip (each segment end adds about 4.5 ohm; scratch ngspice
op of the kit's rsil), so no gain moves.

**Failures met while drawing.** DRC, first run (`signoff run signoff/elmva_buf.toml --only drc`): M2.c1 750 (the MOS
rows' Via1 had no Metal2: each track was drawn only from its last via out to the trunk; fix: Metal2 across each
track's vias); V1.c 6 and V1.c1 6 (a tie's Metal1 ended 0.005 um past the Via1 at its trunk; fix: 0.2 um past);
LU.a 7 (the source's n+ tie only at the foot of its 50 um fingers, P+ diffusion in the NWell up to 50 um from it,
the rule asks 20 um; fix: a vertical n+ tie between the seven devices and at both ends); pSD.b 6, EXTB.b 14, EXTB.c
4, Sal.b 2 (the rhigh and rppd meanders drawn at a segment pitch of twice their width: the PCell's SegmentSpacing is
the pitch, not the space; fix: 2 um as the other blocks). Zero errors since. LVS matched at its first run (39
devices, 22 nets). After the npn array moved into the resistor band, LVS refused "the ports IOP and VEE are shorted":
the array's VEE lead left its ring at the height of IOP's lowest base track, and its via stack at the VEE trunk met
IOP's Metal3 track on its way out; fix: VEE leaves the ring's corner 1 um below the array.

**IOP and ION were loaded unequally.** Extracted wiring (`signoff extract signoff/elmva_buf.toml`): with the npn array
above the band and IOP/ION innermost in their channels IOP 30.6 fF, ION 50.0 fF (every track of the right channel's
nets crossed ION's trunk); with the array right of the band 50.5 / 41.0 fF (IOP's tracks ran over the whole band);
with the array at the centre, IOP/ION outermost, their straps below the band's others with a free strap between,
and the clamps' row's tracks ordered so that IOP lies as near KP1 as ION to KN1: 41.2 / 45.0 fF. The 3.8 fF left is
the right channel's extra width (two wide trunks against one).

**The block bench found no operating point with ideal sinks.** bench/buf.sp, first version: IOP/ION fed by ideal 1 mA
sinks; 'Transient op failed' at tt, on the schematic too (scratch copy of the run deck). Cause: the search pulled
IOP/ION far below VEE and met the npn13G2 model's self-heating NaN. Fix in the bench: each sink fades out below 1 V
(tanh), as the quad's collectors do with their VCE gone.

**Operating points under mismatch: the clamps' middle node.** First closing run (`signoff run
signoff/elmva_buf.toml -j 2`, on 2dc9449): 2 of 30 samples at tt without an operating point (7 and 30: 'trouble with
xqkp2'), the sweep then starting fully steered. KP1 and KN1 had no DC path but the junctions of off diodes (R11 asks
none). Fix in the circuit: XRKP, XRKN, 300 kohm rhigh from KP1/KN1 to VEE (about 8 uA; scratch copies of samples 7
and 30 then ran through), and the bench's sweep starts at rest. The next run (4f40d65) still lost 6 of 30 (9, 14, 17,
18, 23, 26: the transient fallback or nothing, in a collector diode or again at the clamp): the same NaN reached
through mismatch. Fix: `rshunt=1e12` in the configuration's options (1 pA a volt to ground); scratch copies of
samples 9 and 14 with it give 2.682 / 5.567 mV, with gmin=1e-10 instead 2.681 / 5.568 mV. Some samples still converge
only by the transient fallback (signoff notes it; 8 of 30 in the closing run), none fails.

**The block's offset: 4 follower units were too few.** Run d8ea705: row buf_offset_mismatch (at most 6 mV over 30
samples at tt) missed, 9.005 mV at sample 20, sigma 3.07 mV over 31 values. A scratch copy of sample 20 with the
followers' mismatch off (mm_ok=0 on the eight units) gives 0.09 mV: all of it is the followers' VBE (8.8 mV between
the halves at 0.37 mA a unit). Fix: 8 units a side (0.19 mA a unit), ABBA in two rows of eight: sigma 1.46 mV, worst
3.27 mV (sample 17; cee7971).

**The vce bench stalled again with 8 units.** `signoff sim signoff/elmva.toml vce --corner tt` on cee7971: no figure,
'timestep too small' at 56.7 us of the 100 us supply ramp in xbuf.xqcn_4, the stall the collector bleed was there
for. Two scratch copies: bleeds of 100 kohm in place of 200 kohm, or 8 collector diode units a side: each runs through
(vce_max_v 1.47364 V, xcore.xq3 in absmax_hi, as before). Fix: 100 kohm (about 24 uA a side at tt; 7b3f10f).

**The collector bleeds in the running amplifier** (the candidate of 'Probe (not a design change)'). `signoff sim
signoff/elmva.toml ac func vce pden --corner tt -j 2`, the buffer from its schematic, before on ce995b9 and after on
d78afb8 (200 kohm, 4 follower units, wire estimates still in), then the buffer as it now stands on 7b3f10f (100 kohm
bleeds, the clamps' 300 kohm bleeds, 8 follower units, no wire estimates, RL in segments; its vce run from a scratch
copy of that circuit):

| figure (tt) | ce995b9 | d78afb8 | 7b3f10f |
|---|---|---|---|
| ac gain_max_hi_db / gain_max_lo_db | 20.140 / 0.0392 | 20.140 / 0.0392 | 20.155 / 0.0536 |
| ac bw_hi_mhz | 631.71 | 631.66 | 632.64 |
| ac ctrl_range_hi_db | 36.362 | 36.362 | 36.363 |
| func gain_err_db / code_err_steps | 0.1186 / 0.0144 | 0.1186 / 0.0144 | 0.1469 / 0.0144 |
| vce vce_max_v (xcore.xq3, absmax_hi) | 1.47569 | 1.47405 | 1.47364 |
| pden istby_ua | 1.8388 | 1.8401 | 1.8423 |
| pden t_dis_us / t_en_us / gain_en_db | 0.3863 / 0.385 / 20.12 | 0.3864 / 0.385 / 20.12 | 0.3867 / 0.385 / 20.145 |

The 200 kohm bleeds moved nothing beyond the fifth digit; standby rose 1.3 nA, the bleeds drawing nothing in power-down
(RT falls to VEE with the source off). The 0.015 dB more gain and func's 0.147 dB are the followers at half the
current density (closer to unity gain), still 0.85 dB inside the row. vce on 7b3f10f at slow_cold / fast_hot: 1.49486 V
(xcore.xq4, en_toggle) / 1.50037 V (xcore.xq2h, up10n), no stall (`--corner slow_cold,fast_hot -j 1`). Not mended: the
dac bench at slow transistors with fast passives, 27 C (`signoff sim tools/crossings.toml dac --corner
x_rc_bcs_dev_ss`, 7b3f10f) still stalls in xbuf.xqcn_4, now at 9.2 us of the power-up against 1.59 us on 27c3dee.

**Figures** (closing run `signoff run signoff/elmva_buf.toml -j 1` on 7b3f10f, 9 min 50 s on a shared machine, and again
`-j 2` on d04e93e (comments only since), 5 min 13 s, SIGNOFF PASS; buffer
extracted, nominal):

| figure (bench buf) | tt | slow_cold | fast_hot |
|---|---|---|---|
| OUTP = OUTN at rest: rows buf_out_level_low / high, 0.9 to 2.0 V (V) | 1.607 | 1.267 | 1.848 |
| rail's drop below VCC, Vr (V) | 0.122 | 0.271 | 0.092 |
| rail over the replica's emitter (V) | 1.385 | 1.386 | 1.280 |
| follower VCE at rest (V) | 0.737 | 0.570 | 0.880 |
| follower VCE from rest to full steering, largest: row buf_follower_vce, at most 1.6 V (V) | 1.461 | 1.141 | 1.508 |
| the same, smallest (V) | 0.045 | 0.039 | 0.049 |
| IY (mA) / transresistance, both halves (ohm) | 0.999 / 1454.5 | 0.858 / 1313.4 | 1.173 / 1482.6 |
| halves' difference (%) | -0.019 | -0.027 | -0.017 |
| -3 dB point, 0.25 pF of quad on each of IOP/ION (MHz) | 655.9 | 672.7 | 699.9 |

Row buf_offset_mismatch (30 samples at tt, at most 6 mV): worst 3.269 mV (sample 17), sigma 1.48 mV, mean -0.38 mV;
4 samples through the transient fallback. DRC zero errors, LVS matched (41 devices and 22 nets after netgen merges the
parallel units), pex, every row met: SIGNOFF PASS. The rule script (`signoff sim signoff/elmva.toml rules_buf --corner tt` on
e500a57, and `python3 -m elmva.rules build/gds/elmva_buf.gds` on 7b3f10f): 44 N+ areas, 3 ties, lu_b_violations 0,
wide_space_violations 0.

**The whole amplifier with the buffer drawn** (a scratch copy of signoff/elmva.toml under build/ with the buffer's
layout key beside the core's, not committed; 7b3f10f; one run a bench at -j 1, wall times on a machine shared with
other runs), against the same benches with its schematic (the run above):

| bench (tt) | buffer extracted | schematic |
|---|---|---|
| ac: gain_max_hi / gain_max_lo (dB) | 20.155 / 0.0534 | 20.155 / 0.0536 |
| ac: bw_hi_mhz | 571.53 | 632.64 |
| ac: ctrl_range_hi_db, every sign row | 36.363, 1 | 36.363, 1 |
| func: gain_err_db / code_err_steps | 0.1468 / 0.0144 | 0.1469 / 0.0144 |
| pden: istby_ua / t_dis_us / t_en_us / gain_en_db | 1.851 / 0.389 / 0.385 / 20.144 | 1.842 / 0.387 / 0.385 / 20.145 |
| seconds ac / func / pden | 47 / 103 / 140 | 78 / 58 / 83 |

No run lost its operating point or stalled. The bandwidth falls 61 MHz with the extracted wiring (IOP/ION 41 / 45 fF,
OUTP/OUTN 78 / 79 fF, the estimates were 15 fF on each output and none on IOP/ION), 471 MHz above the row.

Not done here: the buffer's layout key in signoff/elmva.toml; hd3, noise, idd and the mismatch benches of the
whole amplifier with the 8-unit followers and the bleeds (not rerun); the stall at the crossing above; a dummy ring
round the npn array (the core's dummies are diodes on a bleed; here none, the groups common-centroid by themselves).

## Closing runs of the drawn blocks (not green)

**CI on 0575561** (fresh clone, empty HOME; every block drawn, fingers merged, stability as a command bench, the
model bench's sweeps down). It was stopped after the amplifier's benches had run, once a second run had started
beside it, so its times are those of a loaded machine. What it showed:
- The amplifier's benches ac, hd3, noise, idd, dac, drift, func, startup, absmax, slew, stability, pden, model and
  the rule benches gave every figure at every corner they run; the offset bench gave all 90 samples (about 65 s a
  sample).
- ctlmmpu stopped in 10 of 90 runs at 7.55 us, the range switch ('timestep too small' in the buffer's replica diode
  xqr1), at tt and slow_cold. The range edge is now 300 ns (bench/ctlmmpu.sp); slow_cold samples 1, 10 and 15 run
  through with it (scratch copies of their decks).
- The vce bench at fast_hot had not finished after signoff's 30 minutes (at 17 minutes it was in its swing runs).
- Faults: model_clamp_step's patch no longer applies (the bias cell's R_B is now its drawn strips); startup_removed
  changes only the bias cell's schematic, which signoff now refuses against the drawn cell's extraction. Both must
  be planted in the layout scripts as well. They are on the pending list.
- The blocks' configurations, run by `make blocks` in the same clone: elmva_range, elmva_ls, elmva_ctl, elmva_dac,
  elmva_cas and elmva_bias SIGNOFF PASS.

**CI on 35fb279** (the 300 ns range edge) was started at 20:48 beside the first one's block runs; its result is in
the closing note of this step, not here.

**The core's own configuration at fast_hot.** Its bench (bench/core.sp: the drawn core extracted, its neighbours
from their schematics, which now carry the control block's and the bias cell's dummy units and strips) lost the
fast_hot operating point in CI on 0575561 (dynamic and true gmin, source stepping and the transient op failed;
stopped after 7 minutes). Tried with scratch copies of signoff/elmva_core.toml, `signoff sim ... core`: KLU gives tt
and slow_cold (core gain 20.245 / 20.183 dB, bandwidth 635.3 / 665.3 MHz, control range 36.36 / 36.75 dB) and loses
fast_hot in seconds; KLU with gmin 1e-10 loses it; the sparse solver with gmin 1e-10 had no result after 10 minutes
and was stopped. The three core rows at fast_hot are on the pending list with these attempts.

**The start-up fault planted in the drawn bias cell.** tests/faults/startup_removed.patch now leaves the injector
XMS out of layout/elmva_bias.py's device row as well as out of the schematic, and the fault rebuilds with `make
extract`. On a copy of the tree with the patch: the bias cell's extraction matches the patched schematic (`signoff
extract signoff/elmva_bias.toml elmva_bias`), and `signoff sim signoff/elmva.toml startup --corner tt` gives
t_start_us = 40 (the bench's end: no start) against the row's 10 us. The whole fault phase has not run on it yet.

**The clamp-step fault planted in the drawn bias cell.** tests/faults/model_clamp_step.patch now types both strips
of R_B2 at 1.11 um for 11.1 um in the schematic and in layout/elmva_bias.py, rebuilt with `make extract`. On a copy
of the tree with the patch: the extraction matches, and `signoff sim signoff/elmva.toml ctllaw --corner tt` gives
null_margin_mv = 1.995 against the row's 10 mV (14.24 mV without the fault). The whole fault phase has not run on it.

**CI on 35fb279** (300 ns range edge; run beside the first run's block phase for its first minutes): ctlmmpu stopped
in 2 of 90 runs, slow_cold samples 8 and 30, at 7.66 us, again in the buffer's replica diode xqr1 during the range
edge (10 of 90 with the 100 ns edge). The five control-law rows over mismatch are on the pending list with these
attempts. The vce bench had written 146 of its records at every corner after 15 to 20 minutes.

## CI time with every block drawn

**Seen.** CI on b417e88 failed after 5201 s (87 min) on 8 cores; the aim is 30 min and about 180 CPU-minutes. Each
bench at tt on a quiet machine (`signoff sim signoff/elmva.toml BENCH --corner tt`, 23:00 to 23:30 on b417e88):
vce 1360 s, hd3 552 s, an offset sample 62 s, a ctlmmpu sample 48 s (CPU). The mismatch benches alone (90 samples
each) came to 165 CPU-minutes, vce and hd3 at three corners to about 100.

**Cause 1: the sparse solver's ordering after an operating point.** ngspice's `rusage all` on scratch copies of the
run decks (tt): the offset bench's power-up (uic) has 8066 equations, 9 111 fill-ins and 4.5 ms an iteration; a
transient after an operating point (hd3's first 0.1 us) has the same 8066 equations but 81 911 fill-ins, and 21 ms
an iteration, 14 s of its 21 s in factoring. The sparse solver keeps the ordering it chose at the operating point
(capacitors open, weak diagonals). pivrel 1e-6 leaves it (81 916), noopiter off too (85 097). KLU: 15 712 fill-ins,
3.7 s against 21 s. Without the wiring capacitances the power-up deck takes 12.6 s against 15.7 s, so the drawn
wiring is not the cost; the 543 npn13G2 (188 of them dummies) are.
**Fix:** python/elmva/klu_bench.py runs a deck with KLU first and, where ngspice stops or reports an error, once more
with the configuration's sparse solver (as the stability bench does). hd3 at tt: 98 s, every figure the same
(-47.9006 / -68.6351 dBc); vce at tt: 4.5 min against 22.7, vce_max_v 1.47413 V the same. At fast_hot KLU loses the
operating point (hd3 and vce), and the sparse solver's second start gives the figures there. A scratch fast_hot hd3
deck with 1953 nodesets from the sparse solver's operating point found it with KLU only by source stepping (85 s);
not taken. With the sparse solver as the only second start, vce at fast_hot did not finish in signoff's 30 minutes
(KLU 2.5 min, then the sparse solver, on a machine running eight simulations). The sparse solver with pivrel 0.9 on
hd3's transient: 30 642 fill-ins and 5.0 s against 17.5 s, but at fast_hot its operating point is lost (dynamic and
true gmin stepping fail). KLU with its pivot threshold at 0.1 or at 1e-6 (the default is 1e-3) finds fast_hot's
operating point in 3 s, the sparse solver's own (VD 3.59204 V, outputs 1.86743 V), and the whole fast_hot decks of
hd3, absmax and slew run through in 1.7, 0.9 and 1.1 min with every figure the sparse solver gave (-50.7083 /
-65.7251 dBc; 0.3978 V, 2.05833 mV; gain floor 0.145771, sign 1). **Fix:** three starts, KLU, KLU with pivrel 0.1,
the sparse solver. The core's configuration at fast_hot (its neighbours from schematics) loses the operating point
with KLU and pivrel 0.1 or 1e-6 too.

**Cause 2: reltol 1e-4 on the power-up benches.** The offset bench's read deck at tt sample 1 with reltol 1e-3: 8.0 s
against 14.8 s, the reading -8.41822 mV the same to the digit. **Fix:** the offset bench's first start runs with
reltol 1e-3, its second start (after a stop) with 1e-4. tt samples 1 and 2: every figure within 4 uV; slow_cold
samples 1 to 8 against CI on 35fb279: trimmed offsets within 0.01 uV, DAC steps within 1.2 uV, the settling figure
within 0.5 uV except sample 6 (0.0785 against 0.0553 mV: CI's reading came from a second start, which reads later on
a slower ramp); 44 CPU-s a sample at slow_cold with four runs at once. hd3 with reltol 1e-3: 519 s against 552 s
(its steps are set by the 0.5 ns largest step), so it keeps 1e-4.
**Tried, not taken:** ctlmmpu with reltol 1e-3 stopped at the range switch (buffer's replica diode xqr1) in tt
sample 2 and in all of slow_cold samples 1 to 8; its second start at 1e-4 with 2 ns steps ran through in seven of
those eight. With the states in the other order (low range from the power-up, the switch to the high range at
6.5 us) and reltol 1e-3: slow_cold samples 1 to 4 stopped at 6.74 to 6.75 us, again at the level shifter's edge in
xqr1 (sample 1 on its second start too). ctlmmpu keeps reltol 1e-4 and its order.

**ctlmmpu's stops at the range switch.** A scratch run of slow_cold sample 1 with 2 ns steps that ran through: the
replica diode carries 19.5 uA through the switch (18.9 to 20.1 uA), 0.195 K above ambient; the level shifter's edge
(at 7.66 us) throws CP by 0.16 V for about a nanosecond. So the stop is the solver's, not a transistor leaving its
bias. **Fix:** ctlmmpu is a command bench (python/elmva/ctlmm_bench.py) with a second start at 2 ns steps where
the first stops. tt sample 2 (stopped at 1e-3): 42.4438 dB from the second start against 42.444 dB in one start at
1e-4. `signoff sim signoff/elmva.toml ctlmmpu --corner slow_cold --samples 30 -j 6` (c6ec6ec): every sample gives its
figures, samples 8 and 30 (the two that stopped in CI on 35fb279) on the second start; control range 33.131 dB at
the least (hi and lo), droop 0.0052 dB at the most, every sign +1; 56 CPU-s a sample.

**The model bench's gain-cell and whole-circuit decks on KLU first.** python/elmva/model_bench.py runs the gain
cell's DC sweeps and the whole circuit's ac span with KLU, and once more with the sparse solver where KLU stops (the
control block's deck stays on the sparse solver: with KLU its matrix is singular). The gain cell's sweep deck at tt
(scratch copy of CI's): 7 s against 49 s, every current the same within 1e-12 A. `signoff sim signoff/elmva.toml
ctllaw --corner tt,slow_cold,fast_hot -j 3`: 199 s for the three, null margin 14.236 / 14.110 / 14.139 mV (tt 14.24
mV before).

**The core's configuration on KLU.** elmva_core.toml's options now name KLU: `signoff sim signoff/elmva_core.toml
core --corner tt,slow_cold,fast_hot -j 2` took 16 s: tt and slow_cold the figures of the sparse solver (20.245 /
20.183 dB, 635.29 / 665.28 MHz, 36.359 / 36.748 dB), fast_hot no operating point (its three rows pending), where the
sparse solver had run into signoff's 30 minutes.

**The ac bench over mismatch with KLU first, tried.** With the control-law mismatch rows on the ac bench (figures
ac.sign_0v2_hi ... ac.droop_1v1_hi_db) run through the KLU-first bench, `signoff sim signoff/elmva.toml ac --corner
tt,slow_cold,fast_hot --samples 30 -j 8` (a scratch branch of c236ced): tt 29 of 30 samples on KLU (sample 24 on KLU
with pivrel 0.1), slow_cold 30 of 30 on KLU, about 15 s a sample, control range 33.16 to 42.77 dB at tt; but of the
first fast_hot samples two ran on KLU, one on KLU with pivrel 0.1, and the others fell to the sparse solver, minutes
each. Stopped; the rows stay on ctlmmpu.

**CI on 92a1c6f** (fresh clone, empty HOME; the KLU-first benches, ctlmmpu's second start, the offset bench at reltol
1e-3 first, the core's configuration on KLU): rc 0 in 41 min 45 s, 256 CPU-minutes (user time). The amplifier's
configuration SIGNOFF PASS: spec 69 of 69 in 1905 s, faults 3 of 3 (startup_removed and model_clamp_step, planted
in the bias cell's layout, caught by startup and model_null_margin). elmva_range, elmva_ls, elmva_ctl, elmva_cas,
elmva_dac, elmva_bias and elmva_buf SIGNOFF PASS; elmva_core OPEN (its three fast_hot rows, pending). ctlmmpu gave
all 90 runs, two on the second start; the offset bench took a second start in 7 of 90 (slow_cold samples 8, 11, 14,
15, 19, 22, 28); hd3, vce, absmax and slew ran on KLU at tt and slow_cold and on KLU with pivrel 0.1 at fast_hot. CPU by bench (run folders' first and last file): ctlmmpu 4509 s over 90 runs, offset 3819 s over 90,
entoggle 1168 s over 3, vce 1017 s over 3, the buffer's mismatch bench 556 s, pden 387 s, startup 382 s, hd3 329 s;
the spec phase ended with entoggle, which signoff started after the 90 ctlmmpu runs (it starts runs in the order of
the rows): the power-down rows now stand before the mismatch rows.

**CI on c5b4860** (the power-down rows before the mismatch rows; the offset-against-VCTL record and the documents):
rc 0 in 40 min 14 s, 248 CPU-minutes; spec 69 of 69 in 1798 s (entoggle now starts before the 90 ctlmmpu runs),
faults 3 of 3; every block's configuration SIGNOFF PASS but elmva_core, OPEN with its three fast_hot rows. On a
machine with two cores this is about 125 minutes, over CI's 120-minute limit: CI time stays on the pending list.

**Review of the step: one KLU-first bench.** The stability bench had its own KLU-then-sparse command
(python/elmva/stb_bench.py) beside the new python/elmva/klu_bench.py, and ctlmm_bench.py wrote the deck's includes
again. The stability bench now runs through klu_bench (its post is ctl_post's stability) and ctlmm_bench takes its
deck from klu_bench with the configuration's solver. `signoff sim signoff/elmva.toml stability --corner
tt,slow_cold,fast_hot -j 3`: 56.425 / 58.189 / 53.468 deg (KLU, KLU, the sparse solver after both KLU starts
stopped), the same as before; `ctlmmpu --corner tt --samples 2`: 33.9944 / 42.444 dB, as in CI on 92a1c6f.

**CI on 148083e failed: two layout builds at once.** Spec 69 of 69 and every block's configuration as before, but the
fault model_clamp_step errored: its `make extract` stopped in layout/elmva_core.py, where the kit's PCell library
removes its preprocessed module /tmp/via_stack_code_pre.py and found it gone (FileNotFoundError). Cause: the library
writes that file under the temporary folder by a fixed name, and the sign-off builds its two bias-cell faults in two
copies of the tree at the same time (CI on 92a1c6f and c5b4860 passed on the same faults by the luck of timing). Fix:
the Makefile's layout target gives each tree's builds a temporary folder of their own (TMPDIR=build/tmp); the
library takes its folder from Python's tempfile, which reads TMPDIR. Shown in two fresh clones building at once, three times (`make layout` in each): with the
Makefile before the fix one of the six builds stopped with the same FileNotFoundError; with it, six of six built.
The whole CI has not been rerun on this commit.


## Power-down: npn13G2 reversed by the keeper's level (bias cell, buffer)

**Seen: the VICM diode QV 2.094 V emitter above collector in power-down at fast_hot.** The vce bench kept the
largest V(C) - V(E) with its sign, so a reverse voltage never showed; the pden bench's emitter-base row looks at
D1/D2 alone. Its en_toggle run now also keeps each probe's largest V(E) - V(C) (row vce_both_ways_power_down, the
larger either way, every corner). On the circuit before the mend: 2.094 V at fast_hot in xbias.xqv1, then the
buffer's replica diode xbuf.xqr1 1.511 V and D1/D2 1.363 V (`signoff sim signoff/elmva.toml vce --corner fast_hot`,
commit 8f3b960, every block extracted). Cause: the header's hold pulls VD to VEE and the keeper holds VICM near 0.58
VCC; R_P then carries no current, so EV sits at VICM and QV, collector and base on VD, takes the whole keeper level.

**Fix: QV switched off the rail.** QV's collector and base reach VD through a pmos switch MQS (ten units of
10/0.45 um, gate ENL, 52 ohm on: 22 mV at 0.42 mA, 21.6 to 22.2 mV over the three corners), and MQG (1/0.45 um
nmos, gate ENL) ties QV's base to its emitter in power-down: QV then sits at the keeper's level with no junction
reversed, and the keeper's load is unchanged. R_P is 52 ohm shorter (strips of 38.41 um) so that VICM stays where
it was: VCC - VICM 1.3821 / 1.3171 / 1.4389 V at tt / slow_cold / fast_hot against 1.3811 / 1.3108 / 1.4417 V
(`signoff sim signoff/elmva_bias.toml bias --corner tt,slow_cold,fast_hot --schematic`; with the switch and the old
R_P 1.4027 / 1.333 / 1.4637 V). A series switch between EV and R_P was the other place for it; its source would sit
a VBE lower, with less than half the overdrive at slow_cold for the same width (estimated from the node levels, not
run).

**Seen: NW.e1 and TGO.a in the first layout.** MQG in the start-up row made that row longer, moved the start-up
node's line to the left, and with it the pull-up XMPU (anchored under that line), whose tie then reached the NWell's
edge. Fix: MQG at the end of the VICM sinks' row, where it joins the nets of its section. DRC, LVS and the block's
rows pass (`signoff run signoff/elmva_bias.toml`, commit d18e1d1: bias start 0.406 us at worst against 0.400 us
before, the ten switch gates on ENL).

**Seen next: the replica diode QR1 at 1.539 V.** With QV mended, the same run read QR1 (collector and base on VD,
emitter R1) 1.539 V emitter above collector just after EN falls and 1.45 V held. A transient record of en_toggle
(scratch copy of the run deck, fast_hot): ER and GR at 1.69 V, R1 at 1.45 V, LD at 3.47 V through the power-down.
Cause: with VBN at VEE the replica sinks are off and nothing holds ER; the lift mirror XMPL, 0.13 V VSG, leaks into
GR and through RLIFT into ER until the replica's reversed junctions carry it. Fix: XMRE (4/0.45 um nmos, gate ENL)
holds ER at VEE in power-down, in the VBN units' row of the buffer; DRC, LVS and its rows pass (`signoff run
signoff/elmva_buf.toml`).

**Shows now** (`signoff sim signoff/elmva.toml vce --corner fast_hot`, commit d18e1d1, every block extracted):
row vce_both_ways_power_down 1.377 V, forward, in the control block's xq2; the largest reverse 1.304 V (D1/D2), QV
0.030 V, QR1 0.299 V; vce_max 1.493 V as before. The pden bench (`--corner` tt, slow_cold, fast_hot, one a run):
standby 1.92 / 1.20 / 3.92 uA (1.87 / 1.20 / 3.58 in CI on c5b4860), disable 0.439 / 0.359 / 0.604 us, enable 0.43
/ 0.53 / 0.385 us, D1/D2 emitter-base reverse 1.251 / 1.079 / 1.285 V (1.33 / 1.09 / 1.34). The 0.34 uA more
standby current at fast_hot was not traced further.

**CI on 013cb9b** (fresh clone, empty HOME): rc 0 in 60 min 23 s, 380 CPU-minutes; spec 70 of 70 in 2662 s,
faults 3 of 3, every block's configuration SIGNOFF PASS but elmva_core's (OPEN, its three fast_hot rows). Row
vce_both_ways_power_down 1.435 / 1.503 / 1.377 V at tt / slow_cold / fast_hot. The CPU time rose from 248 minutes (CI
on c5b4860, an earlier day) mostly in the two mismatch benches: ctlmmpu 7223 s over 90 runs against 4509 s, offset
5621 s against 3819 s (run folders' first and last file). The commit before this change, 27461e7, run beside it on
this machine: `signoff sim signoff/elmva.toml ctlmmpu --corner tt --samples 8 -j 8` 695 s user against 607 s, `offset
--corner tt --samples 2` 143 s against 136 s, so the rise is not the circuit's; `entoggle --corner tt` 467 s against
536 s, the one bench the power-down switches make slower. The mismatch rows' figures moved because every sample is
drawn anew when devices are added (ctlmmpu at tt, samples 1 and 2: 34.04 / 42.45 dB low range before, 37.97 / 33.34
dB after); the worst of 30 stays above 30 dB (section 6 of the datasheet).
