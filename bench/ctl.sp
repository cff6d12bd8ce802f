* ======================================================================================================================
* ctl.sp: the control block alone, VCTL to the quad's tails, loaded by the quad's emitter side
* ======================================================================================================================

.include spice/elmva_ls.sp

* ---- supplies; EN at VDDD through 50 ohm into the level shifter that gives ENH and ENL in the amplifier -------------
VCC     VCC     0       {vdd}
VDDD    VDDD    0       {vddd}
VEN     EN_S    0       {vddd}
REN     EN_S    EN      50
Xls_en  VCC     VDDD    0       EN      ENH     ENL     elmva_ls

* ---- VBN: IU0 into a diode-connected bias unit, as the bias cell's reference XMB -------------------------------------
* IU0 = 55 mV PTAT across a copy of R_W (the bias cell's delta VBE, 25.0 uA at 27 C), as the DAC's block bench: It and
* the dead band follow temperature and the rsil corner as in the amplifier, and the tails are read against IU0.
BVW     W       0       V = 0.055 * (temper + 273.15) / 300.15
XRW     W       WA      0       rsil    w=1u l=319.7u
VAW     WA      0       0
FIU     VCC     VBN     VAW     1
XMB     VBN     VBN     0   0   sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCVBN   VBN     0       cparasitic c=30f

* ---- VCREF and VCLMP as the bias cell gives them: 0.1856 and 0.2006 V behind its divider's 1.8 kohm --------------------
VREF    VCREF_S 0       0.1856
RREF    VCREF_S VCREF   1.8k
VCLP    VCLMP_S 0       0.2006
RCLP    VCLMP_S VCLMP   1.8k

* ---- VCTL through the driver's 100 ohm (as the amplifier's fixture) ----------------------------------------------------
VCTL    VCTL_S  0       0.7
RCTL    VCTL_S  VCTL    100

* ---- device under test; ammeters into the tails ---------------------------------------------------------------------
XDUT    VCC     VCTL    VCREF   VCLMP   IY1     IY2     VBN     ENH     ENL     0       elmva_ctl
VIY1    Y1      IY1     0
VIY2    Y2      IY2     0

