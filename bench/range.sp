* ======================================================================================================================
* range.sp: the range block alone, between the bias diode's VBN and the input pairs' emitters
* ======================================================================================================================

.include spice/elmva_ls.sp
.param rngv={vddd}

* ---- supplies; RANGE through 50 ohm into the level shifter that drives RNG and RNGB in the amplifier -----------------
VCC     VCC     0       {vdd}
VDDD    VDDD    0       {vddd}
VRANGE  RANGE_S 0       {rngv}
RRANGE  RANGE_S RANGE   50
Xls     VCC     VDDD    0       RANGE   RNG     RNGB    elmva_ls

* ---- VBN: one unit of the bias device, diode-connected, on IU0 = 25 uA (0.5 mA / 20) from a high-impedance source ----
IU0     VCC     VBN     25u
RU0     VCC     VBN     10meg
XMB     VBN     VBN     0   0   sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- device under test -----------------------------------------------------------------------------------------------
XDUT    T1H T2H T1L T2L RNG RNGB VBN 0 elmva_range

* ---- loads: the input pairs as in the core (25 + 25 and 8 + 8 npn13G2 units, RE_hi and RE_lo between the tails) ------
* Bases at VICM = VCC - 1.40 V through R_P (1.45 kohm), as the bias cell gives them; collectors on VCC through
* ammeters (the collectors sit below VCC behind the cascodes in the amplifier, which moves no emitter).
VICM    VCC     VICM_S  1.4
RBP     VICM_S  BP      1.45k
RBN     VICM_S  BN      1.45k
VBP     BP      INP     0
VBN_A   BN      INN     0
VC1H    VCC     C1H     0
VC2H    VCC     C2H     0
VC1L    VCC     C1L     0
VC2L    VCC     C2L     0
XQ1H_1   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_2   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_3   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_4   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_5   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_6   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_7   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_8   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_9   C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_10  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_11  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_12  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_13  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_14  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_15  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_16  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_17  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_18  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_19  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_20  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_21  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_22  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_23  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_24  C1H  INP T1H 0 npn13G2 Nx=1
XQ1H_25  C1H  INP T1H 0 npn13G2 Nx=1
XQ2H_1   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_2   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_3   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_4   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_5   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_6   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_7   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_8   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_9   C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_10  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_11  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_12  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_13  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_14  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_15  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_16  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_17  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_18  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_19  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_20  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_21  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_22  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_23  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_24  C2H  INN T2H 0 npn13G2 Nx=1
XQ2H_25  C2H  INN T2H 0 npn13G2 Nx=1
XQ1L_1   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_2   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_3   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_4   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_5   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_6   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_7   C1L  INP T1L 0 npn13G2 Nx=1
XQ1L_8   C1L  INP T1L 0 npn13G2 Nx=1
XQ2L_1   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_2   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_3   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_4   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_5   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_6   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_7   C2L  INN T2L 0 npn13G2 Nx=1
XQ2L_8   C2L  INN T2L 0 npn13G2 Nx=1
XRE_hi  T1H T2H 0 rsil w=2u l=49u
XRE_lo  T1L T2L 0 rsil w=1u l=402u

.control
save v(t1h) v(t2h) v(t1l) v(t2l) v(xdut.s1) v(xdut.s2) i(vc1h) i(vc2h) i(vc1l) i(vc2l) i(vbp) i(vbn_a)
* ---- high range (RANGE at VDDD), then low range (RANGE at 0 V): operating points -------------------------------------
* The sink current is the mean of the two tails: all collector and base currents of the pairs, halved (the
* currents through RE_hi and RE_lo cancel in the sum). The drop is V(T) - V(S) of each conducting switch.
op
let ix_hi = (i(vc1h) + i(vc2h) + i(vc1l) + i(vc2l) + i(vbp) + i(vbn_a)) / 2
let dh1 = v(t1h) - v(xdut.s1)
let dh2 = v(t2h) - v(xdut.s2)
let vs_hi = min(v(xdut.s1), v(xdut.s2))
let ix_hi_ma = ix_hi * 1e3
let sw_hi_mv = max(dh1, dh2) * 1e3
set ix_hi_ma = "$&ix_hi_ma"
set sw_hi_mv = "$&sw_hi_mv"
set vs_hi = "$&vs_hi"
let ve_hi = v(t1h)
set ve_hi = "$&ve_hi"
alterparam rngv = 0
reset
op
let ix_lo = (i(vc1h) + i(vc2h) + i(vc1l) + i(vc2l) + i(vbp) + i(vbn_a)) / 2
let dl1 = v(t1l) - v(xdut.s1)
let dl2 = v(t2l) - v(xdut.s2)
let vs_lo = min(v(xdut.s1), v(xdut.s2))
let ix_lo_ma = ix_lo * 1e3
let sw_lo_mv = max(dl1, dl2) * 1e3
* ---- figures: each range, then the worst -----------------------------------------------------------------------------
let ix_min_ma = min($ix_hi_ma, ix_lo_ma)
let ix_max_ma = max($ix_hi_ma, ix_lo_ma)
let sw_drop_mv = max($sw_hi_mv, sw_lo_mv)
let vs_min_v = min($vs_hi, vs_lo)
echo "range_ix_hi_ma = $ix_hi_ma"
echo "range_ix_lo_ma = $&ix_lo_ma"
echo "range_sw_drop_hi_mv = $sw_hi_mv"
echo "range_sw_drop_lo_mv = $&sw_lo_mv"
echo "range_sink_vds_min_v = $&vs_min_v"
let ve_lo = v(t1l)
echo "range_emitter_hi_v = $ve_hi"
echo "range_emitter_lo_v = $&ve_lo"
echo "range_ix_min_ma = $&ix_min_ma"
echo "range_ix_max_ma = $&ix_max_ma"
echo "range_sw_drop_mv = $&sw_drop_mv"
.endc
.end
