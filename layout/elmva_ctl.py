# ======================================================================================================================
# elmva_ctl.py: control-law converter drawn from the kit's MOS, npn13G2, rppd, rhigh and cmim PCells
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

# ---- rows, bottom to top (um from a row's base) ----------------------------------------------------------------------
# Each row stands on its tie strip (p+ on VEE; n+ on VCC in one NWell for a pmos row). Source/drain strips drop a Via1
# onto their net's Metal2 track across the row; each unit's fingers meet in a poly bar above the strips, whose
# contact rises on Metal1 to the gate's Metal2 track. Resistors drop their ends onto tracks under or over the row.
# A net met in more than one row, or a port, has a Metal4 trunk in a side channel; tracks end on it in a via stack.
TIE_H = 0.6                  # tie Activ height
DEV_GAP = 0.8                # tie Activ to unit Activ (pmos: its pSD 0.4 clear of the n+ tie)
UGAP = 0.8                   # Activ to Activ between units of a row
UGAP_WELL = 4.4              # between units in wells of their own (NW.b1 1.8 um between the wells)
SLOT0 = 0.3                  # first track above the unit's Activ foot
TW, TW_WIDE = 0.2, 0.8       # Metal2 track widths: signal; the mirrors' outputs and the rails
STRIP = 0.29                 # source/drain Metal1 strip, widened from the PCell's 0.16 um for Via1
G_UP, G_TRACK = 0.4, 0.55    # gate bar above the strips' top; first gate track above the bar
ROW_GAP = 0.8                # last track of a row to the next row's tie
WELL_GAP = 3.0               # nmos rows to the NWell of a pmos row
VIA = 0.19
PAD = 0.40                   # intermediate metal pad (0.16 um2 >= 0.144 um2 Mn.d)
KW, KW_WIDE = 0.4, 1.6       # Metal4 trunks
KP0, KSP = 1.5, 0.6          # first trunk 1.5 um outside the widest row; trunk edge to edge
WIDE = {"VEE", "VCC", "IY1", "IY2", "so1", "so2"}

L = {  # (layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "M4pin": (50, 2), "M4txt": (50, 25),
}
METAL = ["M1", "M2", "M3", "M4", "M5"]
VIAS = ["V1", "V2", "V3", "V4"]

