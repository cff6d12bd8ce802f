# ======================================================================================================================
# elmva_bias.py: bias cell drawn from the kit's npn13G2, MOS and resistor PCells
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

# ---- floor plan, bottom to top: resistor bands, the npn13G2 array, nmos rows, pmos rows in one NWell ------------------
# Every net has one Metal4 trunk in a side channel. The array's rows reach it on Metal3 tracks, the MOS rows on Metal2
# tracks, the resistors' ends on Metal3 straps in a slot band under their resistors. Ports labelled on their trunks.
VIA = 0.19                   # Via1-Via3
PAD = 0.40                   # Metal2 or Metal3 pad under a via (0.16 um2 >= 0.144 um2)
KW = 0.36                    # Metal4 trunk width
KP0, KPITCH = 1.5, 1.0       # first trunk 1.5 um outside the widest part, then 1 um apart
TW3 = 0.30                   # Metal3 track and strap width
# npn13G2 unit grid (as the core): rings abut into a Metal1 grid on VEE, every N+ area within 3 um of a tie
PX, PY = 6.30, 6.71
RING_X, RING_Y0, RING_Y1 = 3.15, -3.13, 3.58
WALL = 0.50
C_SLOTS, B_SLOTS, E_SLOTS = (1.60, 2.90), (-1.60, -2.90), (-0.42, 0.38)
JOIN_X = -2.15               # Metal1 bar joining a diode unit's collector and base
VEE_TAP = 1.0                # height of the array's VEE tap over its bottom unit's centre (between tracks)
# MOS rows (as the trim DAC): tie along the foot, units above, gates up; strips drop Via1 onto Metal2 tracks
TIE_H, DEV_GAP, UGAP = 0.6, 0.8, 0.8
SLOT0, SLOT = 0.3, 0.5
TW2 = 0.2
STRIP = 0.29
G_UP, G_TRACK = 0.4, 0.55
ROW_GAP = 0.8
WELL_GAP = 3.0
# resistor bands: straps 0.7 um apart under each band
STRAP0, STRAP_P = 1.6, 0.7
BAND_GAP = 2.5
RES_GAP = 3.0                # between two resistors of a band

L = {  # (layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "M1pin": (8, 2), "M4pin": (50, 2), "M3txt": (30, 25), "M4txt": (50, 25),
}
METAL, VIAS = ["M1", "M2", "M3", "M4"], ["V1", "V2", "V3"]

# ---- npn13G2 units: letter -> (name, collector, base, emitter); a diode unit has collector = base ----------------------
UNITS = {"1": ("XQ1", "B", "B", "VEE"), "2": ("XQ2", "C2", "B", "E2"), "v": ("XQV", "VQ", "VQ", "EV"),
         "a": ("XQA", "A", "A", "VEE"), ".": ("XQD", "DM", "DM", "VEE")}
# Q1's 8 units the centre 2 x 4 block of a 6 x 12 array, Q2's 64 around them: both centroids on the array's centre.
# A ring of dummies (diodes on the bleed DM) round it; QV's four units and QA in a short row above. Bottom row first.
ARRAY = ["..............",
         ".222222222222.",
         ".222222222222.",
         ".222211112222.",
         ".222211112222.",
         ".222222222222.",
         ".222222222222.",
         "..............",
         "vvvva"]

# ---- MOS units: kind -> (PCell, w, l); instance -> (kind, drain, gate, source) ----------------------------------------
KIND = {"p8": ("pmosHV", 8.0, 2.0), "pu": ("pmosHV", 0.5, 40.0), "ps": ("pmosHV", 2.0, 0.45),
        "pk": ("pmosHV", 1.0, 0.45), "n4": ("nmosHV", 4.0, 2.0), "nm": ("nmosHV", 0.5, 2.0),
        "ns": ("nmosHV", 2.0, 0.45), "nk": ("nmosHV", 1.0, 0.45), "pq": ("pmosHV", 10.0, 0.45)}
DEV = {"XM1": ("p8", "G", "PG", "VCC"), "XM2": ("p8", "PG", "PG", "VCC"), "XM3": ("p8", "VBN", "PG", "VCC"),
       "XMP1": ("p8", "VCLMP", "PG", "VCC"), "XMPU": ("pu", "S", "ENL", "VCC"), "XMOP": ("ps", "PG", "ENH", "VCC"),
       "XMKP": ("pk", "KT", "ENH", "VCC"),
       "XMN1": ("n4", "G", "G", "B"), "XMN2": ("n4", "PG", "G", "C2"), "XMSN": ("n4", "S", "VBN", "VEE"),
       "XMS": ("nm", "VCC", "S", "G"), "XMOG": ("ns", "G", "ENL", "VEE"), "XMOS": ("ns", "S", "ENL", "VEE"),
       "XMOV": ("ns", "VBN", "ENL", "VEE"), "XMKN": ("nk", "KB", "ENL", "VEE"), "XMB": ("n4", "VBN", "VBN", "VEE"),
       "XMQG": ("nk", "VQ", "ENL", "EV")}
