# ======================================================================================================================
# elmva_core.py: gain cell drawn from the kit's npn13G2 and rsil PCells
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

# ---- grid and track positions (um, from a unit's emitter centre) -----------------------------------------------------
# Unit rings abut into a Metal1-covered grid on VEE: every N+ area within 3 um of a tie (LU.b asks 20 um).
# Collector and base on Metal1 strips, emitter on Metal2; Metal3 tracks a row, Metal4 trunks in the side channels.
PX, PY = 6.30, 6.71          # unit pitch: the PCell's Activ rings abut (6.3 x 6.71 um outer)
RING_X, RING_Y0, RING_Y1 = 3.15, -3.13, 3.58   # outer edge of a unit's substrate ring
WALL = 0.50                  # ring width
C_SLOTS = (1.60, 2.90)       # collector tracks, above the unit (1.0 um apart: IOP/ION coupling)
B_SLOTS = (-1.60, -2.90)     # base tracks, below
E_SLOTS = (-0.42, 0.38)      # emitter tracks, over the emitter's Metal2
TW = 0.30                    # Metal3 track width (thin against capacitance, under the 0.39 um wide rule)
KW = 0.36                    # Metal4 trunk width
KP0, KPITCH = 1.0, 1.0       # first trunk 1 um outside the array, then 1 um apart
VIA = 0.19                   # Via1-Via4 and their landing: 0.05 um on the long sides
PAD = 0.40                   # intermediate metal pad (0.16 um2 >= 0.144 um2 Mn.d)
DM_X, DM_Y = -2.15, 2.20     # a dummy's Metal1 bar and its Via1 onto the dummy net DM's Metal2 line
DM_GAP = 9.0                 # band between the input array and the diodes for DM's bleed
DM_RES = (0.5, 61.0, 3)      # bleed rhigh: w, l a segment, segments (about 0.5 Mohm)

