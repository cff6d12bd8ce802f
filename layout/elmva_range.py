# ======================================================================================================================
# elmva_range.py: tail sinks in common centroid and range switches, drawn from the kit's MOS PCells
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

# ---- sinks: two rows of two-finger units (w = 8 um, 4 um a finger, l = 2 um), XMS1 'A' and XMS2 'B' ------------------
# Each column holds one unit of each; ABBA along a row and its mirror in the other: both centroids at the array's
# centre. 'D' is a dummy unit with every terminal on VEE, at both ends of each row.
ROWS = ["DABBAABBAABD", "DBAABBAABBAD"]
UNIT = {"A": "S1", "B": "S2"}
U_W, U_L, U_NG = 8.0, 2.0, 2
PITCH = 6.26                 # unit pitch: 5.06 um of active and 1.2 um between
ROW_Y = (1.8, 7.2)           # active bottoms: rows 4 um tall, their gates meeting in one poly bar between them
TRK = {0: {"S1": 3.0, "S2": 4.6}, 1: {"S1": 10.0, "S2": 8.4}}   # drain tracks over each row (mirror images)
TIE_Y = {"bottom": (0.0, 0.8), "top": (12.2, 13.0), "switch": (22.4, 23.2)}
TIE_X = 1.0                  # width of the side ties
# ---- range switches: ng = 8, w = 40 um, l = 0.45 um, the + and - of each range side by side --------------------------
SW_W, SW_L, SW_NG = 40.0, 0.45, 8
SW_Y = 15.0                  # active bottom; the gate bar above, Metal2 tracks S (low) and T (high) over the active
SW = [("XMH1", "T1H", "RNG", "S1"), ("XMH2", "T2H", "RNG", "S2"),
      ("XML1", "T1L", "RNGB", "S1"), ("XML2", "T2L", "RNGB", "S2")]
SW_GAP = 2.0                 # between the switches of a range
RANGE_GAP = 6.0              # between the two ranges
TW = 0.38                    # Metal2 and Metal3 line width (under the 0.39 um wide rule)
VIA = 0.19
PORT_TOP = 25.0              # the T lines end above the switch tie