for _k in range(1, 5):
    DEV[f"XMA{_k}"] = ("p8", "A", "PG", "VCC")
for _k in range(1, 17):
    DEV[f"XMV{_k}"] = ("n4", "VICM", "VBN", "VEE")
for _k in range(1, 11):
    DEV[f"XMQS{_k}"] = ("pq", "VQ", "ENL", "VD")
# rows bottom to top: (units, bulk, source/drain tracks, gate tracks, p-type tie); 'dummy' a unit with every terminal
# on the bulk net. The mirror units in one row: M1 and M2 (the delta-VBE loop's pair) side by side at the centre,
# MA's four units about it, M3 and MP1 beside the pair, a dummy at each end.
ROWS = [
    ([f"XMV{k}" for k in range(1, 9)] + ["XMB"] + [f"XMV{k}" for k in range(9, 17)] + ["XMQG"],
     "VEE", ["VICM", "VBN", "VQ", "EV"], ["VBN", "ENL"], True),
    (["XMOV", "XMSN", "XMOS", "XMS", "XMN1", "XMN2", "XMOG", "XMKN"],
     "VEE", ["S", "VBN", "G", "B", "PG", "C2", "KB", "VCC"], ["ENL", "VBN", "S", "G"], True),
    (["dummy", "XMA1", "XMA2", "XM3", "XM1", "XM2", "XMP1", "XMA3", "XMA4", "dummy"],
     "VCC", ["A", "VBN", "G", "PG", "VCLMP"], ["PG"], False),
    (["XMPU", "XMOP", "XMKP"] + [f"XMQS{k}" for k in range(1, 11)], "VCC", ["S", "PG", "KT", "VQ", "VD"],
     ["ENL", "ENH"], False),
]

# ---- resistors: bands bottom to top; (name, PCell, w, l a segment, segments, first end, last end) ---------------------
# An even count of serial segments puts both ends at the bottom, onto the straps; each segment's length is the
# schematic's strip (its contact heads included there). The rsil of the references in one band of like strips
# (w = 1 um, segments 29.5 to 31.2 um): R_W centred under the array between R_B's two parts,
# R_T beneath them.
BANDS = [
    [("XRP", "rsil", 2.0, 38.41, 10, "EV", "VICM"), ("XRINP", "rppd", 2.0, 9.365, 2, "VICM", "INP"),
     ("XRINN", "rppd", 2.0, 9.365, 2, "VICM", "INN"), ("XRKT", "rhigh", 0.5, 31.905, 8, "KT", "VICM"),
     ("XRKB", "rhigh", 0.5, 34.605, 10, "VICM", "KB")],
    [("XRT", "rsil", 1.0, 31.235, 40, "A", "VCLMP"), ("XRDM", "rhigh", 0.5, 45.67, 4, "VD", "DM")],
    [("XRB1", "rsil", 1.0, 29.45, 10, "VEE", "VCREF"), ("XRW", "rsil", 1.0, 30.8, 10, "E2", "VEE"),
     ("XRB2", "rsil", 1.0, 11.1, 2, "VCREF", "VCLMP")],
]
PITCH = {"rsil": 1.0, "rppd": 2.0, "rhigh": 1.5}   # gap between segments, added to w

# ---- S, the start-up node, on a short Metal3 line of its own beside its rows: the 1 uA pull-up charges it, and on a
# trunk its wires held 37.5 fF (extracted), which made the start-up 0.1 us slower (design notes) ------------------------
LOCAL = {"S"}

# ---- channels: net -> (side, trunk index); ports are labelled on their trunk ------------------------------------------
CHAN = {"VEE": ("L", 0), "B": ("L", 1), "C2": ("L", 2), "E2": ("L", 3), "DM": ("L", 4), "G": ("L", 5),
        "PG": ("L", 6), "VCC": ("L", 7), "ENL": ("L", 8), "ENH": ("L", 9), "VCREF": ("L", 10),
        "VD": ("R", 0), "EV": ("R", 1), "A": ("R", 2), "VICM": ("R", 3), "VBN": ("R", 4), "VCLMP": ("R", 5),
        "INP": ("R", 6), "INN": ("R", 7), "KT": ("R", 8), "KB": ("R", 9), "VQ": ("R", 10)}