L = {  # (layer, datatype)
    "Activ": (1, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "M1pin": (8, 2), "M2pin": (10, 2), "M3pin": (30, 2), "M4pin": (50, 2),
    "M1txt": (8, 25), "M2txt": (10, 25), "M3txt": (30, 25), "M4txt": (50, 25),
}
METAL = ["M1", "M2", "M3", "M4"]
VIAS = ["V1", "V2", "V3"]

# ---- arrays: one letter a unit, '.' a dummy (a diode on DM); each array in a ring of dummies -------------------------
# Stacked: input pairs (bottom), diodes, quad (top). Nets of the + side leave left, of the - side right: same wire.
# name: collector, base, emitter, channel side of each ('L' or 'R')
UNITS = {
    "A": ("Q1H", "CP", "INP", "T1H"), "B": ("Q2H", "CN", "INN", "T2H"),
    "a": ("Q1L", "CP", "INP", "T1L"), "b": ("Q2L", "CN", "INN", "T2L"),
    "C": ("D1", "VD", "VD", "DP"), "D": ("D2", "VD", "VD", "DN"),
    "q": ("Q3", "IOP", "KP", "E3"), "r": ("Q4", "ION", "KN", "E4"),
    "s": ("Q5", "IOP", "KN", "E5"), "t": ("Q6", "ION", "KP", "E6"),
}
P_ROW, R_ROW = "ABBAABBAAB", "BAABBAABBA"          # ABBA and its mirror, alternating row by row
ARRAYS = [  # rows bottom to top; channels: net -> (side, trunk index)
    ("input", [".abbaabba.", P_ROW, R_ROW, P_ROW, R_ROW, P_ROW, ".baabbaab."],
     {"CP": ("L", 0), "INP": ("L", 1), "T1H": ("L", 2), "T1L": ("L", 3),
      "CN": ("R", 0), "INN": ("R", 1), "T2H": ("R", 2), "T2L": ("R", 3)}),
    ("diodes", ["CDDCCDDCCD", "DCCDDCCDDC", "CDDCCDDCCD", "DCCDDCCDDC", "CDDCCDDCCD"],
     {"VD": ("LR", 0), "DP": ("L", 2), "DN": ("R", 2)}),
    # quad: rows of Q3/Q4 (tail IY1) and of Q5/Q6 (tail IY2), ABBA across, the two row kinds ABBA upward
    # (Q3 and Q6 take the ABBA places, so IOP's units, Q3 and Q5, centre on the array like ION's)
    ("quad", ["qrrqqrrqqr", "tssttsstts", "sttssttsst", "rqqrrqqrrq", "qrrqqrrqqr",
              "tssttsstts", "sttssttsst", "rqqrrqqrrq", "qrrqqrrqqr", "tssttsstts"],
     {"IOP": ("L", 0), "KN": ("L", 1), "E3": ("L", 2), "E5": ("L", 3),
      "ION": ("R", 0), "KP": ("R", 1), "E4": ("R", 2), "E6": ("R", 3)}),
]
# resistors: horizontal rsil strips in bands, RE_lo and RE_hi under the input array, RD1/RD2 between diodes and
# quad, RQ3-RQ6 above the quad (mirror pairs end to end, tails meeting in the middle)
RES = [  # name, w, l a segment, segments, left end, right end, band (its height follows the array stack)
    ("RE_lo", 1.0, 80.4, 5, "T1L", "T2L", "re_lo"),   # 402 um in five 80.4 um strips (PCell serial segments)
    ("RE_hi", 2.0, 49.0, 1, "T1H", "T2H", "re_hi"),
    ("RD1", 2.0, 56.0, 1, "DP", "KP", "rd1"), ("RD2", 2.0, 56.0, 1, "KN", "DN", "rd2"),
    ("RQ3", 2.0, 27.5, 1, "E3", "IY1", "rq34"), ("RQ4", 2.0, 27.5, 1, "IY1", "E4", "rq34"),
    ("RQ5", 2.0, 27.5, 1, "E5", "IY2", "rq56"), ("RQ6", 2.0, 27.5, 1, "IY2", "E6", "rq56"),
]
PORTS = "VD INP INN CP CN KP KN T1H T2H T1L T2L IY1 IY2 IOP ION VEE".split()
INNER = "DP DN E3 E4 E5 E6".split()


def snap(v):
    """v on the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


# ---- common-centroid report ------------------------------------------------------------------------------------------
def centroids(rows, letters):
    """Each letter's centroid in um from the grid's centre; a missing letter or a ragged grid raises ValueError."""
    if not rows or len({len(r) for r in rows}) != 1:
        raise ValueError("grid rows must be present and of one length")
    xm, ym = (len(rows[0]) - 1) / 2, (len(rows) - 1) / 2
    out = {}
    for ch in letters:
        pts = [(j, i) for i, r in enumerate(rows) for j, c in enumerate(r) if c == ch]
        if not pts:
            raise ValueError(f"no unit of {ch!r} in the grid")
        out[ch] = (PX * (sum(p[0] for p in pts) / len(pts) - xm), PY * (sum(p[1] for p in pts) / len(pts) - ym))
    return out


def centroid_report():
    """Lines giving each matched group's centroid offset, as the datasheet quotes them."""
    lines = []
    for name, rows, _ in ARRAYS:
        letters = sorted({c for r in rows for c in r if c != "."})
        for ch, (dx, dy) in centroids(rows, letters).items():
            lines.append(f"  {name:7s} {UNITS[ch][0]:4s} centroid {dx:+.3f} {dy:+.3f} um from the array centre")
    return lines


# ---- drawing ---------------------------------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("elmva_core")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.npn = self.ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
        self.trunks = {}   # net -> list of (x, y0, y1)

    def box(self, lay, x0, y0, x1, y1):
        self.top.shapes(self.li[lay]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, lay, name, x, y):
        self.top.shapes(self.li[lay]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

    def via(self, lay, x, y):
        h = VIA / 2
        self.box(lay, x - h, y - h, x + h, y + h)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo to metal hi at (x, y), with 0.4 um pads on the metals between."""
        for k in range(METAL.index(lo), METAL.index(hi)):
            self.via(VIAS[k], x, y)
            if k > METAL.index(lo):
                self.box(METAL[k], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def unit(self, x, y, dummy):
        self.top.insert(pya.DCellInstArray(self.npn.cell_index(), pya.DTrans(pya.DVector(x, y))))
        # substrate ring: Metal1 over the PCell's p+ ring, contacts along each wall (0.5 um pitch)
        x0, x1, y0, y1 = x - RING_X, x + RING_X, y + RING_Y0, y + RING_Y1
        self.box("M1", x0, y0, x0 + WALL, y1)
        self.box("M1", x1 - WALL, y0, x1, y1)
        self.box("M1", x0, y0, x1, y0 + WALL)
        self.box("M1", x0, y1 - WALL, x1, y1)
        for k in range(13):
            for cx in (x0 + WALL / 2, x1 - WALL / 2):
                self.box("Cont", cx - 0.08, y - 2.93 + 0.5 * k, cx + 0.08, y - 2.77 + 0.5 * k)
        for k in range(10):
            for cy in (y0 + WALL / 2, y1 - WALL / 2):
                self.box("Cont", x - 2.48 + 0.5 * k, cy - 0.08, x - 2.32 + 0.5 * k, cy + 0.08)
        if dummy:  # a diode on DM: collector and base joined on Metal1 up to DM's Metal2, emitter on the ring (VEE)
            xb = x + DM_X
            self.box("M1", xb - 0.15, y + 1.01, x - 0.9, y + 1.25)
            self.box("M1", xb - 0.15, y - 1.26, x - 0.95, y - 1.02)
            self.box("M1", xb - 0.15, y - 1.26, xb + 0.15, y + DM_Y + 0.15)
            self.via("V1", xb, y + DM_Y)
            self.box("M2", xb - 0.15, y + DM_Y - 0.15, xb + 0.15, y + DM_Y + 0.15)
            self.box("M1", x + 0.3, y - 0.25, x + RING_X - WALL, y + 0.25)

    def tap(self, x, y, term, slot):
        """A unit's terminal to its Metal3 track at height slot (relative to the unit)."""
        if term == "E":
            self.via("V2", x, y + slot)
            return
        yv = y + (1.13 if term == "C" else -1.14)
        self.via("V1", x, yv)
        yend = y + slot + (0.15 if term == "C" else -0.15)
        ystart = yv - 0.10 if term == "C" else yv + 0.10
        self.box("M2", x - 0.145, ystart, x + 0.145, yend)
        self.via("V2", x, y + slot)

    def trunk(self, net, x, ya, yb):
        self.trunks.setdefault(net, []).append((x, min(ya, yb), max(ya, yb)))

    def strap(self, net, xt, y, xr):
        """Metal4 trunk at xt down to Metal3 at y, across to a resistor's Metal1 end at xr."""
        self.via("V3", xt, y)
        self.box("M3", xt, y - TW / 2, xr, y + TW / 2)
        self.box("M3", xt - 0.15 * (1 if xr > xt else -1), y - TW / 2, xt, y + TW / 2)
        self.stack(xr, y, "M1", "M3")
        self.box("M3", xr - 0.2, y - TW / 2, xr + 0.2, y + TW / 2)


# ---- the core --------------------------------------------------------------------------------------------------------
def build(path):
    d = Drawing()
    cols = 12
    width = cols * PX
    xc = width / 2
    chan = {"L": lambda k: -KP0 - KPITCH * k, "R": lambda k: width + KP0 + KPITCH * k}
    res_y = {"re_lo": 0.0, "re_hi": 11.0}
    y = 15.0
    bottoms = []
    dm_y = []
    for name, rows, channels in ARRAYS:
        grid = ["." * cols] + ["." + r + "." for r in rows] + ["." * cols]
        bottoms.append(y)
        ymin, ymax = {}, {}
        for i, row in enumerate(grid):
            yu = y - RING_Y0 + PY * i
            nets = {"C": [], "B": [], "E": []}
            for ch in row:
                if ch != ".":
                    _, c, b, e = UNITS[ch]
                    for t, n in (("C", c), ("B", b), ("E", e)):
                        if n not in nets[t]:
                            nets[t].append(n)
            slot = {}
            for t, slots in (("C", C_SLOTS), ("B", B_SLOTS), ("E", E_SLOTS)):
                ns = sorted(nets[t])
                if i % 2:
                    ns.reverse()
                for n, s in zip(ns, slots):
                    slot[(t, n)] = s
            span = {}
            # DM on Metal2: a line over each run of dummies from either end of the row
            lrun = len(row) - len(row.lstrip("."))
            rrun = len(row) - len(row.rstrip("."))
            spans = [(0, len(row) - 1)] if lrun == len(row) else [(0, lrun - 1), (len(row) - rrun, len(row) - 1)]
            for j0, j1 in spans:
                d.box("M2", RING_X + PX * j0 + DM_X - 0.15, yu + DM_Y - 0.15, RING_X + PX * j1 + DM_X + 0.15, yu + DM_Y + 0.15)
            dm_y.append(yu + DM_Y)
            for j, ch in enumerate(row):
                xu = RING_X + PX * j
                d.unit(xu, yu, ch == ".")
                if ch == ".":
                    continue
                _, c, b, e = UNITS[ch]
                for t, n in (("C", c), ("B", b), ("E", e)):
                    s = slot[(t, n)]
                    d.tap(xu, yu, t, s)
                    lo, hi = span.get((t, n), (xu, xu))
                    span[(t, n)] = (min(lo, xu), max(hi, xu))
            for (t, n), (lo, hi) in span.items():
                yt = yu + slot[(t, n)]
                side, k = channels[n]
                x0, x1 = lo - 0.2, hi + 0.2
                for sd in side:
                    xt = chan[sd](k)
                    d.via("V3", xt, yt)
                    x0, x1 = min(x0, xt - 0.15), max(x1, xt + 0.15)
                    ymin[(n, sd)] = min(ymin.get((n, sd), yt), yt)
                    ymax[(n, sd)] = max(ymax.get((n, sd), yt), yt)
                d.box("M3", x0, yt - TW / 2, x1, yt + TW / 2)
        for (n, sd), lo in ymin.items():
            d.trunk(n, chan[sd](channels[n][1]), lo, ymax[(n, sd)])
        y += len(grid) * PY
        if name == "input":
            res_y["dm"] = y + 1.5
            y += DM_GAP
        if name == "diodes":
            res_y["rd1"], res_y["rd2"] = y + 2.0, y + 6.0
            y += 10.0
    res_y["rq34"], res_y["rq56"] = y + 2.0, y + 6.0

    # DM: Metal2 lines down the outer columns, over every array's dummies
    xdm = (RING_X + DM_X, RING_X + PX * (cols - 1) + DM_X)
    for xl in xdm:
        d.box("M2", xl - 0.15, min(dm_y) - 0.15, xl + 0.15, max(dm_y) + 0.15)

    # resistors: horizontal strips centred on the arrays; trunks run to each end, or a Metal1 bar joins two ends
    ends = {}
    pos = {"RQ3": xc - 2.3, "RQ5": xc - 2.3, "RQ4": xc + 2.3, "RQ6": xc + 2.3}   # right end / left end of a pair
    for name, w, lseg, nseg, na, nb, band in RES:
        yb = res_y[band]
        if name in ("RQ3", "RQ5"):
            xl = pos[name] - lseg
        elif name in ("RQ4", "RQ6"):
            xl = pos[name]
        else:
            xl = xc - lseg / 2
        cell = d.ly.create_cell("rsil", "SG13_dev", {"w": f"{w:g}u", "l": f"{lseg:g}u",
                                                      "NumberOfSegments": nseg, "SegmentSpacing": "2u"})
        # R90 turns the PCell's vertical strips horizontal, stacked upward; its ends are the pins of the first
        # segment (right, lowest) and of the last (left, highest)
        tr = pya.DCplxTrans(1, 90, False, xl + lseg, yb)
        d.top.insert(pya.DCellInstArray(cell.cell_index(), tr))
        pins = [tr * s.dbbox() for s in cell.shapes(d.li["M1pin"]).each()]
        a = max((p for p in pins if p.center().x < xl), key=lambda p: p.center().y)
        b = min((p for p in pins if p.center().x > xl + lseg), key=lambda p: p.center().y)
        ends[(name, "a")] = (na, snap(a.center().x), snap(a.center().y))
        ends[(name, "b")] = (nb, snap(b.center().x), snap(b.center().y))
    # the dummies' bleed from VD: rhigh in the band between the input array and the diodes
    w, lseg, nseg = DM_RES
    yb = res_y["dm"]
    xl = xc - lseg / 2
    cell = d.ly.create_cell("rhigh", "SG13_dev", {"w": f"{w:g}u", "l": f"{lseg:g}u",
                                                   "NumberOfSegments": nseg, "SegmentSpacing": "2u"})
    tr = pya.DCplxTrans(1, 90, False, xl + lseg, yb)
    d.top.insert(pya.DCellInstArray(cell.cell_index(), tr))
    pins = [tr * sh.dbbox() for sh in cell.shapes(d.li["M1pin"]).each()]
    pa = max((p for p in pins if p.center().x < xl), key=lambda p: p.center().y)
    pb = min((p for p in pins if p.center().x > xl + lseg), key=lambda p: p.center().y)
    xa, ya = snap(pa.center().x), snap(pa.center().y)
    xb_, yb_ = snap(pb.center().x), snap(pb.center().y)
    d.via("V1", xa, ya)
    d.box("M2", xdm[0] - 0.15, ya - 0.15, xa + 0.2, ya + 0.15)
    xt = chan["R"](0)
    d.strap("VD", xt, yb_, xb_)
    d.trunk("VD", xt, yb_, yb_)

    side_of = {}
    for _, _, channels in ARRAYS:
        for n, (sd, k) in channels.items():
            side_of[n] = (sd, k)
    for (name, _), (net, xr, yr) in ends.items():
        if net in ("IY1", "IY2"):
            continue
        sd, k = side_of[net]
        xt = chan[sd](k)
        d.strap(net, xt, yr, xr)
        d.trunk(net, xt, yr, yr)
    for net, a, b in (("IY1", "RQ3", "RQ4"), ("IY2", "RQ5", "RQ6")):
        _, xa, ya = ends[(a, "b")]
        _, xb, _ = ends[(b, "a")]
        d.box("M1", xa - 0.13, ya - 0.98, xb + 0.13, ya + 0.98)
        d.box("M1pin", xa, ya - 0.5, xb, ya + 0.5)
        d.text("M1pin", net, (xa + xb) / 2, ya)

    # trunks: one Metal4 line a net and side, over all its tracks and straps; labels on them
    labelled = set()
    for net, segs in d.trunks.items():
        by_x = {}
        for x, y0, y1 in segs:
            lo, hi = by_x.get(x, (y0, y1))
            by_x[x] = (min(lo, y0), max(hi, y1))
        for x, (y0, y1) in by_x.items():
            d.box("M4", x - KW / 2, y0 - 0.2, x + KW / 2, y1 + 0.2)
            if net in labelled:
                continue
            labelled.add(net)
            ym = snap((y0 + y1) / 2)
            if net in PORTS:
                d.box("M4pin", x - KW / 2, ym - 0.5, x + KW / 2, ym + 0.5)
                d.text("M4pin", net, x, ym)
            else:
                d.text("M4txt", net, x, ym)

    # VEE: a Metal1 spine left of the channels, joined to each array's ring grid at its bottom wall
    xs = chan["L"](4) - 2.0
    d.box("M1", xs - 0.5, bottoms[0], xs + 0.5, bottoms[-1] + 0.5)
    for yb in bottoms:
        d.box("M1", xs, yb, 0.5, yb + WALL)
    d.box("M1pin", xs - 0.5, bottoms[0], xs + 0.5, bottoms[0] + 1.0)
    d.text("M1pin", "VEE", xs, bottoms[0] + 0.5)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_core: {bb.width():.1f} x {bb.height():.1f} um -> {path}")
    print("\n".join(centroid_report()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_core.gds")