* ---- load: the quad's emitter side as in the core --------------------------------------------------------------------
* IY1 into RQ3/RQ4 and Q3/Q4 (25 + 25 npn13G2 units), IY2 into RQ5/RQ6 and Q5/Q6; bases KP/KN on the diodes D1/D2
* (25 units each on VD = VCC through Rd, 200 ohm), each diode carrying IX = 0.5 mA into the input pair's cascode
* (a high-impedance sink here); collectors IOP/ION through RL 743 ohm from the load rail 0.12 V below VCC.
VRT     RT      0       {vdd - 0.12}
XRLP    RT      IOP     0       rsil    w=2u l=213u
XRLN    RT      ION     0       rsil    w=2u l=213u
XRD1    DP      KP      0       rsil    w=2u l=56u
XRD2    DN      KN      0       rsil    w=2u l=56u
IXP     KP      0       0.5m
IXN     KN      0       0.5m
XRQ3    Y1      E3      0       rsil    w=2u l=27.5u
XRQ4    Y1      E4      0       rsil    w=2u l=27.5u
XRQ5    Y2      E5      0       rsil    w=2u l=27.5u
XRQ6    Y2      E6      0       rsil    w=2u l=27.5u
XQD1_1  VCC VCC DP 0 npn13G2 Nx=1
XQD1_2  VCC VCC DP 0 npn13G2 Nx=1
XQD1_3  VCC VCC DP 0 npn13G2 Nx=1
XQD1_4  VCC VCC DP 0 npn13G2 Nx=1
XQD1_5  VCC VCC DP 0 npn13G2 Nx=1
XQD1_6  VCC VCC DP 0 npn13G2 Nx=1
XQD1_7  VCC VCC DP 0 npn13G2 Nx=1
XQD1_8  VCC VCC DP 0 npn13G2 Nx=1
XQD1_9  VCC VCC DP 0 npn13G2 Nx=1
XQD1_10 VCC VCC DP 0 npn13G2 Nx=1
XQD1_11 VCC VCC DP 0 npn13G2 Nx=1
XQD1_12 VCC VCC DP 0 npn13G2 Nx=1
XQD1_13 VCC VCC DP 0 npn13G2 Nx=1
XQD1_14 VCC VCC DP 0 npn13G2 Nx=1
XQD1_15 VCC VCC DP 0 npn13G2 Nx=1
XQD1_16 VCC VCC DP 0 npn13G2 Nx=1
XQD1_17 VCC VCC DP 0 npn13G2 Nx=1
XQD1_18 VCC VCC DP 0 npn13G2 Nx=1
XQD1_19 VCC VCC DP 0 npn13G2 Nx=1
XQD1_20 VCC VCC DP 0 npn13G2 Nx=1
XQD1_21 VCC VCC DP 0 npn13G2 Nx=1
XQD1_22 VCC VCC DP 0 npn13G2 Nx=1
XQD1_23 VCC VCC DP 0 npn13G2 Nx=1
XQD1_24 VCC VCC DP 0 npn13G2 Nx=1
XQD1_25 VCC VCC DP 0 npn13G2 Nx=1
XQD2_1  VCC VCC DN 0 npn13G2 Nx=1
XQD2_2  VCC VCC DN 0 npn13G2 Nx=1
XQD2_3  VCC VCC DN 0 npn13G2 Nx=1
XQD2_4  VCC VCC DN 0 npn13G2 Nx=1
XQD2_5  VCC VCC DN 0 npn13G2 Nx=1
XQD2_6  VCC VCC DN 0 npn13G2 Nx=1
XQD2_7  VCC VCC DN 0 npn13G2 Nx=1
XQD2_8  VCC VCC DN 0 npn13G2 Nx=1
XQD2_9  VCC VCC DN 0 npn13G2 Nx=1
XQD2_10 VCC VCC DN 0 npn13G2 Nx=1
XQD2_11 VCC VCC DN 0 npn13G2 Nx=1
XQD2_12 VCC VCC DN 0 npn13G2 Nx=1
XQD2_13 VCC VCC DN 0 npn13G2 Nx=1
XQD2_14 VCC VCC DN 0 npn13G2 Nx=1
XQD2_15 VCC VCC DN 0 npn13G2 Nx=1
XQD2_16 VCC VCC DN 0 npn13G2 Nx=1
XQD2_17 VCC VCC DN 0 npn13G2 Nx=1
XQD2_18 VCC VCC DN 0 npn13G2 Nx=1
XQD2_19 VCC VCC DN 0 npn13G2 Nx=1
XQD2_20 VCC VCC DN 0 npn13G2 Nx=1
XQD2_21 VCC VCC DN 0 npn13G2 Nx=1
XQD2_22 VCC VCC DN 0 npn13G2 Nx=1
XQD2_23 VCC VCC DN 0 npn13G2 Nx=1
XQD2_24 VCC VCC DN 0 npn13G2 Nx=1
XQD2_25 VCC VCC DN 0 npn13G2 Nx=1
XQ3_1   IOP KP E3 0 npn13G2 Nx=1
XQ3_2   IOP KP E3 0 npn13G2 Nx=1
XQ3_3   IOP KP E3 0 npn13G2 Nx=1
XQ3_4   IOP KP E3 0 npn13G2 Nx=1
XQ3_5   IOP KP E3 0 npn13G2 Nx=1
XQ3_6   IOP KP E3 0 npn13G2 Nx=1
XQ3_7   IOP KP E3 0 npn13G2 Nx=1
XQ3_8   IOP KP E3 0 npn13G2 Nx=1
XQ3_9   IOP KP E3 0 npn13G2 Nx=1
XQ3_10  IOP KP E3 0 npn13G2 Nx=1
XQ3_11  IOP KP E3 0 npn13G2 Nx=1
XQ3_12  IOP KP E3 0 npn13G2 Nx=1
XQ3_13  IOP KP E3 0 npn13G2 Nx=1
XQ3_14  IOP KP E3 0 npn13G2 Nx=1
XQ3_15  IOP KP E3 0 npn13G2 Nx=1
XQ3_16  IOP KP E3 0 npn13G2 Nx=1
XQ3_17  IOP KP E3 0 npn13G2 Nx=1
XQ3_18  IOP KP E3 0 npn13G2 Nx=1
XQ3_19  IOP KP E3 0 npn13G2 Nx=1
XQ3_20  IOP KP E3 0 npn13G2 Nx=1
XQ3_21  IOP KP E3 0 npn13G2 Nx=1
XQ3_22  IOP KP E3 0 npn13G2 Nx=1
XQ3_23  IOP KP E3 0 npn13G2 Nx=1
XQ3_24  IOP KP E3 0 npn13G2 Nx=1
XQ3_25  IOP KP E3 0 npn13G2 Nx=1
XQ4_1   ION KN E4 0 npn13G2 Nx=1
XQ4_2   ION KN E4 0 npn13G2 Nx=1
XQ4_3   ION KN E4 0 npn13G2 Nx=1
XQ4_4   ION KN E4 0 npn13G2 Nx=1
XQ4_5   ION KN E4 0 npn13G2 Nx=1
XQ4_6   ION KN E4 0 npn13G2 Nx=1
XQ4_7   ION KN E4 0 npn13G2 Nx=1
XQ4_8   ION KN E4 0 npn13G2 Nx=1
XQ4_9   ION KN E4 0 npn13G2 Nx=1
XQ4_10  ION KN E4 0 npn13G2 Nx=1
XQ4_11  ION KN E4 0 npn13G2 Nx=1
XQ4_12  ION KN E4 0 npn13G2 Nx=1
XQ4_13  ION KN E4 0 npn13G2 Nx=1
XQ4_14  ION KN E4 0 npn13G2 Nx=1
XQ4_15  ION KN E4 0 npn13G2 Nx=1
XQ4_16  ION KN E4 0 npn13G2 Nx=1
XQ4_17  ION KN E4 0 npn13G2 Nx=1
XQ4_18  ION KN E4 0 npn13G2 Nx=1
XQ4_19  ION KN E4 0 npn13G2 Nx=1
XQ4_20  ION KN E4 0 npn13G2 Nx=1
XQ4_21  ION KN E4 0 npn13G2 Nx=1
XQ4_22  ION KN E4 0 npn13G2 Nx=1
XQ4_23  ION KN E4 0 npn13G2 Nx=1
XQ4_24  ION KN E4 0 npn13G2 Nx=1
XQ4_25  ION KN E4 0 npn13G2 Nx=1
XQ5_1   IOP KN E5 0 npn13G2 Nx=1
XQ5_2   IOP KN E5 0 npn13G2 Nx=1
XQ5_3   IOP KN E5 0 npn13G2 Nx=1
XQ5_4   IOP KN E5 0 npn13G2 Nx=1
XQ5_5   IOP KN E5 0 npn13G2 Nx=1
XQ5_6   IOP KN E5 0 npn13G2 Nx=1
XQ5_7   IOP KN E5 0 npn13G2 Nx=1
XQ5_8   IOP KN E5 0 npn13G2 Nx=1
XQ5_9   IOP KN E5 0 npn13G2 Nx=1
XQ5_10  IOP KN E5 0 npn13G2 Nx=1
XQ5_11  IOP KN E5 0 npn13G2 Nx=1
XQ5_12  IOP KN E5 0 npn13G2 Nx=1
XQ5_13  IOP KN E5 0 npn13G2 Nx=1
XQ5_14  IOP KN E5 0 npn13G2 Nx=1
XQ5_15  IOP KN E5 0 npn13G2 Nx=1
XQ5_16  IOP KN E5 0 npn13G2 Nx=1
XQ5_17  IOP KN E5 0 npn13G2 Nx=1
XQ5_18  IOP KN E5 0 npn13G2 Nx=1
XQ5_19  IOP KN E5 0 npn13G2 Nx=1
XQ5_20  IOP KN E5 0 npn13G2 Nx=1
XQ5_21  IOP KN E5 0 npn13G2 Nx=1
XQ5_22  IOP KN E5 0 npn13G2 Nx=1
XQ5_23  IOP KN E5 0 npn13G2 Nx=1
XQ5_24  IOP KN E5 0 npn13G2 Nx=1
XQ5_25  IOP KN E5 0 npn13G2 Nx=1
XQ6_1   ION KP E6 0 npn13G2 Nx=1
XQ6_2   ION KP E6 0 npn13G2 Nx=1
XQ6_3   ION KP E6 0 npn13G2 Nx=1
XQ6_4   ION KP E6 0 npn13G2 Nx=1
XQ6_5   ION KP E6 0 npn13G2 Nx=1
XQ6_6   ION KP E6 0 npn13G2 Nx=1
XQ6_7   ION KP E6 0 npn13G2 Nx=1
XQ6_8   ION KP E6 0 npn13G2 Nx=1
XQ6_9   ION KP E6 0 npn13G2 Nx=1
XQ6_10  ION KP E6 0 npn13G2 Nx=1
XQ6_11  ION KP E6 0 npn13G2 Nx=1
XQ6_12  ION KP E6 0 npn13G2 Nx=1
XQ6_13  ION KP E6 0 npn13G2 Nx=1
XQ6_14  ION KP E6 0 npn13G2 Nx=1
XQ6_15  ION KP E6 0 npn13G2 Nx=1
XQ6_16  ION KP E6 0 npn13G2 Nx=1
XQ6_17  ION KP E6 0 npn13G2 Nx=1
XQ6_18  ION KP E6 0 npn13G2 Nx=1
XQ6_19  ION KP E6 0 npn13G2 Nx=1
XQ6_20  ION KP E6 0 npn13G2 Nx=1
XQ6_21  ION KP E6 0 npn13G2 Nx=1
XQ6_22  ION KP E6 0 npn13G2 Nx=1
XQ6_23  ION KP E6 0 npn13G2 Nx=1
XQ6_24  ION KP E6 0 npn13G2 Nx=1
XQ6_25  ION KP E6 0 npn13G2 Nx=1