PORTS = "VCC VD VEE INP INN VBN VCREF VCLMP ENH ENL".split()


def snap(v):
    """v on the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


# ---- common-centroid report ------------------------------------------------------------------------------------------
def centroids(rows, letters):
    """Each letter's centroid in um from the centre of the rows given; a missing letter or a ragged grid raises
    ValueError."""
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


# ---- drawing ---------------------------------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("elmva_bias")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.npn = self.ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
        self.cells = {}
        self.reach = {}    # net -> list of (y, x0, x1, metal): a line to run on to the net's trunk at height y
        self.local = {}    # net -> (x, [y]): a net joined on one Metal3 line beside its rows, not on a trunk
        self.xmin = self.xmax = 0.0

    def box(self, lay, x0, y0, x1, y1):
        self.top.shapes(self.li[lay]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.xmin, self.xmax = min(self.xmin, x0, x1), max(self.xmax, x0, x1)

    def via(self, lay, x, y):
        h = VIA / 2
        self.box(lay, x - h, y - h, x + h, y + h)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo to metal hi at (x, y), with pads on the metals between."""
        for k in range(METAL.index(lo), METAL.index(hi)):
            self.via(VIAS[k], x, y)
            if k > METAL.index(lo):
                self.box(METAL[k], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def join(self, net, y, x0, x1, metal):
        """A horizontal line of net on metal at height y from x0..x1, to be run on to the net's trunk."""
        self.reach.setdefault(net, []).append((y, x0, x1, metal))

    # ---- npn13G2 units -----------------------------------------------------------------------------------------------
    def unit(self, x, y, c, b, e):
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
        if c == b:     # diode: collector and base joined on Metal1 at the left
            xb = x + JOIN_X
            self.box("M1", xb - 0.15, y + 1.01, x - 0.9, y + 1.25)
            self.box("M1", xb - 0.15, y - 1.26, x - 0.95, y - 1.02)
            self.box("M1", xb - 0.15, y - 1.26, xb + 0.15, y + 1.25)
        if e == "VEE":  # emitter onto the ring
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

    def array(self, y0):
        """The npn13G2 rows from y0 (bottom of the lowest ring), centred on x = 0; returns the top."""
        for i, row in enumerate(ARRAY):
            yu = y0 - RING_Y0 + PY * i
            xs = [PX * (j - (len(row) - 1) / 2) for j in range(len(row))]
            nets = {"C": [], "B": [], "E": []}
            for ch in row:
                _, c, b, e = UNITS[ch]
                for t, n in (("C", c), ("B", b), ("E", e)):
                    if n not in nets[t] and n != "VEE" and not (t == "C" and c == b):
                        nets[t].append(n)
            slot = {}
            for t, slots in (("C", C_SLOTS), ("B", B_SLOTS), ("E", E_SLOTS)):
                ns = sorted(nets[t])
                if i % 2:
                    ns.reverse()
                if len(ns) > len(slots):
                    raise ValueError(f"array row {i}: {t} nets {ns} on {len(slots)} tracks")
                for n, s in zip(ns, slots):
                    slot[(t, n)] = s
            span = {}
            for xu, ch in zip(xs, row):
                _, c, b, e = UNITS[ch]
                self.unit(xu, yu, c, b, e)
                for t, n in (("C", c), ("B", b), ("E", e)):
                    if (t, n) not in slot:
                        continue
                    self.tap(xu, yu, t, slot[(t, n)])
                    lo, hi = span.get((t, n), (xu, xu))
                    span[(t, n)] = (min(lo, xu), max(hi, xu))
            for (t, n), (lo, hi) in span.items():
                self.join(n, yu + slot[(t, n)], lo - 0.2, hi + 0.2, "M3")
            if i == 0:     # the ring grid (VEE) out to its trunk, between the bottom row's tracks
                self.box("M1", xs[0] - RING_X - 0.1, yu + VEE_TAP - 0.2, xs[0] - RING_X + WALL, yu + VEE_TAP + 0.2)
                self.join("VEE", yu + VEE_TAP, xs[0] - RING_X, xs[0] - RING_X, "M1")
        return y0 + PY * len(ARRAY)

    # ---- MOS rows ----------------------------------------------------------------------------------------------------
    def pcell(self, kind):
        if kind not in self.cells:
            pc, w, l = KIND[kind]
            self.cells[kind] = self.ly.create_cell(pc, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        return self.cells[kind]

    def row(self, y0, names, bulk, sd_slots, g_slots, ptype, dkind, anchor=None):
        """One row of units centred on x = 0 at base y0, or with the drain of unit anchor = (name, x) at x; returns
        the row's top and its two ends."""
        units = [(dkind, None, None, None) if n == "dummy" else DEV[n] for n in names]
        ws = [KIND[u[0]][1] for u in units]
        las = [KIND[u[0]][2] + 0.68 for u in units]
        x0 = -(sum(las) + UGAP * (len(units) - 1)) / 2
        if anchor:
            i = names.index(anchor[0])
            x0 = snap(anchor[1] - (sum(las[:i]) + UGAP * i + las[i] - 0.15))
        dev_y = y0 + TIE_H + DEV_GAP
        strip_top = dev_y + max(max(ws), SLOT0 + SLOT * (len(sd_slots) - 1) + 0.2)
        gy = strip_top + G_UP
        tracks = {n: (dev_y + SLOT0 + SLOT * k, []) for k, n in enumerate(sd_slots)}
        gtracks = {n: (gy + G_TRACK + SLOT * k, []) for k, n in enumerate(g_slots)}
        x = x0
        for (kind, dn, g, s), la in zip(units, las):
            w = KIND[kind][1]
            self.top.insert(pya.DCellInstArray(self.pcell(kind).cell_index(), pya.DTrans(pya.DVector(x, dev_y))))
            xl, xr, xg = x + 0.15, x + la - 0.15, x + la / 2
            dummy = dn is None
            self.box("GatPoly", xg - 0.18, dev_y + w, xg + 0.18, gy + 0.15)
            self.box("Cont", xg - 0.08, gy - 0.08, xg + 0.08, gy + 0.08)
            self.box("M1", xg - 0.18, gy - 0.18, xg + 0.18, gy + 0.18)
            for xs, net in ((xl, s), (xr, dn)):
                lo = y0 + 0.15 if (dummy or net == bulk) else dev_y
                hi = gy + 0.18 if (dummy and xs == xl) else strip_top
                self.box("M1", xs - STRIP / 2, lo, xs + STRIP / 2, hi)
                if not dummy and net != bulk:
                    yt, xl_ = tracks[net]
                    self.via("V1", xs, yt)
                    xl_.append(xs)
            if dummy:
                self.box("M1", xl - STRIP / 2, gy - 0.18, xg, gy + 0.18)
            else:
                yt, xl_ = gtracks[g]
                self.box("M1", xg - STRIP / 2, gy, xg + STRIP / 2, yt + 0.145)
                self.via("V1", xg, yt)
                xl_.append(xg)
            x += la + UGAP
        x1 = x - UGAP
        # the tie along the row's foot, out to the bulk trunk on Metal1
        self.box("Activ", x0 - 0.3, y0, x1 + 0.3, y0 + TIE_H)
        if ptype:
            self.box("pSD", x0 - 0.4, y0 - 0.1, x1 + 0.4, y0 + TIE_H + 0.1)
        n = int((x1 - x0 + 0.6 - 0.3) / 0.36)
        for k in range(n):
            cx = x0 - 0.3 + 0.23 + 0.36 * k
            self.box("Cont", cx - 0.08, y0 + TIE_H / 2 - 0.08, cx + 0.08, y0 + TIE_H / 2 + 0.08)
        self.box("M1", x0 - 0.3, y0 + 0.16, x1 + 0.3, y0 + TIE_H - 0.16)
        self.join(bulk, y0 + TIE_H / 2, x0 - 0.3, x1 + 0.3, "M1")
        for net, (yt, xl_) in list(tracks.items()) + list(gtracks.items()):
            if not xl_:
                continue
            if net in LOCAL:   # run to the net's Metal3 line, set 0.7 um right of its first row's last pin
                xk, ys = self.local.setdefault(net, (snap(max(xl_) + 0.7), []))
                self.box("M2", min(xl_ + [xk]) - 0.15, yt - TW2 / 2, max(xl_ + [xk]) + 0.15, yt + TW2 / 2)
                self.via("V2", xk, yt)
                ys.append(yt)
            else:
                self.join(net, yt, min(xl_) - 0.15, max(xl_) + 0.15, "M2")
        return gy + G_TRACK + SLOT * (len(g_slots) - 1) + 0.1 + ROW_GAP, x0, x1

    # ---- resistors ---------------------------------------------------------------------------------------------------
    def band(self, y0, resistors):
        """Resistors side by side, centred on x = 0, standing over their straps from y0; returns the band's top and
        each resistor's (name, x0, x1)."""
        nets = []
        for r in resistors:
            for n in r[5:7]:
                if n not in nets:
                    nets.append(n)
        strap = {n: y0 + STRAP_P * k for k, n in enumerate(nets)}
        yb = y0 + STRAP_P * (len(nets) - 1) + STRAP0
        pitches = [r[2] + PITCH[r[1]] for r in resistors]
        widths = [p * r[4] - PITCH[r[1]] for p, r in zip(pitches, resistors)]
        x = -(sum(widths) + RES_GAP * (len(resistors) - 1)) / 2
        top, placed = yb, []
        for (name, pc, w, lseg, nseg, na, nb), p, wd in zip(resistors, pitches, widths):
            cell = self.ly.create_cell(pc, "SG13_dev", {"w": f"{w:g}u", "l": f"{lseg:g}u", "NumberOfSegments": nseg,
                                                        "SegmentSpacing": f"{p:g}u"})
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, yb))))
            pins = [s.dbbox().moved(x, yb) for s in cell.shapes(self.li["M1pin"]).each()]
            low = sorted((b for b in pins if b.center().y < yb), key=lambda b: b.center().x)
            for end, net in ((low[0], na), (low[-1], nb)):
                xe, ye = snap(end.center().x), snap(end.center().y)
                self.box("M1", xe - 0.105, ye - 0.9, xe + 0.105, ye)
                self.stack(xe, ye - 0.75, "M1", "M2")
                self.box("M2", xe - 0.15, strap[net] - 0.2, xe + 0.15, ye - 0.6)
                self.stack(xe, strap[net], "M2", "M3")
                self.box("M2", xe - PAD / 2, strap[net] - PAD / 2, xe + PAD / 2, strap[net] + PAD / 2)
                self.join(net, strap[net], xe - 0.2, xe + 0.2, "M3")
            placed.append((name, x, x + wd))
            top = max(top, yb + lseg + 0.6)
            x += wd + RES_GAP
        return top, placed

    # ---- trunks ------------------------------------------------------------------------------------------------------
    def trunks(self):
        half = max(-self.xmin, self.xmax)
        xt = {n: (-1 if s == "L" else 1) * (half + KP0 + KPITCH * k) for n, (s, k) in CHAN.items()}
        for net, pts in self.reach.items():
            x = xt[net]
            ys = []
            for y, x0, x1, metal in pts:
                w = {"M1": 0.4, "M2": TW2, "M3": TW3}[metal]
                self.box(metal, min(x0, x - 0.2), y - w / 2, max(x1, x + 0.2), y + w / 2)
                self.stack(x, y, metal, "M4")
                if metal != "M3":
                    self.box("M3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
                if metal == "M1":
                    self.box("M2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
                ys.append(y)
            lo, hi = min(ys) - 0.6, max(ys) + 0.6
            self.box("M4", x - KW / 2, lo, x + KW / 2, hi)
            ym = snap((lo + hi) / 2)
            if net in PORTS:
                self.box("M4pin", x - KW / 2, ym - 0.5, x + KW / 2, ym + 0.5)
                self.top.shapes(self.li["M4pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, ym))))
            else:
                self.top.shapes(self.li["M4txt"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, ym))))


# ---- the bias cell ---------------------------------------------------------------------------------------------------
def build(path):
    d = Drawing()
    y = 0.0
    for resistors in BANDS:
        y, _ = d.band(y, resistors)
        y += BAND_GAP
    y_arr = y
    y = d.array(y) + 1.0
    y_mos = y
    nwell = None
    for k, (names, bulk, sd, gs, ptype) in enumerate(ROWS):
        if not ptype and nwell is None:
            y += WELL_GAP
            nwell = y - 0.8
        anchor = None
        if "XMPU" in names:    # the pull-up's drain under S's line
            anchor = ("XMPU", d.local["S"][0] + 1.0)
        y, x0, x1 = d.row(y, names, bulk, sd, gs, ptype, "p8" if not ptype else "n4", anchor)
    half = max(-d.xmin, d.xmax)
    d.box("NWell", -half, nwell, half, y)
    d.box("TGO", -half, y_mos - 0.5, half, y)
    d.trunks()
    for net, (xk, ys) in d.local.items():
        d.box("M3", xk - TW3 / 2, min(ys) - 0.15, xk + TW3 / 2, max(ys) + 0.15)
        d.top.shapes(d.li["M3txt"]).insert(pya.DText(net, pya.DTrans(pya.DVector(xk, snap((min(ys) + max(ys)) / 2)))))

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_bias: {bb.width():.1f} x {bb.height():.1f} um -> {path}")
    core = [r[1:-1] for r in ARRAY[1:7]]
    for ch, (dx, dy) in centroids(core, "12").items():
        print(f"  {UNITS[ch][0]:4s} centroid {dx:+.3f} {dy:+.3f} um from the array centre")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_bias.gds")