# ---- MOS units: kind -> (PCell, finger width, l, fingers) ------------------------------------------------------------
KIND = {
    "n4l2": ("nmosHV", 4.0, 2.0, 1), "n4l2x2": ("nmosHV", 4.0, 2.0, 2), "n4l2x4": ("nmosHV", 4.0, 2.0, 4),
    "n3l2": ("nmosHV", 3.0, 2.0, 1), "n8l4": ("nmosHV", 8.0, 4.0, 1), "n1": ("nmosHV", 1.0, 0.45, 1),
    "mo": ("nmosHV", 10.0, 4.0, 1),            # OTA pair unit, 10u/4u: MO1 and MO2 four each
    "mk": ("nmosHV", 10.0, 0.5, 4),            # cascode replica 40u/0.5u
    "mc": ("nmosHV", 10.0, 0.5, 4),            # collector cascode unit 40u/0.5u, two a side
    "nic": ("nmosHV", 10.0, 1.0, 4),           # mirror input cascode unit 40u/1u, two a side
    "mir": ("nmosHV", 10.0, 4.0, 2),           # mirror unit 20u/4u: ND 2, NO 41 a side
    "noc": ("nmosHV", 20.0, 1.0, 41),          # output cascode 820u/1u, two a side
    "p10l2x4": ("pmosHV", 10.0, 2.0, 4), "p10l2x2": ("pmosHV", 10.0, 2.0, 2), "p48l2": ("pmosHV", 4.8, 2.0, 1),
    "p10l2x10": ("pmosHV", 10.0, 2.0, 10), "p10l4x2": ("pmosHV", 10.0, 4.0, 2), "p102l4x2": ("pmosHV", 10.2, 4.0, 2),
    "p10l1": ("pmosHV", 10.0, 1.0, 1), "p1": ("pmosHV", 1.0, 0.45, 1), "p1l2": ("pmosHV", 1.0, 2.0, 1),
    "pf": ("pmosHV", 10.0, 2.0, 3),            # follower 30u/2u
    "pfk": ("pmosHV", 7.5, 2.0, 2),            # half follower 15u/2u
    "pt": ("pmosHV", 10.0, 4.0, 4),            # turnaround unit 40u/4u, four a device
}
# instance -> (kind, drain, gate, source); a device drawn in several units is listed once a unit (name_a, name_b...)
DEV = {
    "MB1": ("n4l2x2", "pb", "VBN", "VEE"), "MB2": ("n4l2", "pk", "VBN", "VEE"), "MOT": ("n4l2x2", "ot", "VBN", "VEE"),
    "MAD": ("n4l2", "pag", "VBN", "VEE"), "MT": ("n4l2x4", "t", "VBN", "VEE"), "MV": ("n3l2", "vcb", "vcb", "VEE"),
    "NDL": ("n8l4", "dl", "dl", "VEE"), "NDL1": ("n8l4", "g1", "dl", "VEE"), "NDL2": ("n8l4", "g2", "dl", "VEE"),
    "NG1": ("n1", "g1", "ENL", "VEE"), "NG2": ("n1", "g2", "ENL", "VEE"), "MK": ("mk", "vcas", "vcas", "kd"),
    "MO1": ("mo", "o1", "A", "ot"), "MO2": ("mo", "oo", "B", "ot"),
    "MC1": ("mc", "d1", "vcas", "c1"), "MC2": ("mc", "d2", "vcas", "c2"),
    "NIC1": ("nic", "g1", "vcb", "s1"), "NIC2": ("nic", "g2", "vcb", "s2"),
    "ND1": ("mir", "s1", "g1", "VEE"), "ND2": ("mir", "s2", "g2", "VEE"),
    "NO1": ("mir", "so1", "g1", "VEE"), "NO2": ("mir", "so2", "g2", "VEE"),
    "NOC1": ("noc", "IY1", "vcb", "so1"), "NOC2": ("noc", "IY2", "vcb", "so2"),
    "PB1": ("p10l2x4", "pb", "pb", "VCC"), "PSA": ("p10l2x4", "A", "pb", "VCC"), "PSR": ("p10l2x4", "R", "pb", "VCC"),
    "PSB": ("p10l2x4", "B", "pb", "VCC"), "PSV": ("p10l2x4", "vcb", "pb", "VCC"), "PDL": ("p48l2", "dl", "pb", "VCC"),
    "PDM": ("p1l2", "DM", "pb", "VCC"),
    "PB2": ("p10l2x10", "pk", "pk", "VCC"), "PSK": ("p10l2x10", "vcas", "pk", "VCC"),
    "PM1": ("p10l4x2", "o1", "o1", "VCC"), "PM2": ("p102l4x2", "oo", "o1", "VCC"),
    "PPU": ("p10l1", "A", "oo", "VCC"), "PAD": ("p10l2x2", "pag", "pag", "VCC"), "POO": ("p1", "oo", "ENH", "VCC"),
    "PD1": ("pt", "d1", "d1", "VCC"), "PO1": ("pt", "g1", "d1", "VCC"),
    "PD2": ("pt", "d2", "d2", "VCC"), "PO2": ("pt", "g2", "d2", "VCC"),
    # own wells, bulk on the source
    "PFA": ("pf", "VEE", "VCTL", "A"), "PFR": ("pf", "VEE", "VCREF", "R"), "PFB": ("pf", "VEE", "VCLMP", "B"),
    "PFK": ("pfk", "VEE", "VCREF", "rk"), "PAW": ("p10l1", "VEE", "pag", "oo"),
}
# PSA..PSV are 80u/2u: two units of p10l2x4 each, PSV 40u/2u one; PB2/PSK 200u/2u: two units of p10l2x10 each
D = "-"          # a dummy unit of the row's kind: every terminal on the row's bulk net
ROWS = [  # name, type, bulk, units (instance, or (D, kind)); bottom to top
    # bias sinks, the OTA pair (MO1 and MO2 in four units each, ABBA twice, a dummy at each end), the collector
    # cascodes and the mirror input cascodes (each pair ABBA): one row
    ("nlow", "n", "VEE", ["MT", "MB1", "MOT", "MB2", "MAD", "MV", "NDL1", "NDL", "NDL2", "NG1", "NG2",
                          (D, "mo"), "MO1", "MO2", "MO2", "MO1", "MO1", "MO2", "MO2", "MO1", (D, "mo"), "MK",
                          (D, "mc"), "MC1", "MC2", "MC2", "MC1", (D, "mc"), (D, "nic"), "NIC1", "NIC2", "NIC2",
                          "NIC1", (D, "nic")]),
    # output mirrors: 2 + 41 units a side in four rows, filled below
    ("mir0", "n", "VEE", []), ("mir1", "n", "VEE", []), ("mir2", "n", "VEE", []), ("mir3", "n", "VEE", []),
    ("noc", "n", "VEE", ["NOC1", "NOC2", "NOC2", "NOC1"]),
    ("ptrn0", "p", "VCC", [(D, "pt"), "PD1", "PO1", "PO1", "PD1", "PD2", "PO2", "PO2", "PD2", (D, "pt")]),
    ("ptrn1", "p", "VCC", [(D, "pt"), "PD2", "PO2", "PO2", "PD2", "PD1", "PO1", "PO1", "PD1", (D, "pt")]),
    ("pbias", "p", "VCC", [(D, "p10l2x4"), "PSA", "PSR", "PB1", "PSB", "PSV", "PB1", "PSB", "PSR", "PSA",
                           (D, "p10l2x4"), "PDL", "PDM"]),
    ("pmisc", "p", "VCC", ["PB2", "PSK", "PSK", "PB2", "PM1", "PM2", "PPU", "PAD", "POO"]),
    ("pfol", "pw", None, ["PFK", "PFA", "PFR", "PFB", "PAW"]),
]
# ---- output mirror array: 'i' ND1, 'o' NO1, 'j' ND2, 'p' NO2, '.' a dummy; one string a row -------------------------
# NO1 and NO2 alternate unit by unit; ND1 and ND2 near the centre, in point-symmetric places. The two places left over
# (82 + 4 units in 88) are side by side at one end, so NO1's and NO2's centroids move alike (0.024 units apart).
MIR_LETTERS = {"i": "ND1", "o": "NO1", "j": "ND2", "p": "NO2"}
MIR_GRID = ["...opopopopopopopopopop.",
            ".popopopopoijpopopopopo.",
            ".opopopopopjiopopopopop.",
            ".popopopopopopopopopopo."]