* ---- operating points at VCTL 0, 0.2, 0.7 and 1.2 V --------------------------------------------------------------------
* y = (IY1 - IY2) / (IY1 + IY2); the gain is RL (IY1 - IY2) / A, so the control range is the ratio of the tails'
* differences at 1.2 V and at 0.2 V. Each level starts from a value that no operating point gives (-1), so a level
* whose operating point fails leaves -1 and its row fails, never the last level's figure.
.control
set a07 = -1
set nc07 = -1
set oo07 = -1
set dm07 = -1
save vcc vctl_s y1 y2 viy1#branch viy2#branch vaw#branch xdut.a xdut.nc xdut.nr xdut.oo xdut.dm
* ---- VCTL 0 V
set y_0v0 = -1
set sum_0v0 = -1
set diff_0v0 = -1
set ratio_0v0 = -1
alter vctl dc = 0
op
if abs(v(vctl_s) - 0) < 1e-9
  let i1 = viy1#branch
  let i2 = viy2#branch
  let t = (i1 - i2) / (i1 + i2)
  set y_0v0 = "$&t"
  let t = (i1 + i2) * 1e3
  set sum_0v0 = "$&t"
  let t = (i1 - i2) * 1e3
  set diff_0v0 = "$&t"
  let t = (i1 - i2) / vaw#branch
  set ratio_0v0 = "$&t"
