* ======================================================================================================================
* dac_block.sp: the trim DAC alone, its step over all 31 codes into the output loads
* ======================================================================================================================
.include spice/elmva_dac.sp
.include spice/elmva_ls.sp

* ---- supplies --------------------------------------------------------------------------------------------------------
VCC    VCC     0     {vdd}
VDDD   VDDD    0     {vddd}

* ---- VBN: IU0 into a diode-connected bias unit, as the bias cell's reference XMB -------------------------------------
* IU0 = 55 mV PTAT across a copy of R_W (the bias cell's delta VBE with the model's nf and base current, 25.0 uA at
* 27 C), mirrored into the diode at the impedance of a pmos mirror output: it tracks temperature and the rsil corner.
BVW    W       0     V = 0.055 * (temper + 273.15) / 300.15
XRW    W       WA    0       rsil         w=1u l=319.7u                                            ; R_W, 2.23 kohm as in the bias cell
VAW    WA      0     0
FIU    VCC     VBN   VAW 1
XMB    VBN     VBN   0   0   sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; the VBN reference diode
XCVBN  VBN     0             cparasitic   c=30f                                                    ; VBN line to every sink

* ---- trim code: CODE (-15 to +15) as bits at VDDD through 50 ohm, c = (TS ? -1 : 1) x TM ------------------------------
* The bench's pattern generator, as in the whole amplifier's dac bench.
VCODE  CODE    0     0
BMAG   MAG     0     V = abs(v(CODE))
BB3    B3      0     V = u(v(MAG) - 7.5)
BR3    R3      0     V = v(MAG) - 8*v(B3)
BB2    B2      0     V = u(v(R3) - 3.5)
BR2    R2      0     V = v(R3) - 4*v(B2)
BB1    B1      0     V = u(v(R2) - 1.5)
BB0    B0      0     V = u(v(R2) - 2*v(B1) - 0.5)
BTS    TS_S    0     V = {vddd} * u(-v(CODE) - 0.5)
BTM3   TM3_S   0     V = {vddd} * v(B3)
BTM2   TM2_S   0     V = {vddd} * v(B2)
BTM1   TM1_S   0     V = {vddd} * v(B1)
BTM0   TM0_S   0     V = {vddd} * v(B0)
RTS    TS_S    TS    50
RTM3   TM3_S   TM3   50
RTM2   TM2_S   TM2   50
RTM1   TM1_S   TM1   50
RTM0   TM0_S   TM0   50

* ---- the DAC between its level shifters and its load ----------------------------------------------------------------
Xls_s  VCC VDDD 0 TS  S  SB                                                       elmva_ls
Xls_m3 VCC VDDD 0 TM3 M3 M3B                                                      elmva_ls
Xls_m2 VCC VDDD 0 TM2 M2 M2B                                                      elmva_ls
Xls_m1 VCC VDDD 0 TM1 M1 M1B                                                      elmva_ls
Xls_m0 VCC VDDD 0 TM0 M0 M0B                                                      elmva_ls
Xdac   VCC S SB M3 M3B M2 M2B M1 M1B M0 M0B DOP DON VBN 0                         elmva_dac
VMP    IOP     DOP   0                                                            ; the DAC's current out of IOP
VMN    ION     DON   0                                                            ; and out of ION

* ---- load: RL from the rail RT on each output, the quad's collectors at rest ----------------------------------------
* As in the amplifier at maximum gain with no signal: RT about 0.12 V below VCC (0.09-0.27 V over the corners, the
* load rail's comment), RL 743 ohm rsil each side, IY = 1 mA into each quad collector: IOP/ION at RT - IY RL.
VRT    RT      0     {vdd - 0.12}
XRLP   RT      IOP   0       rsil         w=2u l=213u                                              ; RL+ 743 ohm, as the load rail's
XRLN   RT      ION   0       rsil         w=2u l=213u                                              ; RL-
IQP    IOP     0     1m                                                                            ; quad collectors on IOP, IY
IQN    ION     0     1m                                                                            ; quad collectors on ION, IY
XCP    IOP     0             cparasitic   c=0.3p                                                   ; the IOP/ION budget: quad, follower, wiring
XCN    ION     0             cparasitic   c=0.3p

* ---- DC sweep of the code --------------------------------------------------------------------------------------------
* Figures: dacb_step_max_mv and dacb_step_min_mv, the largest and smallest of the 30 steps between adjacent codes
* (carries 1-2, 3-4, 7-8 and the sign change among them; positive: monotonic); dacb_carry78_mv, the 7-to-8 step;
* dacb_span_mv, V(IOP,ION) from -15 to +15; dacb_ifs_ua, the current the DAC sinks from ION at +15.
.control
save iop ion vmp#branch vmn#branch
dc VCODE -15 15 1
let vos = v(iop) - v(ion)
if length(vos) < 31
  echo "dac_block: the sweep gave fewer than 31 codes"
  quit 1
end
let steps = (vos[1,30] - vos[0,29]) * 1000
let dacb_step_max_mv = vecmax(steps)
let dacb_step_min_mv = vecmin(steps)
let dacb_carry78_mv = steps[22]
let dacb_span_mv = (vos[30] - vos[0]) * 1000
let dacb_ifs_ua = vmn#branch[30] * 1e6
echo "dacb_step_max_mv = $&dacb_step_max_mv"
echo "dacb_step_min_mv = $&dacb_step_min_mv"
echo "dacb_carry78_mv = $&dacb_carry78_mv"
echo "dacb_span_mv = $&dacb_span_mv"
echo "dacb_ifs_ua = $&dacb_ifs_ua"
.endc
.end
