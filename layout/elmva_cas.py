# ======================================================================================================================
# elmva_cas.py: input cascodes side by side and mirrored, gate divider's rhigh meanders, drawn from the kit's PCells
# ======================================================================================================================
import os
import sys

K = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(K, "python"))
sys.path.insert(0, os.path.join(K, "python/pycell4klayout-api/source/python"))
import pya  # noqa: E402

TECH = pya.Technology.create_technology("sg13g2")
TECH.load(os.path.join(K, "tech/sg13g2.lyt"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# ---- cascodes: XMCP left, XMCN its mirror image about the gap between them (um) ---------------------------------------
# One nmosHV PCell each, w = 480 um in 48 fingers of 10 um: 49 strips, the 25 sources (CP/CN) outermost. Each strip
# drops a Via1 onto two Metal2 tracks of its net across the device; the tracks end on a vertical Metal2 bar, the
# sources' bar outside (CP left, CN right), the drains' in the gap (KP, KN); all four bars end in pins at the bottom.
CAS_W, CAS_L, CAS_NG = 480.0, 0.45, 48
TIE_X = 1.0                  # side tie width
XL = TIE_X + 1.2             # XMCP's active left edge
Y0 = 1.8                     # cascodes' active bottom
GAP = 4.0                    # between the two cascodes' actives: the KP and KN bars
S_TRK, D_TRK = (1.6, 6.2), (3.9, 8.5)   # source and drain tracks over the active, from Y0
TRK_W = 0.8                  # Metal2 track and bar width: two tracks carry the 1 mA of full steer
BAR_OFF = 0.9                # bar centre beyond the active edge
PIN_Y = (-1.0, 0.0)          # the bars' pins, below the bottom tie
TIE = {"bottom": (0.0, 0.8), "top": (13.8, 14.6)}
# ---- divider, follower, mirror: one row above the top tie, a routing channel between (um) ----------------------------
R2 = 18.2                    # the row's active bottoms and the resistors' body bottoms
SLOT = {"G": R2 - 2.9, "M": R2 - 2.3, "PD": R2 - 1.7}   # Metal2 channel lines; Metal3 drops onto them
XRM = (3.0, 9.0, 4)          # XRMP / XRMN: rhigh w = 0.5 um, 4 segments of 9 um (36 um), XRMN the mirror image
XRM_GAP = 3.0                # between the two meanders' inner segments (M between them)
XMF_X = 23.0                 # follower, in its own NWell on G
XMPD_X, XMPS_X = 31.0, 35.0  # mirror diode and source, sources inner, one NWell on VCC
XR1 = (42.0, 10.0, 8)        # XR1: rhigh w = 0.5 um, 8 segments of 10 um (80 um)
XMR1_X = 59.5                # R1's foot switch
NTAP_Y = (R2 + 3.0, R2 + 3.8)   # NWell tie strips above the pmos
NW_M = 1.0                   # NWell beyond a pmos active and a tie strip
VIA = 0.19
PORTS = "VCC INP INN CP CN KP KN ENH VEE".split()

L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "M1pin": (8, 2), "M2pin": (10, 2), "M3pin": (30, 2),
}


class Drawing:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}

    def box(self, lay, x0, y0, x1, y1):
        self.top.shapes(self.li[lay]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pin(self, lay, name, x0, y0, x1, y1):
        self.box(lay + "pin", x0, y0, x1, y1)
        at = pya.DTrans(pya.DVector((x0 + x1) / 2, (y0 + y1) / 2))
        self.top.shapes(self.li[lay + "pin"]).insert(pya.DText(name, at))

    def via1(self, x, y):
        h = VIA / 2
        self.box("V1", x - h, y - h, x + h, y + h)
        self.box("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("M2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        h = VIA / 2
        self.box("V2", x - h, y - h, x + h, y + h)
        self.box("M2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("M3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def drop(self, x, y, slot):
        """Metal1 point (x, y) up to Metal3 and down to its channel line at height slot (a short drop also on Metal2,
        so that its two via pads leave no notch)."""
        self.via1(x, y)
        self.via2(x, y)
        self.box("M3", x - 0.2, min(y, slot), x + 0.2, max(y, slot))
        if abs(y - slot) < 1.0:
            self.box("M2", x - 0.2, min(y, slot), x + 0.2, max(y, slot))
        self.via2(x, slot)

    def vline(self, x, ya, yb, w=0.16):
        self.box("M1", x - w / 2, ya, x + w / 2, yb)

    def place(self, pcell, params, x, y, flip=False):
        """A PCell with its origin at (x, y), mirrored about its own active's vertical axis when flip; returns the
        transformed shapes of each layer as boxes."""
        cell = self.ly.create_cell(pcell, "SG13_dev", params)
        act = [s.dbbox() for s in cell.shapes(self.li["Activ"]).each()]
        body = [s.dbbox() for s in cell.shapes(self.ly.layer(128, 0)).each()]   # PolyRes: a resistor's bodies
        right = max(b.right for b in (act or body))
        tr = pya.DTrans(pya.DTrans.M90, pya.DVector(x + right, y)) if flip else pya.DTrans(pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), tr))
        out = {}
        for k in ("Activ", "GatPoly", "M1"):
            out[k] = [tr * s.dbbox() for s in cell.shapes(self.li[k]).each()]
        out["body"] = sorted((tr * b for b in body), key=lambda b: b.left)
        return out

    def mos(self, pcell, w, l, ng, x, y, flip=False):
        """A MOS PCell; returns its strips' centres (left to right), gates (x0, x1) and active box."""
        sh = self.place(pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y, flip)
        act = max(sh["Activ"], key=lambda b: b.area())
        strips = sorted({round(b.center().x, 3) for b in sh["M1"] if b.height() >= w / ng - 0.01})
        gates = sorted((round(b.left, 3), round(b.right, 3)) for b in sh["GatPoly"])
        return {"strips": strips, "gates": gates, "x0": act.left, "x1": act.right, "y0": act.bottom, "y1": act.top}

    def res(self, w, lseg, nseg, x, y, flip=False):
        """An rhigh meander of nseg serial segments standing on y; returns its two end contacts' centres (both at
        the bottom for an even nseg), first segment's first."""
        sh = self.place("rhigh", {"w": f"{w:g}u", "l": f"{lseg:g}u", "NumberOfSegments": nseg,
                                  "SegmentSpacing": "2u"}, x, y, flip)
        b = sh["body"]
        ends = (b[-1], b[0]) if flip else (b[0], b[-1])
        return [(round(e.center().x, 3), round(y - 0.28, 3)) for e in ends]

    def gate_bar(self, x0, x1, y0, y1, yc):
        """Poly bar from x0 to x1 over y0..y1, a row of contacts at yc, Metal1 over them."""
        self.box("GatPoly", x0, y0, x1, y1)
        n = int((x1 - x0 - 0.36) / 0.5) + 1
        for k in range(n):
            cx = x0 + 0.18 + 0.5 * k
            self.box("Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        self.box("M1", x0 + 0.05, yc - 0.2, x1 - 0.05, yc + 0.2)

    def gate_contact(self, dev, side):
        """Poly pad with one contact 0.55 um beyond the active edge on side ('top' or 'bottom'); its centre."""
        g0, g1 = dev["gates"][0]
        xg, gl = (g0 + g1) / 2, g1 - g0
        yc = dev["y1"] + 0.55 if side == "top" else dev["y0"] - 0.55
        hp = max(0.15, gl / 2)
        self.box("GatPoly", g0, dev["y1"] if side == "top" else dev["y0"], g1, yc)
        self.box("GatPoly", xg - hp, yc - 0.15, xg + hp, yc + 0.15)
        self.box("Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
        self.box("M1", xg - 0.08, yc - 0.13, xg + 0.08, yc + 0.13)
        return xg, yc

    def tie(self, x0, y0, x1, y1, cy0=None, cy1=None, p=True):
        """Tie strip: active under Metal1 (p+ on the substrate, n+ in an NWell where not p), contacts on a 0.5 um
        pitch 0.07 um inside the active (between cy0 and cy1 where given, so that crossing ties share none)."""
        self.box("M1", x0, y0, x1, y1)
        self.box("Activ", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        if p:
            self.box("pSD", x0, y0, x1, y1)
        cy0 = y0 + 0.17 if cy0 is None else cy0
        cy1 = y1 - 0.17 if cy1 is None else cy1
        nx = int((x1 - x0 - 0.5) / 0.5) + 1
        ny = int((cy1 - cy0 - 0.16) / 0.5) + 1
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + 0.17 + 0.5 * i, cy0 + 0.5 * j
                self.box("Cont", cx, cy, cx + 0.16, cy + 0.16)


def build(path):
    d = Drawing("elmva_cas")
    # ---- cascodes ----------------------------------------------------------------------------------------------------
    cp = d.mos("nmosHV", CAS_W, CAS_L, CAS_NG, XL, Y0)
    xb = cp["x1"] + GAP
    cn = d.mos("nmosHV", CAS_W, CAS_L, CAS_NG, xb, Y0, flip=True)
    width = cn["x1"] + 1.2 + TIE_X
    for dev, s_net, d_net, out in ((cp, "CP", "KP", -1), (cn, "CN", "KN", 1)):
        st = dev["strips"]
        src, drn = st[0::2], st[1::2]
        for x in src:
            for t in S_TRK:
                d.via1(x, Y0 + t)
        for x in drn:
            for t in D_TRK:
                d.via1(x, Y0 + t)
        # sources' bar outside, drains' bar in the gap
        xs_bar = dev["x0"] - BAR_OFF if out < 0 else dev["x1"] + BAR_OFF
        xd_bar = dev["x1"] + BAR_OFF if out < 0 else dev["x0"] - BAR_OFF
        h = TRK_W / 2
        for t in S_TRK:
            xa, xz = (xs_bar - h, src[-1] + 0.3) if out < 0 else (src[0] - 0.3, xs_bar + h)
            d.box("M2", xa, Y0 + t - h, xz, Y0 + t + h)
        for t in D_TRK:
            xa, xz = (drn[0] - 0.3, xd_bar + h) if out < 0 else (xd_bar - h, drn[-1] + 0.3)
            d.box("M2", xa, Y0 + t - h, xz, Y0 + t + h)
        for net, xbar, top in ((s_net, xs_bar, S_TRK[-1]), (d_net, xd_bar, D_TRK[-1])):
            d.box("M2", xbar - h, PIN_Y[0], xbar + h, Y0 + top + h)
            d.pin("M2", net, xbar - h, PIN_Y[0], xbar + h, PIN_Y[1])
    # one gate line over both: poly bars above the fingers, Metal1 across the gap
    gy0 = Y0 + CAS_W / CAS_NG + 0.18
    yg = gy0 + 0.3
    for dev in (cp, cn):
        d.gate_bar(dev["gates"][0][0], dev["gates"][-1][1], gy0, gy0 + 0.6, yg)
    d.box("M1", cp["gates"][-1][1] - 1.0, yg - 0.2, cn["gates"][0][0] + 1.0, yg + 0.2)
    # substrate ties: below, above and at both sides of the cascodes
    for key in ("bottom", "top"):
        d.tie(0.0, TIE[key][0], width, TIE[key][1])
    for x0 in (0.0, width - TIE_X):
        d.tie(x0, TIE["bottom"][0], x0 + TIE_X, TIE["top"][1], TIE["bottom"][1] + 0.2, TIE["top"][0] - 0.2)
    d.pin("M1", "VEE", 0.0, TIE["bottom"][0], 1.0, TIE["bottom"][1])
    d.box("TGO", -0.6, TIE["bottom"][0] - 0.6, width + 0.6, TIE["top"][1] + 0.6)

    # ---- divider: XRMP and XRMN mirror images, M between their inner ends --------------------------------------------
    w, lseg, nseg = XRM
    inp, m_a = d.res(0.5, lseg, nseg, w, R2)
    xr = m_a[0] + 0.25 + XRM_GAP
    inn, m_b = d.res(0.5, lseg, nseg, xr, R2, flip=True)
    d.box("M1", m_a[0] - 0.23, m_a[1] - 0.13, m_b[0] + 0.23, m_b[1] + 0.13)
    xm = (m_a[0] + m_b[0]) / 2
    d.vline(xm, m_a[1], m_a[1] - 0.72, 0.21)
    d.drop(xm, m_a[1] - 0.72, SLOT["M"])
    for net, (x, y) in (("INP", inp), ("INN", inn)):
        d.pin("M1", net, x - 0.2, y - 0.12, x + 0.2, y + 0.12)

    # ---- follower XMF in its NWell on G: source and well tie on G, drain to the top tie, gate on M -------------------
    mf = d.mos("pmosHV", 2.0, 2.0, 1, XMF_X, R2)
    gx, gy = d.gate_contact(mf, "bottom")
    xf_gate = gx
    d.vline(gx, gy, gy - 0.45)
    d.drop(gx, gy - 0.45, SLOT["M"])
    s, dr = mf["strips"]
    d.vline(s, R2 + 1.0, NTAP_Y[0] + 0.1)
    d.vline(dr, TIE["top"][1] - 0.1, R2 + 1.0)
    d.tie(mf["x0"] - 0.4, NTAP_Y[0], mf["x1"] + 0.4, NTAP_Y[1], p=False)
    d.box("NWell", mf["x0"] - NW_M - 0.4, R2 - NW_M, mf["x1"] + NW_M + 0.4, NTAP_Y[1] + NW_M)
    # G: the follower's source down to the cascodes' gate line, through the channel
    d.via1(s, R2 + 0.5)
    d.via2(s, R2 + 0.5)
    d.box("M3", s - 0.15, yg, s + 0.15, R2 + 0.5)
    d.via2(s, SLOT["G"])
    d.via2(s, yg)
    d.via1(s, yg)
    xg_lo = s

    # ---- mirror: XMPD (diode, left) and XMPS (right), sources inner on the VCC tie, gates on one PD line below -------
    mpd = d.mos("pmosHV", 2.0, 2.0, 1, XMPD_X, R2)
    mps = d.mos("pmosHV", 2.0, 2.0, 1, XMPS_X, R2)
    ga = d.gate_contact(mpd, "bottom")
    gb = d.gate_contact(mps, "bottom")
    d.box("M1", mpd["strips"][0] - 0.08, ga[1] - 0.13, gb[0] + 0.08, ga[1] + 0.13)
    d.vline(mpd["strips"][0], ga[1], R2 + 1.0)
    for x in (mpd["strips"][1], mps["strips"][0]):
        d.vline(x, R2 + 1.0, NTAP_Y[0] + 0.1)
    x0, x1 = mpd["x0"] - 0.4, mps["x1"] + 0.4
    d.tie(x0, NTAP_Y[0], x1, NTAP_Y[1], p=False)
    d.box("NWell", x0 - NW_M, R2 - NW_M, x1 + NW_M, NTAP_Y[1] + NW_M)
    d.box("TGO", mf["x0"] - NW_M - 0.4, R2 - NW_M, x1 + NW_M, NTAP_Y[1] + NW_M)
    d.pin("M1", "VCC", x0, NTAP_Y[0], x0 + 1.0, NTAP_Y[1])
    xpd = (ga[0] + gb[0]) / 2
    d.vline(xpd, ga[1], ga[1] - 0.6)
    d.drop(xpd, ga[1] - 0.6, SLOT["PD"])
    xg_hi = mps["strips"][1]
    d.drop(xg_hi, R2 + 0.5, SLOT["G"])

    # ---- XR1 meander: PD end left, NR1 end right onto the foot switch's drain ----------------------------------------
    w, lseg, nseg = XR1
    pd_end, nr1_end = d.res(0.5, lseg, nseg, w, R2)
    d.vline(pd_end[0], pd_end[1], pd_end[1] - 0.72, 0.21)
    d.drop(pd_end[0], pd_end[1] - 0.72, SLOT["PD"])
    mr1 = d.mos("nmosHV", 2.0, 0.45, 1, XMR1_X, R2)
    dr, s = mr1["strips"]
    d.box("M1", nr1_end[0] - 0.23, nr1_end[1] - 0.13, dr + 0.08, nr1_end[1] + 0.13)
    d.vline(dr, nr1_end[1] - 0.13, R2 + 1.0)
    d.vline(s, TIE["top"][1] - 0.1, R2 + 1.0)
    gx, gy = d.gate_contact(mr1, "top")
    d.vline(gx, gy, gy + 1.0)
    d.pin("M1", "ENH", gx - 0.08, gy + 0.2, gx + 0.08, gy + 1.0)
    d.box("TGO", mr1["x0"] - 1.0, R2 - 1.0, mr1["x1"] + 1.0, R2 + 4.0)

    # ---- channel lines ---------------------------------------------------------------------------------------------
    for net, xa, xz in (("M", xm, xf_gate), ("G", xg_lo, xg_hi), ("PD", xpd, pd_end[0])):
        y = SLOT[net]
        d.box("M2", min(xa, xz) - 0.2, y - 0.15, max(xa, xz) + 0.2, y + 0.15)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_cas: {bb.width():.1f} x {bb.height():.1f} um -> {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_cas.gds")