end
* ---- VCTL 0.2 V
set y_0v2 = -1
set sum_0v2 = -1
set diff_0v2 = -1
set ratio_0v2 = -1
alter vctl dc = 0.2
op
if abs(v(vctl_s) - 0.2) < 1e-9
  let i1 = viy1#branch
  let i2 = viy2#branch
  let t = (i1 - i2) / (i1 + i2)
  set y_0v2 = "$&t"
  let t = (i1 + i2) * 1e3
  set sum_0v2 = "$&t"
  let t = (i1 - i2) * 1e3
  set diff_0v2 = "$&t"
  let t = (i1 - i2) / vaw#branch
  set ratio_0v2 = "$&t"
end
* ---- VCTL 0.7 V
set y_0v7 = -1
set sum_0v7 = -1
set diff_0v7 = -1
set ratio_0v7 = -1
alter vctl dc = 0.7
op
if abs(v(vctl_s) - 0.7) < 1e-9
  let i1 = viy1#branch
  let i2 = viy2#branch
  let t = (i1 - i2) / (i1 + i2)
  set y_0v7 = "$&t"
  let t = (i1 + i2) * 1e3
  set sum_0v7 = "$&t"
  let t = (i1 - i2) * 1e3
  set diff_0v7 = "$&t"
  let t = (i1 - i2) / vaw#branch
  set ratio_0v7 = "$&t"
  let t = v(xdut.a)
  set a07 = "$&t"
  let t = (v(xdut.nc) - v(xdut.nr)) * 1e3
  set nc07 = "$&t"
  let t = v(vcc) - v(xdut.oo)
  set oo07 = "$&t"
  let t = v(xdut.dm)
  set dm07 = "$&t"
end
* ---- VCTL 1.2 V
set y_1v2 = -1
set sum_1v2 = -1
set diff_1v2 = -1
set ratio_1v2 = -1
alter vctl dc = 1.2
op
if abs(v(vctl_s) - 1.2) < 1e-9
  let i1 = viy1#branch
  let i2 = viy2#branch
  let t = (i1 - i2) / (i1 + i2)
  set y_1v2 = "$&t"
  let t = (i1 + i2) * 1e3
  set sum_1v2 = "$&t"
  let t = (i1 - i2) * 1e3
  set diff_1v2 = "$&t"
  let t = (i1 - i2) / vaw#branch
  set ratio_1v2 = "$&t"
end
* ---- figures; the control range is 20 log10 of the differences' ratio, -1 where the difference at 0.2 V is not positive
let d02 = $diff_0v2
let d12 = $diff_1v2
let range_db = -1
if d02 > 0
  let range_db = 20 * log10(d12 / d02)
end
echo "ctl_y_0v0 = $y_0v0"
echo "ctl_y_0v2 = $y_0v2"
echo "ctl_y_0v7 = $y_0v7"
echo "ctl_y_1v2 = $y_1v2"
echo "ctl_sum_0v2_ma = $sum_0v2"
echo "ctl_sum_0v7_ma = $sum_0v7"
echo "ctl_sum_1v2_ma = $sum_1v2"
echo "ctl_diff_1v2_ma = $diff_1v2"
echo "ctl_diff_iu0_1v2 = $ratio_1v2"
echo "ctl_range_db = $&range_db"
echo "ctl_a_0v7_v = $a07"
echo "ctl_bases_0v7_mv = $nc07"
echo "ctl_oo_below_vcc_0v7_v = $oo07"
echo "ctl_dm_0v7_v = $dm07"
.endc
.end