# ---- resistors: (name, PCell, w, l a segment, segments, end a, end b); a dummy's ends are on VEE ------------------
# Attenuator and reference base: ten 115 um rppd units as meanders of four 28.75 um segments, interdigitated with a
# dummy at each end (alpha's units DA/DB share a centroid).
RUNIT = ("rppd", 1.0, 28.75, 4)
RH, RP = ("rhigh", 11.0, 4.0, 1), ("rppd", 4.0, 3.5, 1)   # Re's units
RES_ROWS = [
    # Re: four rhigh 11u x 4u a side, ABBA twice, a dummy each end; beside them four rppd 4u x 3.5u a side the same way
    ("re", [("RD", "-", RH),
            ("XREH1_1", "e1", "e1_1", RH), ("XREH2_1", "e2", "e2_1", RH), ("XREH2_2", "e2_2", "e2_1", RH),
            ("XREH1_2", "e1_2", "e1_1", RH), ("XREH1_3", "e1_2", "e1_3", RH), ("XREH2_3", "e2_2", "e2_3", RH),
            ("XREH2_4", "e2_4", "e2_3", RH), ("XREH1_4", "e1_4", "e1_3", RH), ("RD", "-", RH),
            ("RD", "-", RP),
            ("XREP1_1", "e1_4", "e1_5", RP), ("XREP2_1", "e2_4", "e2_5", RP), ("XREP2_2", "e2_6", "e2_5", RP),
            ("XREP1_2", "e1_6", "e1_5", RP), ("XREP1_3", "e1_6", "e1_7", RP), ("XREP2_3", "e2_6", "e2_7", RP),
            ("XREP2_4", "t", "e2_7", RP), ("XREP1_4", "t", "e1_7", RP), ("RD", "-", RP)]),
    ("att", [("RD", "-"), ("XRRB1", "Nr", "rrb1"), ("XRRB2", "rrb1", "rrb2"), ("XRDB1", "Nc", "rdb1"),
             ("XRRA1", "R", "rra1"), ("XRDA1", "A", "rda1"), ("XRDB2", "rdb1", "rdb2"), ("XRDA2", "rda1", "Nc"),
             ("XRRA2", "rra1", "Nr"), ("XRDB3", "rdb2", "R"), ("XRRB3", "rrb2", "R"), ("RD", "-"),
             ("XRZ", "oo", "ncz", ("rppd", 1.0, 19.25, 4)), ("XRK", "kd", "rk", ("rppd", 1.0, 23.0, 2))]),
]
ATT_GROUPS = ["XRDA", "XRDB", "XRRA", "XRRB"]
RE_GROUPS = ["XREH1", "XREH2", "XREP1", "XREP2"]
RKIND = {"re": RH, "att": RUNIT}
BAND_GAP = 3.0               # the attenuator's row to the npn array beside it
SEG_PITCH = 2.0              # a meander's segment pitch (the PCell's SegmentSpacing): 1 um between 1 um segments

# ---- control pair: 'A' Q1 (base Nc), 'B' Q2 (base Nr), in a ring of diode-connected dummies on DM ------------------
NPN = {"A": ("c1", "Nc", "e1"), "B": ("c2", "Nr", "e2")}
NPN_GRID = ["ABBAABBA", "BAABBAAB", "ABBAABBA", "BAABBAAB"]
PX, PY = 6.30, 6.71          # npn unit pitch: the PCell's Activ rings abut
RING_X, RING_Y0, RING_Y1 = 3.15, -3.13, 3.58
WALL = 0.50
C_SLOTS, B_SLOTS, E_SLOTS = (1.60, 2.90), (-1.60, -2.90), (-0.42, 0.38)
NTW = 0.30                   # npn rows' Metal3 tracks
DM_X, DM_Y = -2.15, 2.20     # a dummy's Metal1 bar and its Via1 onto DM's Metal2 line