L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "TGO": (44, 0),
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

    def via2(self, x, y):
        h = VIA / 2
        self.box("V2", x - h, y - h, x + h, y + h)
        self.box("M2", x - 0.2, y - TW / 2, x + 0.2, y + TW / 2)
        self.box("M3", x - TW / 2, y - 0.2, x + TW / 2, y + 0.2)

    def mos(self, w, l, ng, x, y):
        """An nmosHV PCell at active corner (x, y); returns its Metal1 strip centres, gates and active box."""
        cell = self.ly.create_cell("nmosHV", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        act = max((s.dbbox() for s in cell.shapes(self.li["Activ"]).each()), key=lambda b: b.area())
        gates = sorted((x + s.dbbox().left, x + s.dbbox().right) for s in cell.shapes(self.li["GatPoly"]).each())
        strips = sorted({round(x + s.dbbox().center().x, 3) for s in cell.shapes(self.li["M1"]).each()})
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return {"strips": strips, "gates": gates, "x0": x, "x1": x + act.right, "y0": y, "y1": y + act.top}

    def gate_bar(self, x0, x1, y0, y1, yc):
        """Poly bar from x0 to x1 over y0..y1, a row of contacts at yc, Metal1 over them."""
        self.box("GatPoly", x0, y0, x1, y1)
        n = int((x1 - x0 - 0.36) / 0.5) + 1
        for k in range(n):
            cx = x0 + 0.18 + 0.5 * k
            self.box("Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        self.box("M1", x0 + 0.05, yc - 0.2, x1 - 0.05, yc + 0.2)

    def tie(self, x0, y0, x1, y1, cy0=None, cy1=None):
        """Substrate tie: p+ active under Metal1, contacts on a 0.5 um pitch 0.07 um inside the active (between
        cy0 and cy1 where given, so that crossing ties share none)."""
        self.box("M1", x0, y0, x1, y1)
        self.box("Activ", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        self.box("pSD", x0, y0, x1, y1)
        cy0 = y0 + 0.17 if cy0 is None else cy0
        cy1 = y1 - 0.17 if cy1 is None else cy1
        nx = int((x1 - x0 - 0.5) / 0.5) + 1
        ny = int((cy1 - cy0 - 0.16) / 0.5) + 1
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + 0.17 + 0.5 * i, cy0 + 0.5 * j
                self.box("Cont", cx, cy, cx + 0.16, cy + 0.16)


def centroids():
    """Each sink's centroid (um) from the array's centre, over its units."""
    out = {}
    for ch in "AB":
        pts = [(j, i) for i, r in enumerate(ROWS) for j, c in enumerate(r) if c == ch]
        xm, ym = (len(ROWS[0]) - 1) / 2, (len(ROWS) - 1) / 2
        out[UNIT[ch]] = (PITCH * (sum(p[0] for p in pts) / len(pts) - xm), sum(p[1] for p in pts) / len(pts) - ym)
    return out


def build(path):
    d = Drawing("elmva_range")
    x_left = TIE_X + 1.2
    ncol = len(ROWS[0])
    width = x_left + PITCH * ncol - 1.2 + 1.2 + TIE_X
    xc = width / 2
    # ---- sink array --------------------------------------------------------------------------------------------------
    for i, row in enumerate(ROWS):
        span = {"S1": [], "S2": []}
        for j, ch in enumerate(row):
            u = d.mos(U_W, U_L, U_NG, x_left + PITCH * j, ROW_Y[i])
            s0, dr, s1 = u["strips"]
            # sources (and a dummy's drain) to the tie beyond the row's far edge
            to_tie = [s0, s1] + ([dr] if ch == "D" else [])
            for x in to_tie:
                if i == 0:
                    d.box("M1", x - 0.08, TIE_Y["bottom"][1] - 0.1, x + 0.08, u["y0"] + 0.1)
                else:
                    d.box("M1", x - 0.08, u["y1"] - 0.1, x + 0.08, TIE_Y["top"][0] + 0.1)
            if ch == "D":
                continue
            y = TRK[i][UNIT[ch]]
            d.via1(dr, y)
            span[UNIT[ch]].append(dr)
        for net, xs in span.items():
            d.box("M2", min(xs) - 0.2, TRK[i][net] - TW / 2, max(xs) + 0.2, TRK[i][net] + TW / 2)
    # gates: one poly bar between the rows over the active columns (VBN), one a dummy column (VEE)
    g0 = ROW_Y[0] + U_W / U_NG + 0.18
    g1 = ROW_Y[1] - 0.18
    yc = (g0 + g1) / 2
    first = x_left + PITCH * 1
    last = x_left + PITCH * (ncol - 2) + 5.06
    d.gate_bar(first + 0.34, last - 0.34, g0, g1, yc)
    d.pin("M1", "VBN", first + 0.4, yc - 0.2, first + 1.4, yc + 0.2)
    for j, side in ((0, -1), (ncol - 1, 1)):
        x0 = x_left + PITCH * j
        d.gate_bar(x0 + 0.34, x0 + 4.72, g0, g1, yc)
        if side < 0:
            d.box("M1", 0.0, yc - 0.2, x0 + 1.0, yc + 0.2)
        else:
            d.box("M1", x0 + 4.0, yc - 0.2, width, yc + 0.2)

    # ---- switches ----------------------------------------------------------------------------------------------------
    sw_w = 6.94
    total = 4 * sw_w + 2 * SW_GAP + RANGE_GAP
    xs = [xc - total / 2, xc - total / 2 + sw_w + SW_GAP]
    xs += [xs[1] + sw_w + RANGE_GAP, xs[1] + 2 * sw_w + RANGE_GAP + SW_GAP]
    gates = {}
    for (name, t, g, s), x in zip(SW, xs):
        u = d.mos(SW_W, SW_L, SW_NG, x, SW_Y)
        ys, yt = SW_Y + 1.2, SW_Y + 3.8
        for k, xst in enumerate(u["strips"]):
            d.via1(xst, ys if k % 2 == 0 else yt)
        d.box("M2", u["strips"][0] - 0.2, ys - TW / 2, u["strips"][-1] + 0.2, ys + TW / 2)
        d.box("M2", u["strips"][1] - 0.2, yt - TW / 2, u["strips"][-2] + 0.2, yt + TW / 2)
        gy0 = u["y1"] + 0.18
        gates.setdefault(g, []).append((u["gates"][0][0], u["gates"][-1][1], gy0))
        # source: Metal3 down over both sink rows to its own drain tracks; T: Metal3 up to the port
        k = 2 if s == "S1" else 5
        xsrc = round((u["strips"][k] + u["strips"][k + 1]) / 2, 3)
        d.via2(xsrc, ys)
        d.box("M3", xsrc - TW / 2, TRK[0][s] - 0.2, xsrc + TW / 2, ys + 0.2)
        for i in (0, 1):
            d.via2(xsrc, TRK[i][s])
        xt = round((u["strips"][4] + u["strips"][5]) / 2, 3)
        d.via2(xt, yt)
        d.box("M3", xt - TW / 2, yt - 0.2, xt + TW / 2, PORT_TOP)
        d.pin("M3", t, xt - TW / 2, PORT_TOP - 1.0, xt + TW / 2, PORT_TOP)
    # each range's gate bar runs over both of its switches; Metal1 over the contacts is the RNG / RNGB port
    for g, bars in gates.items():
        x0 = min(b[0] for b in bars)
        x1 = max(b[1] for b in bars)
        gy0 = bars[0][2]
        d.gate_bar(x0, x1, gy0, gy0 + 0.6, gy0 + 0.3)
        d.pin("M1", g, x0 + 0.1, gy0 + 0.1, x0 + 1.1, gy0 + 0.5)

    # ---- substrate ties: bottom, between sinks and switches, above the switches, and both sides ----------------------
    for key in ("bottom", "top", "switch"):
        y0, y1 = TIE_Y[key]
        d.tie(0.0, y0, width, y1)
    keys = ("bottom", "top", "switch")
    for a, b in zip(keys, keys[1:]):
        for x0 in (0.0, width - TIE_X):
            d.tie(x0, TIE_Y[a][0], x0 + TIE_X, TIE_Y[b][1], TIE_Y[a][1] + 0.2, TIE_Y[b][0] - 0.2)
    d.pin("M1", "VEE", 0.0, TIE_Y["bottom"][0], 1.0, TIE_Y["bottom"][1])
    d.box("TGO", -0.6, TIE_Y["bottom"][0] - 0.6, width + 0.6, TIE_Y["switch"][1] + 0.6)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_range: {bb.width():.1f} x {bb.height():.1f} um -> {path}")
    for net, (dx, dy) in centroids().items():
        print(f"  sink {net} centroid {dx:+.3f} um, {dy:+.3f} rows from the array centre")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_range.gds")
