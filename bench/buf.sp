* ======================================================================================================================
* buf.sp: the load rail and output followers alone, between the quad's collectors and the outputs' load
* ======================================================================================================================

.include spice/elmva_buf.sp
.include spice/elmva_ls.sp

* ---- supplies --------------------------------------------------------------------------------------------------------
VCC    VCC     0     {vdd}
VDDD   VDDD    0     {vddd}

* ---- EN high through its level shifter, as in the amplifier ---------------------------------------------------------
VEN    EN_S    0     {vddd}
REN    EN_S    EN    50
Xls_en VCC VDDD 0 EN ENH ENL                                                      elmva_ls

* ---- VD: the amplifier's header from VCC, with the rest of the diode rail's load --------------------------------------
* D1/D2 carry 2 x 0.5 mA, the VICM diode and the dummies' bleed some 0.45 mA more: 1.45 mA through the header in all.
XMHD   VD      ENL   VCC VCC sg13_hv_pmos w=1000u l=0.45u ng=50 as=177p ad=170p ps=1058u pd=1017u  ; the header
XMHL   VD      ENL   0   0   sg13_hv_nmos w=1u    l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VD's hold
IVD    VD      0     1.42m

* ---- VBN: IU0 into a diode-connected bias unit, as the bias cell's reference (the DAC's block bench) -------------------
* 55 mV PTAT across a copy of R_W (25.0 uA at 27 C), mirrored into the diode: it tracks temperature and the rsil corner.
BVW    W       0     V = 0.055 * (temper + 273.15) / 300.15
XRW    W       WA    0       rsil         w=1u l=319.7u                                            ; R_W, 2.23 kohm
VAW    WA      0     0
FIU    VCC     VBN   VAW 1
XMB    VBN     VBN   0   0   sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; the VBN reference diode
XCVBN  VBN     0             cparasitic   c=30f                                                    ; VBN line to the sinks

* ---- the quad's collectors on IOP/ION: IY (1 +- xy), their output resistance and capacitance --------------------------
* IY = 40 IU0 (1.0 mA at 27 C, PTAT and following the rsil corner, as the control block's mirrors give it); XY sweeps
* the steering over the quad's range, 0 to 2 IY a side. The output resistance is that of 25 degenerated units a device
* at 40 uA (above 100 kohm for two devices); the capacitance the drawn quad's on IOP/ION with the DAC's outputs (the
* architecture's 0.3 pF budget less the followers' share). Each sink fades out below 1 V as the quad's collectors would
* with their VCE gone: ideal sinks let the operating point search pull IOP/ION far below VEE, into the npn13G2 model's
* self-heating NaN (no operating point, on the schematic too).
VXY    XY      0     0     ac 1m
BQP    IOP     0     I = 40 * i(VAW) * (1 + v(xy)) * 0.5 * (1 + tanh((v(IOP) - 1.0) / 0.05))
BQN    ION     0     I = 40 * i(VAW) * (1 - v(xy)) * 0.5 * (1 + tanh((v(ION) - 1.0) / 0.05))
RQP    IOP     0     100k
RQN    ION     0     100k
XCQP   IOP     0             cparasitic   c=0.25p
XCQN   ION     0             cparasitic   c=0.25p

* ---- device under test -----------------------------------------------------------------------------------------------
XDUT   VCC VD IOP ION OUTP OUTN VBN ENH ENL 0                                     elmva_buf

* ---- loads: 2 kohm and 0.5 pF on each output (the fixture's) ----------------------------------------------------------
RLP    OUTP    0     2k
RLN    OUTN    0     2k
CLP    OUTP    0     0.5p
CLN    OUTN    0     0.5p

* ---- figures ---------------------------------------------------------------------------------------------------------
* At rest (XY = 0, the sweep's first point): the outputs' levels against the pins' 0.9-2.0 V, their difference (the
* block's offset), the rail's drop Vr below VCC, the rail over the replica's emitter, the followers' VCE. From rest to
* full steering (XY 0 to 1: the + side at 2 IY, the - side at none, which by symmetry stands for the other way; a sweep
* that starts fully steered found its operating point only by the transient fallback in some mismatch samples): the
* followers' largest and smallest VCE, and the transresistance at rest, each half and the difference of the halves.
* AC, differential: the -3 dB point against 1 MHz. A failed measure leaves its variable unset and stops the run.
.control
save outp outn vcc iop ion xy vaw#branch xdut.rt xdut.er xdut.cfp xdut.cfn
dc VXY 0 1 0.05
* at rest (DI = 0)
meas dc vop find v(outp) at=0
meas dc von find v(outn) at=0
meas dc vrt find v(xdut.rt) at=0
meas dc ver find v(xdut.er) at=0
meas dc vcfp find v(xdut.cfp) at=0
meas dc vcfn find v(xdut.cfn) at=0
meas dc vcc0 find v(vcc) at=0
meas dc iu0 find i(vaw) at=0
let out_min = vop
let out_max = von
if von < vop
  let out_min = von
  let out_max = vop
end
let offset_mv = (vop - von) * 1e3
let offset_abs_mv = abs(offset_mv)
let rail_drop = vcc0 - vrt
let span_rep = vrt - ver
let fvce_rest = vcfp - vop
if vcfn - von < fvce_rest
  let fvce_rest = vcfn - von
end
* over the quad's range
let fvp = v(xdut.cfp) - v(outp)
let fvn = v(xdut.cfn) - v(outn)
let fv_max = vecmax(fvp)
let fv_min = vecmin(fvp)
if vecmax(fvn) > fv_max
  let fv_max = vecmax(fvn)
end
if vecmin(fvn) < fv_min
  let fv_min = vecmin(fvn)
end
meas dc vp_hi find v(outp) at=0.1
meas dc vn_hi find v(outn) at=0.1
let iy = 40 * iu0
let rp = (vop - vp_hi) / (0.1 * iy)
let rn = (vn_hi - von) / (0.1 * iy)
let rdiff = rp + rn
let half_err_pct = 200 * (rp - rn) / (rp + rn)
set out_min = "$&out_min"
set out_max = "$&out_max"
set offset_mv = "$&offset_mv"
set offset_abs_mv = "$&offset_abs_mv"
set rail_drop = "$&rail_drop"
set span_rep = "$&span_rep"
set fvce_rest = "$&fvce_rest"
set fv_max = "$&fv_max"
set fv_min = "$&fv_min"
set rdiff = "$&rdiff"
set half_err_pct = "$&half_err_pct"
let iy_ma = iy * 1e3
set iy_ma = "$&iy_ma"

ac dec 20 1meg 10g
let zd = mag(v(outp) - v(outn))
meas ac z1m find zd at=1meg
let z3db = z1m / sqrt(2)
meas ac f3db when zd=z3db fall=1
let f3db_mhz = f3db / 1e6

echo "buf_out_min_v = $out_min"
echo "buf_out_max_v = $out_max"
echo "buf_offset_mv = $offset_mv"
echo "buf_offset_abs_mv = $offset_abs_mv"
echo "buf_rail_drop_v = $rail_drop"
echo "buf_span_rep_v = $span_rep"
echo "buf_fvce_rest_v = $fvce_rest"
echo "buf_fvce_max_v = $fv_max"
echo "buf_fvce_min_v = $fv_min"
echo "buf_rdiff_ohm = $rdiff"
echo "buf_half_err_pct = $half_err_pct"
echo "buf_iy_ma = $iy_ma"
echo "buf_f3db_mhz = $&f3db_mhz"
.endc
.end