# ---- channels: net -> side; ports are labelled on their trunks --------------------------------------------------------
PORTS = "VCC VCTL VCREF VCLMP IY1 IY2 VBN ENH ENL VEE".split()
# The clamp's inputs A and B are kept apart (other trunks and tracks between them), as are VCTL and the tails.
# The OTA's output oo and mirror node o1 run between the rails, with more room beside them and beside A and B.
LEFT = ("VEE oo VCC o1 VCTL VCREF VCLMP VBN ENH ENL A Nc pb pk R dl vcb Nr B vcas kd rk ot pag DM t ncz".split())
RIGHT = ("IY1 IY2 so1 so2 g1 g2 s1 s2 d1 d2 c1 c2 e1 e2".split())
ROOMY = {"oo", "o1", "A", "B"}
KSP_ROOMY = 1.6              # trunk edge to edge beside those
ROOM_TRK = 0.5               # more room each side of their tracks in a row (0.8 um to the next track, not 0.3)
# The OTA's output oo, its mirror node o1 and the clamp's node A each beside quiet (diode-held) nets in a row's tracks.
TRACK_ORDER = "oo pk o1 vcas pag rk A pb R dl DM vcb ot kd VCTL VCREF VCLMP B ENH".split()


def track_ys(nets, y):
    """Track heights from y on a 0.5 um pitch, with more room beside the nets in ROOMY."""
    out = {}
    for n in nets:
        y += ROOM_TRK if n in ROOMY else 0.0
        out[n] = y
        y += 0.5 + (ROOM_TRK if n in ROOMY else 0.0)
    return out


def track_key(n):
    """Tracks of a row: the order above, then the rest by name, wide ones last."""
    return (n in WIDE, TRACK_ORDER.index(n) if n in TRACK_ORDER else len(TRACK_ORDER), n)


def snap(v):
    """v on the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


# ---- common-centroid report ------------------------------------------------------------------------------------------
def centroids(grid, letters):
    """Each letter's centroid in units from the grid's centre; a missing letter or a ragged grid raises ValueError."""
    if not grid or len({len(r) for r in grid}) != 1:
        raise ValueError("grid rows must be present and of one length")
    xm, ym = (len(grid[0]) - 1) / 2, (len(grid) - 1) / 2
    out = {}
    for ch in letters:
        pts = [(j, i) for i, r in enumerate(grid) for j, c in enumerate(r) if c == ch]
        if not pts:
            raise ValueError(f"no unit of {ch!r} in the grid")
        out[ch] = (sum(p[0] for p in pts) / len(pts) - xm, sum(p[1] for p in pts) / len(pts) - ym)
    return out


def row_centroids(names):
    """Centroid of each instance's units along a row, in unit places from the row's centre."""
    return centroids(["".join(n if len(n) == 1 else "?" for n in names)], sorted({n for n in names if len(n) == 1}))


# ---- drawing ---------------------------------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("elmva_ctl")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.cells = {}
        self.tracks = []   # (net, layer, y, x0, x1, width): horizontal tracks; those of trunk nets reach the trunk
        self.ties = []     # (net, x, y): a tie's Metal1 end, to be taken to the net's trunk

    def box(self, lay, x0, y0, x1, y1):
        self.top.shapes(self.li[lay]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, lay, x, y):
        h = VIA / 2
        self.box(lay, x - h, y - h, x + h, y + h)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo to metal hi at (x, y), with pads on the metals between."""
        for k in range(METAL.index(lo), METAL.index(hi)):
            self.via(VIAS[k], x, y)
            if k > METAL.index(lo):
                self.box(METAL[k], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def pcell(self, key, lib_name, params):
        if key not in self.cells:
            self.cells[key] = self.ly.create_cell(lib_name, "SG13_dev", params)
        return self.cells[key]

    def tie(self, x0, x1, y0, ptype):
        """A tie strip from x0 to x1 at base y0: Activ, contacts on a 0.36 um pitch, Metal1 over all."""
        self.box("Activ", x0, y0, x1, y0 + TIE_H)
        if ptype:
            self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + TIE_H + 0.1)
        n = int((x1 - x0 - 0.3) / 0.36)
        for k in range(n):
            cx = x0 + 0.23 + 0.36 * k
            self.box("Cont", cx - 0.08, y0 + TIE_H / 2 - 0.08, cx + 0.08, y0 + TIE_H / 2 + 0.08)
        self.box("M1", x0, y0 + 0.1, x1, y0 + TIE_H - 0.1)

    # ---- a row of MOS units --------------------------------------------------------------------------------------
    def mos_row(self, y0, units, bulk, ptype, own_wells):
        """units: (kind, d, g, s) or (kind, None...) for a dummy, centred on x = 0. Returns the row's top and width."""
        gap = UGAP_WELL if own_wells else UGAP
        la = [KIND[u[0]][3] * (KIND[u[0]][2] + 0.38) + 0.3 for u in units]
        width = sum(la) + gap * (len(units) - 1)
        x0 = -width / 2
        dev_y = y0 + TIE_H + DEV_GAP
        # tracks: the row's source/drain nets (not the bulk) over the strips, its gate nets above the bars
        sd = []
        gates = []
        for kind, d, g, s in units:
            if d is None:
                continue
            for n in (d, s):
                if n not in sd and n != bulk:
                    sd.append(n)
            if g not in gates:
                gates.append(g)
        sd.sort(key=track_key)
        gates.sort(key=track_key)
        ys = {}
        y = dev_y + SLOT0
        for n in sd:
            w = TW_WIDE if n in WIDE else TW
            y += ROOM_TRK if n in ROOMY else 0.0
            ys[n] = y + w / 2 - TW / 2
            y += w + 0.3 + (ROOM_TRK if n in ROOMY else 0.0)
        wmax = max(KIND[u[0]][1] for u in units)
        strip_top = dev_y + max(wmax, y - 0.3 + 0.1 - dev_y)
        gy = strip_top + G_UP
        gys = track_ys(gates, gy + G_TRACK)
        spans = {}
        x = x0
        for (kind, d, g, s), w_a in zip(units, la):
            pc, wf, l, ng = KIND[kind]
            cell = self.pcell(kind, pc, {"w": f"{wf * ng:g}u", "l": f"{l:g}u", "ng": ng})
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, dev_y))))
            dummy = d is None
            pitch = l + 0.38
            for k in range(ng):   # poly necks from each finger up into the bar
                xp = x + 0.34 + pitch * k
                self.box("GatPoly", xp, dev_y + wf, xp + l, gy + 0.2)
            self.box("GatPoly", x + 0.34, gy - 0.2, x + 0.34 + pitch * (ng - 1) + l, gy + 0.2)
            xg = x + 0.34 + l / 2
            self.box("Cont", xg - 0.08, gy - 0.08, xg + 0.08, gy + 0.08)
            self.box("M1", xg - 0.18, gy - 0.18, xg + 0.18, gy + 0.18)
            for k in range(ng + 1):
                xs = x + 0.15 + pitch * k
                net = bulk if dummy else (s if k % 2 == 0 else d)
                to_tie = dummy or net == bulk or (own_wells and net == s)
                lo = y0 + 0.15 if to_tie else dev_y
                hi = gy + 0.18 if (dummy and k == 0) else strip_top
                self.box("M1", xs - STRIP / 2, lo, xs + STRIP / 2, hi)
                if not (dummy or net == bulk):
                    self.via("V1", xs, ys[net])
                    spans.setdefault((net, ys[net], TW_WIDE if net in WIDE else TW), []).append(xs)
            if dummy:
                self.box("M1", x + 0.15 - STRIP / 2, gy - 0.18, xg, gy + 0.18)
            else:
                self.box("M1", xg - STRIP / 2, gy, xg + STRIP / 2, gys[g] + 0.145)
                self.via("V1", xg, gys[g])
                spans.setdefault((g, gys[g], TW), []).append(xg)
            if own_wells:   # the unit's own n+ tie on its source, NWell round unit and tie
                self.tie(x - 0.3, x + w_a + 0.3, y0, False)
                self.box("NWell", x - 1.1, y0 - 0.8, x + w_a + 1.1, dev_y + wf + 0.62)
                self.box("TGO", x - 1.1, y0 - 0.8, x + w_a + 1.1, dev_y + wf + 0.62)
            x += w_a + gap
        for (net, yt, w), xs in spans.items():
            self.tracks.append((net, "M2", yt, min(xs) - 0.15, max(xs) + 0.15, w))
        if not own_wells:
            self.tie(x0 - 0.3, x0 + width + 0.3, y0, ptype == "n")
            self.ties.append((bulk, x0 - 0.3, y0 + TIE_H / 2))
        top = max(gys.values(), default=gy + G_TRACK) + 0.1 + ROW_GAP
        if wmax > 15 and not own_wells:   # fingers over 15 um: a second tie over the gate tracks (LU.b, 20 um)
            self.tie(x0 - 0.3, x0 + width + 0.3, top - 0.3, ptype == "n")
            self.ties.append((bulk, x0 - 0.3, top - 0.3 + TIE_H / 2))
            top += TIE_H + ROW_GAP - 0.3
        return top, width

    # ---- a row of resistors ----------------------------------------------------------------------------------------
    @staticmethod
    def res_row_width(units, default):
        kinds = [u[3] if len(u) > 3 else (u[2] if u[1] == "-" and len(u) > 2 else default) for u in units]
        return sum(k[1] * k[3] + (SEG_PITCH - k[1]) * (k[3] - 1) for k in kinds) + 1.2 * (len(units) - 1) + 1.0

    def res_row(self, y0, units, default, xc=0.0):
        """units: (name, a, b[, kind]) with a == '-' for a dummy (ends on VEE); tracks under the row, and over it for
        one-segment resistors whose ends are at both ends. Returns the row's top and width."""
        kinds = [u[3] if len(u) > 3 else (u[2] if u[1] == "-" and len(u) > 2 else default) for u in units]
        wid = [k[1] * k[3] + (SEG_PITCH - k[1]) * (k[3] - 1) for k in kinds]
        width = sum(wid) + 1.2 * (len(units) - 1) + 1.0
        x0 = xc - width / 2 + 0.5
        nets_lo, nets_hi = [], []
        for u, k in zip(units, kinds):
            if u[1] == "-":
                continue
            ends = (u[1], u[2])
            if k[3] % 2 == 0:
                nets_lo += [n for n in ends if n not in nets_lo]
            else:
                if ends[0] not in nets_lo:
                    nets_lo.append(ends[0])
                if ends[1] not in nets_hi:
                    nets_hi.append(ends[1])
        self.tie(x0 - 0.8, x0 + width - 0.2, y0, True)
        self.ties.append(("VEE", x0 - 0.8, y0 + TIE_H / 2))
        ylo = track_ys(nets_lo, y0 + TIE_H + 0.6)
        body = max(ylo.values(), default=y0 + TIE_H + 0.1) + 0.5 + 0.6
        hmax = max(k[2] for k in kinds)
        yhi = track_ys(nets_hi, body + hmax + 0.9)
        spans = {}
        x = x0
        for u, k, w_u in zip(units, kinds, wid):
            pc, w, l, nseg = k
            params = {"w": f"{w:g}u", "l": f"{l:g}u"}
            if nseg > 1:
                params.update({"NumberOfSegments": nseg, "SegmentSpacing": f"{SEG_PITCH:g}u"})
            cell = self.pcell((pc, w, l, nseg), pc, params)
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, body))))
            ends = [(x + w / 2, "lo"), (x + w_u - w / 2, "lo")] if nseg % 2 == 0 else [(x + w / 2, "lo"), (x + w / 2, "hi")]
            for (xe, side), net in zip(ends, (u[1], u[2] if u[1] != "-" else "-")):
                wpin = min(w - 0.04, 1.0)
                if side == "lo":
                    if u[1] == "-":   # a dummy: its lower end down to the tie on VEE
                        self.box("M1", xe - wpin / 2, y0 + 0.15, xe + wpin / 2, body - 0.13)
                        continue
                    yt = ylo[net]
                    self.box("M1", xe - max(wpin, STRIP) / 2, yt - 0.145, xe + max(wpin, STRIP) / 2, body - 0.13)
                else:
                    if u[1] == "-":   # a dummy's upper end joins its lower one beside the body
                        xs = x - 0.5
                        self.box("M1", xs, body + l + 0.13, xe + wpin / 2, body + l + 0.43)
                        self.box("M1", xs, y0 + 0.15, xs + 0.3, body + l + 0.43)
                        continue
                    yt = yhi[net]
                    self.box("M1", xe - max(wpin, STRIP) / 2, body + l + 0.13, xe + max(wpin, STRIP) / 2, yt + 0.145)
                self.via("V1", xe, yt)
                spans.setdefault((net, yt), []).append(xe)
            x += w_u + 1.2
        for (net, yt), xs in spans.items():
            self.tracks.append((net, "M2", yt, min(xs) - 0.15, max(xs) + 0.15, TW))
        top = (max(yhi.values()) + 0.1 if yhi else body + hmax + 0.5) + ROW_GAP
        return top, width, body

    # ---- npn13G2 units (as the core's) -----------------------------------------------------------------------------
    def npn_unit(self, cell, x, y, dummy):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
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

    def npn_tap(self, x, y, term, slot):
        if term == "E":
            self.via("V2", x, y + slot)
            return
        yv = y + (1.13 if term == "C" else -1.14)
        self.via("V1", x, yv)
        yend = y + slot + (0.15 if term == "C" else -0.15)
        ystart = yv - 0.10 if term == "C" else yv + 0.10
        self.box("M2", x - 0.145, ystart, x + 0.145, yend)
        self.via("V2", x, y + slot)

    def npn_array(self, y0, xc=0.0):
        """The control pair in its ring of dummies, centred on x = xc from base y0. Returns top and width."""
        grid = ["." * (len(NPN_GRID[0]) + 2)] + ["." + r + "." for r in NPN_GRID] + ["." * (len(NPN_GRID[0]) + 2)]
        cols = len(grid[0])
        width = cols * PX
        xl = xc - width / 2
        cell = self.pcell("npn", "npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
        for i, row in enumerate(grid):
            yu = y0 - RING_Y0 + PY * i
            nets = {"C": [], "B": [], "E": []}
            for ch in row:
                if ch != ".":
                    for t, n in zip("CBE", NPN[ch]):
                        if n not in nets[t]:
                            nets[t].append(n)
            slot = {}
            for t, slots in (("C", C_SLOTS), ("B", B_SLOTS), ("E", E_SLOTS)):
                ns = sorted(nets[t])
                if i % 2:
                    ns.reverse()
                for n, s in zip(ns, slots):
                    slot[(t, n)] = s
            # DM on Metal2 over each run of dummies at either end of the row
            lrun = len(row) - len(row.lstrip("."))
            rrun = len(row) - len(row.rstrip("."))
            runs = [(0, cols - 1)] if lrun == cols else [(0, lrun - 1), (cols - rrun, cols - 1)]
            for j0, j1 in runs:
                self.box("M2", xl + RING_X + PX * j0 + DM_X - 0.15, yu + DM_Y - 0.15,
                         xl + RING_X + PX * j1 + DM_X + 0.15, yu + DM_Y + 0.15)
            span = {}
            for j, ch in enumerate(row):
                xu = xl + RING_X + PX * j
                self.npn_unit(cell, xu, yu, ch == ".")
                if ch == ".":
                    continue
                for t, n in zip("CBE", NPN[ch]):
                    self.npn_tap(xu, yu, t, slot[(t, n)])
                    span.setdefault((n, yu + slot[(t, n)]), []).append(xu)
            for (n, yt), xs in span.items():
                self.tracks.append((n, "M3", yt, min(xs) - 0.2, max(xs) + 0.2, NTW))
            if i == 0:   # DM leaves on Metal3 from the bottom row's leftmost dummy
                xb = xl + RING_X + DM_X
                self.via("V2", xb, yu + DM_Y)
                self.tracks.append(("DM", "M3", yu + DM_Y, xb - 0.2, xb + 0.2, NTW))
            # the ring to VEE's trunk on Metal3 from its left wall, between the emitter and collector tracks
            self.stack(xl + WALL / 2, yu + 1.0, "M1", "M3")
            self.tracks.append(("VEE", "M3", yu + 1.0, xl + WALL / 2 - 0.2, xl + WALL / 2 + 0.2, NTW))
        # DM: Metal2 down the outer columns, over every row's dummies
        for xd in (xl + RING_X + DM_X, xl + RING_X + PX * (cols - 1) + DM_X):
            self.box("M2", xd - 0.15, y0 - RING_Y0 + DM_Y - 0.15, xd + 0.15, y0 - RING_Y0 + PY * (len(grid) - 1) + DM_Y + 0.15)
        return y0 + PY * len(grid) + ROW_GAP, width


def mirror_rows():
    """The output mirror grid as unit lists, one a row."""
    out = []
    for line in MIR_GRID:
        out.append([(D, "mir") if ch == "." else MIR_LETTERS[ch] for ch in line])
    return out


def unit_tuple(u):
    if isinstance(u, tuple):
        return (u[1], None, None, None)
    return DEV[u]


# ---- the block -------------------------------------------------------------------------------------------------------
def build(path):
    d = Drawing()
    y = 0.0
    widths = []
    mir = mirror_rows()
    prev = "n"
    nwells = []
    for name, typ, bulk, units in ROWS:
        if name.startswith("mir"):
            units = mir[int(name[3])]
        us = [unit_tuple(u) for u in units]
        if typ != "n" and prev != typ:
            y += WELL_GAP
        if typ == "p":
            ywell = y - 0.8
        top, w = d.mos_row(y, us, bulk, typ, typ == "pw")
        if typ == "p":
            nwells.append((ywell, top - ROW_GAP + 0.3, w))
        widths.append(w)
        y = top
        prev = typ
    y += WELL_GAP
    # Re's row, then the attenuator's row with the npn array beside it (the array's Metal3 tracks pass over the
    # resistors, above the row's own Metal2 tracks)
    top, w, _ = d.res_row(y, RES_ROWS[0][1], RKIND[RES_ROWS[0][0]])
    widths.append(w)
    y = top
    y_res = y
    w_att = d.res_row_width(RES_ROWS[1][1], RKIND[RES_ROWS[1][0]])
    w_npn = PX * (len(NPN_GRID[0]) + 2)
    total = w_att + BAND_GAP + w_npn
    top_a, w, body = d.res_row(y, RES_ROWS[1][1], RKIND[RES_ROWS[1][0]], -total / 2 + w_att / 2)
    top_n, _ = d.npn_array(body, total / 2 - w_npn / 2)
    widths.append(total)
    y = max(top_a, top_n)
    half = max(widths) / 2 + 0.6
    for y0, y1, w in nwells:   # one NWell over a pmos row and its n+ tie, thick oxide over it
        d.box("NWell", -w / 2 - 1.1, y0, w / 2 + 1.1, y1)
        d.box("TGO", -w / 2 - 1.1, y0, w / 2 + 1.1, y1)
    d.box("TGO", -half, -0.6, half, nwells[0][0] - 1.0)

    # ---- channels: trunk nets, their x ------------------------------------------------------------------------------
    rows_of = {}
    for net, lay, yt, x0, x1, w in d.tracks:
        rows_of.setdefault(net, set()).add(round(yt, 3))
    trunk_nets = [n for n in rows_of if len(rows_of[n]) > 1 or n in PORTS] + ["VEE", "ncz"]
    for n in PORTS:
        if n not in trunk_nets:
            trunk_nets.append(n)
    xt = {}
    for side, order, sgn in (("L", LEFT, -1), ("R", RIGHT, 1)):
        pos = half + KP0
        for n in order:
            if n not in trunk_nets:
                continue
            kw = KW_WIDE if n in WIDE else KW
            room = KSP_ROOMY - KSP if n in ROOMY else 0.0
            xt[n] = sgn * (pos + room + kw / 2)
            pos += kw + KSP + 2 * room
    missing = [n for n in trunk_nets if n not in xt]
    if missing:
        raise SystemExit(f"elmva_ctl: no channel for {missing}")
    ext = {}
    for net, lay, yt, x0, x1, w in d.tracks:
        if net in xt:
            reach = 0.8 if w > 0.5 else 0.3
            x0, x1 = min(x0, xt[net] - reach), max(x1, xt[net] + reach)
            if w > 0.5:   # a wide track: three vias a level, the pads one bar
                for k in range(METAL.index(lay), 3):
                    for dx in (-0.45, 0.0, 0.45):
                        d.via(VIAS[k], xt[net] + dx, yt)
                    if k > METAL.index(lay):
                        d.box(METAL[k], xt[net] - 0.65, yt - 0.2, xt[net] + 0.65, yt + 0.2)
            else:
                d.stack(xt[net], yt, lay, "M4")
            lo, hi = ext.get(net, (yt, yt))
            ext[net] = (min(lo, yt), max(hi, yt))
        d.box(lay, x0, yt - w / 2, x1, yt + w / 2)
    for net, xa, ya in d.ties:
        xn = xt[net]
        d.box("M1", min(xn - 0.3, xa), ya - 0.2, max(xn + 0.3, xa + 0.5), ya + 0.2)
        d.stack(xn, ya, "M1", "M4")
        lo, hi = ext.get(net, (ya, ya))
        ext[net] = (min(lo, ya), max(hi, ya))

    # ---- the clamp's compensation cap, beyond the left channel: bottom plate VCC, top plate ncz -----------------------
    xr = min(xt.values()) - 3.0 - 11.2
    cap = d.pcell("cmim", "cmim", {"w": "10u", "l": "20u"})
    yc = y_res
    d.top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(xr + 0.6, yc))))
    # VCC: Metal5 strap from the VCC trunk into the bottom plate (Metal5, 0.6 um round the MIM)
    yv = yc + 2.0
    for dx in (-0.3, 0.3):
        d.via("V4", xt["VCC"] + dx, yv)
    d.box("M5", xr + 10.0, yv - 0.6, xt["VCC"] + 0.6, yv + 0.6)
    ext["VCC"] = (min(ext["VCC"][0], yv), max(ext["VCC"][1], yv))
    # ncz: Via4 up from its trunk, TopVia1, a TopMetal1 strap into the top plate
    ynz = yc + 12.0
    xn = xt["ncz"]
    d.via("V4", xn, ynz)
    d.box("M5", xn - 0.6, ynz - 0.6, xn + 0.6, ynz + 0.6)
    d.box("TV1", xn - 0.21, ynz - 0.21, xn + 0.21, ynz + 0.21)
    d.box("TM1", xr + 9.0, ynz - 0.82, xn + 0.82, ynz + 0.82)
    ext["ncz"] = (min(ext["ncz"][0], ynz), max(ext["ncz"][1], ynz))

    for net, (lo, hi) in ext.items():
        kw = KW_WIDE if net in WIDE else KW
        x = xt[net]
        d.box("M4", x - kw / 2, lo - 0.6, x + kw / 2, hi + 0.6)
        ym = snap((lo + hi) / 2)
        if net in PORTS:
            d.box("M4pin", x - kw / 2, ym - 0.5, x + kw / 2, ym + 0.5)
            d.top.shapes(d.li["M4pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, ym))))
        else:
            d.top.shapes(d.li["M4txt"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, ym))))

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_ctl: {bb.width():.1f} x {bb.height():.1f} um -> {path}")
    for ch, (dx, dy) in centroids(NPN_GRID, "AB").items():
        print(f"  control pair  Q{'12'[ch == 'B']}   centroid {dx:+.2f} {dy:+.2f} units from the array centre")
    for ch, (dx, dy) in centroids(MIR_GRID, "iojp").items():
        print(f"  mirrors       {MIR_LETTERS[ch]:4s} centroid {dx:+.2f} {dy:+.2f} units from the array centre")
    for name, units in RES_ROWS:
        groups = {}
        for k, u in enumerate(units):
            if u[1] != "-" and u[0][:-1].rstrip("_") in ATT_GROUPS + RE_GROUPS:
                groups.setdefault(u[0][:-1].rstrip("_"), []).append(k)
        fam = lambda g: "att" if g in ATT_GROUPS else g[:4]
        for g, ks in groups.items():
            real = [k for h, kk in groups.items() if fam(h) == fam(g) for k in kk]
            mid = (min(real) + max(real)) / 2
            print(f"  {name:13s} {g:6s} centroid {sum(ks) / len(ks) - mid:+.2f} places from its group's centre")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_ctl.gds")
