# ======================================================================================================================
# elmva_dac.py: trim DAC drawn from the kit's sg13_hv_nmos and sg13_hv_pmos PCells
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

# ---- a row, bottom to top (um from the row's base) -------------------------------------------------------------------
# Tie strip along the row's foot; units above it, gates up. Each source/drain Metal1 strip drops a Via1 onto its net's
# Metal2 track across the row; a gate's poly neck rises to a contact and a Metal1 stub up to its gate track. Tracks
# end on Metal3 trunks in the side channels. A terminal on the row's bulk net runs down its strip to the tie instead.
TIE_H = 0.6                  # tie Activ height (contacts in one line)
DEV_GAP = 0.8                # tie Activ to unit Activ (pmos: its pSD 0.4 below Activ, 0.4 clear of the n+ tie)
UGAP = 0.8                   # Activ to Activ between units of a row
SLOT0, SLOT = 0.3, 0.5       # first source/drain track above the unit's Activ foot, track pitch
TW = 0.2                     # Metal2 track width
STRIP = 0.29                 # source/drain Metal1 strip, widened from the PCell's 0.16 um for Via1
G_UP, G_TRACK = 0.4, 0.55    # gate contact above the strips' top; first gate track above the contact
ROW_GAP = 0.5                # last gate track to the next row's tie
VIA = 0.19
PAD = 0.40                   # Metal2 pad under a Via2 (0.16 um2 >= 0.144 um2)
KW = 0.30                    # Metal3 trunk width
KP0, KPITCH = 1.2, 1.0       # first trunk 1.2 um outside the widest row, then 1 um apart
WELL_GAP = 3.0               # nmos rows to the nwell of the pmos rows

L = {  # (layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "M3pin": (30, 2), "M3txt": (30, 25),
}

# ---- devices ---------------------------------------------------------------------------------------------------------
# unit kind -> (PCell, w, l); the instance name -> kind, drain, gate, source (the schematic's order d g s)
KIND = {"n8": ("sg13_hv_nmos", 4.0, 8.0), "p8": ("sg13_hv_pmos", 4.0, 8.0), "nr": ("sg13_hv_nmos", 4.0, 2.0),
        "nc": ("sg13_hv_nmos", 8.0, 1.0), "sw": ("sg13_hv_nmos", 0.5, 0.45), "ss": ("sg13_hv_nmos", 1.0, 0.45),
        "cs": ("sg13_hv_nmos", 2.0, 0.5)}
DEV = {"XMR": ("nr", "PX", "VBN", "VEE"), "XMC": ("nc", "PD", "PD", "PX"),
       "XPU": ("p8", "ND", "PD", "VCC"), "XPC": ("p8", "VCAS", "PD", "VCC"), "XD": ("p8", "PD", "PD", "VCC"),
       "XC1": ("n8", "VCAS", "VCAS", "NC1"), "XC2": ("n8", "NC1", "NC1", "VEE"), "XND": ("n8", "ND", "ND", "VEE"),
       "XN0": ("n8", "D0", "ND", "VEE"), "XN1": ("n8", "D1", "ND", "VEE"), "XN2": ("n8", "D2", "ND", "VEE"),
       "XN3": ("n8", "D3", "ND", "VEE"), "XCAS": ("cs", "NS", "VCAS", "NM"),
       "XSN": ("ss", "ION", "SB", "NS"), "XSP": ("ss", "IOP", "S", "NS")}
for _b in range(4):
    DEV[f"XS{_b}"] = ("sw", "NM", f"M{_b}", f"D{_b}")
    DEV[f"XS{_b}B"] = ("sw", "VCC", f"M{_b}B", f"D{_b}")

# ---- the cell array: one letter a unit, '.' a dummy (every terminal on the bulk net) -----------------------------------
# Binary cells 1, 2, 4, 8 and the unit diode XND in one 4 x 4 common-centroid block: cell 8 on the chequerboard,
# cells 4 and 2 in point-symmetric pairs, cell 1 and the diode in the two centre places left; a ring of dummies.
N_LETTERS = {"d": "XND", "0": "XN0", "1": "XN1", "2": "XN2", "3": "XN3"}
N_GRID = ["......",
          ".3231.",
          ".2303.",
          ".3d32.",
          ".1323.",
          "......"]
# The pmos diode (17 units), the two output units into ND (u) and into the cascode stack (c), 3 x 7 with both pairs
# about the centre unit; a ring of dummies.
P_LETTERS = {"D": "XD", "u": "XPU", "c": "XPC"}
P_GRID = [".........",
          ".DDDcDDD.",
          ".DDuDuDD.",
          ".DDDcDDD.",
          "........."]

# ---- channels: net -> (side, trunk index); ports are labelled on their trunk ------------------------------------------
# IOP and ION (and S, SB) take the same place on either side: their wires mirror each other.
CHAN = {"IOP": ("L", 0), "S": ("L", 1), "VEE": ("L", 2), "VCC": ("L", 3), "PD": ("L", 4), "ND": ("L", 5),
        "D0": ("L", 6), "D1": ("L", 7), "D2": ("L", 8), "D3": ("L", 9), "NM": ("L", 10), "VCAS": ("L", 11),
        "PX": ("L", 12), "NC1": ("L", 13), "VBN": ("L", 14), "M3": ("L", 15), "M2": ("L", 16), "M1": ("L", 17),
        "M0": ("L", 18),
        "ION": ("R", 0), "SB": ("R", 1), "NS": ("R", 2), "M3B": ("R", 3), "M2B": ("R", 4), "M1B": ("R", 5),
        "M0B": ("R", 6)}
PORTS = "VCC S SB M3 M3B M2 M2B M1 M1B M0 M0B IOP ION VBN VEE".split()


def snap(v):
    """v on the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def expand(grid, letters, base):
    """Grid rows (top row first as written) into rows of (instance stem, flip), bottom row first; a '.' is a dummy
    of the array's unit kind base."""
    return [[("dummy", base) if ch == "." else (letters[ch], False) for ch in line] for line in reversed(grid)]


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


# ---- drawing ---------------------------------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("elmva_dac")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.cells = {}
        self.taps = {}     # net -> list of (x, y): a tie's Metal1 end, to be taken to the net's trunk

    def box(self, lay, x0, y0, x1, y1):
        self.top.shapes(self.li[lay]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, lay, x, y):
        h = VIA / 2
        self.box(lay, x - h, y - h, x + h, y + h)

    def pcell(self, kind):
        if kind not in self.cells:
            name, w, l = KIND[kind]
            pcell = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[name]
            self.cells[kind] = self.ly.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        return self.cells[kind]

    def row(self, y0, x0, units, bulk, sd_slots, g_slots, ptype):
        """One row of units from x0 at base y0: units are (kind, d, g, s, flip), d None for a dummy.
        Returns the row's top, its right end and its tracks as {net: [(y, first via x, last via x)]}."""
        ws = [KIND[u[0]][1] for u in units]
        dev_y = y0 + TIE_H + DEV_GAP
        strip_top = dev_y + max(max(ws), SLOT0 + SLOT * (len(sd_slots) - 1) + 0.2)
        gy = strip_top + G_UP
        tracks = {n: (dev_y + SLOT0 + SLOT * k, []) for k, n in enumerate(sd_slots)}
        gtracks = {n: (gy + G_TRACK + SLOT * k, []) for k, n in enumerate(g_slots)}
        x = x0
        for kind, d, g, s, flip in units:
            _, w, l = KIND[kind]
            la = l + 0.68
            cell = self.pcell(kind)
            tr = pya.DTrans(pya.DTrans.M90, pya.DVector(x + la, dev_y)) if flip else pya.DTrans(pya.DVector(x, dev_y))
            self.top.insert(pya.DCellInstArray(cell.cell_index(), tr))
            xl, xr, xg = x + 0.15, x + la - 0.15, x + la / 2
            dummy = d is None
            left, right = (d, s) if flip else (s, d)
            # poly neck, gate contact, Metal1 pad
            self.box("GatPoly", xg - 0.18, dev_y + w, xg + 0.18, gy + 0.15)
            self.box("Cont", xg - 0.08, gy - 0.08, xg + 0.08, gy + 0.08)
            self.box("M1", xg - 0.18, gy - 0.18, xg + 0.18, gy + 0.18)
            for xs, net in ((xl, left), (xr, right)):
                lo = y0 + 0.15 if (dummy or net == bulk) else dev_y
                hi = gy + 0.18 if (dummy and xs == xl) else strip_top
                self.box("M1", xs - STRIP / 2, lo, xs + STRIP / 2, hi)
                if not dummy and net != bulk:
                    yt, xs_list = tracks[net]
                    self.via("V1", xs, yt)
                    xs_list.append(xs)
            if dummy:
                self.box("M1", xl - STRIP / 2, gy - 0.18, xg, gy + 0.18)
            else:
                yt, xs_list = gtracks[g]
                self.box("M1", xg - STRIP / 2, gy, xg + STRIP / 2, yt + 0.145)
                self.via("V1", xg, yt)
                xs_list.append(xg)
            x += la + UGAP
        x1 = x - UGAP
        # the tie along the row's foot
        self.box("Activ", x0 - 0.3, y0, x1 + 0.3, y0 + TIE_H)
        if ptype:
            self.box("pSD", x0 - 0.4, y0 - 0.1, x1 + 0.4, y0 + TIE_H + 0.1)
        n = int((x1 - x0 + 0.6 - 0.3) / 0.36)
        for k in range(n):
            cx = x0 - 0.3 + 0.23 + 0.36 * k
            self.box("Cont", cx - 0.08, y0 + TIE_H / 2 - 0.08, cx + 0.08, y0 + TIE_H / 2 + 0.08)
        self.box("M1", x0 - 0.3, y0 + 0.16, x1 + 0.3, y0 + TIE_H - 0.16)
        self.taps.setdefault(bulk, []).append((x0 - 0.3, y0 + TIE_H / 2))
        out = {}
        for n, (yt, xs_list) in list(tracks.items()) + list(gtracks.items()):
            if xs_list:
                out.setdefault(n, []).append((yt, min(xs_list), max(xs_list)))
        top = gy + G_TRACK + SLOT * max(len(g_slots) - 1, 0) + 0.1 + ROW_GAP if g_slots else gy + 0.2 + ROW_GAP
        return top, x1, out


def unit_list(rows_named, dev):
    """Named rows into (kind, d, g, s, flip) tuples; a dummy of a row takes the row's unit kind."""
    out = []
    for row, kind in rows_named:
        units = []
        for name, flip in row:
            if name == "dummy":
                units.append((kind, None, None, None, False))
            else:
                k, d, g, s = dev[name]
                units.append((k, d, g, s, flip))
        out.append(units)
    return out


# ---- the DAC ---------------------------------------------------------------------------------------------------------
def build(path):
    d = Drawing()
    groups = [  # rows bottom to top: units, bulk, source/drain tracks, gate tracks, p-type tie
        ("misc", [[("XMC", False), ("XMR", False), ("XC2", False), ("XC1", False)]], "n8",
         "VEE", ["PD", "PX", "NC1", "VCAS"], ["PD", "VBN", "NC1", "VCAS"], True),
        ("cells", expand(N_GRID, N_LETTERS, "n8"), "n8",
         "VEE", ["D0", "D1", "D2", "D3", "ND"], ["ND"], True),
        ("switches", [[("XS3", False), ("XS2", False), ("XS1", False), ("XS0", False),
                       ("XS0B", True), ("XS1B", True), ("XS2B", True), ("XS3B", True)]], "sw",
         "VEE", ["D0", "D1", "D2", "D3", "NM", "VCC"], ["M3", "M2", "M1", "M0", "M0B", "M1B", "M2B", "M3B"], True),
        # sign steering: XSP and XSN mirror images about the cascode, their drains outward
        ("steering", [[("XSP", True), ("XCAS", False), ("XSN", False)]], "ss",
         "VEE", ["IOP", "NS", "NM", "ION"], ["S", "VCAS", "SB"], True),
        ("pmos", expand(P_GRID, P_LETTERS, "p8"), "p8",
         "VCC", ["PD", "ND", "VCAS"], ["PD"], False),
    ]
    y = 0.0
    rows_out = {}
    widths = []
    spans = {}
    nwell = None
    for name, rows, dkind, bulk, sd, gs, ptype in groups:
        if name == "pmos":
            y += WELL_GAP
            y_nw = y - 0.8
        units = unit_list([([(r[0], r[1]) for r in row], dkind) for row in rows], DEV)
        # centre each row on x = 0
        for urow in units:
            la = sum(KIND[u[0]][2] + 0.68 for u in urow) + UGAP * (len(urow) - 1)
            top, x1, out = d.row(y, -la / 2, urow, bulk, sd, gs, ptype)
            widths.append(la)
            for n, segs in out.items():
                rows_out.setdefault(n, []).extend(segs)
            y = top
        spans[name] = y
        if name == "pmos":
            nwell = (y_nw, y)
    half = max(widths) / 2 + 0.3
    chan = {"L": lambda k: -half - KP0 - KPITCH * k, "R": lambda k: half + KP0 + KPITCH * k}

    # tracks to trunks
    trunk_y = {}
    for net, segs in rows_out.items():
        side, k = CHAN[net]
        xt = chan[side](k)
        for yt, xa, xb in segs:
            x0, x1 = min(xa, xt) - 0.15, max(xb, xt) + 0.15
            d.box("M2", x0, yt - TW / 2, x1, yt + TW / 2)
            d.via("V2", xt, yt)
            lo, hi = trunk_y.get(net, (yt, yt))
            trunk_y[net] = (min(lo, yt), max(hi, yt))
    # ties to the bulk trunks: Metal1 out to the trunk, Via1, a Metal2 pad, Via2
    for net, pts in d.taps.items():
        side, k = CHAN[net]
        xt = chan[side](k)
        for xa, yt in pts:
            d.box("M1", xt - 0.2, yt - 0.14, xa, yt + 0.14)
            d.via("V1", xt, yt)
            d.box("M2", xt - PAD / 2, yt - PAD / 2, xt + PAD / 2, yt + PAD / 2)
            d.via("V2", xt, yt)
            lo, hi = trunk_y.get(net, (yt, yt))
            trunk_y[net] = (min(lo, yt), max(hi, yt))
    for net, (lo, hi) in trunk_y.items():
        side, k = CHAN[net]
        xt = chan[side](k)
        d.box("M3", xt - KW / 2, lo - 0.6, xt + KW / 2, hi + 0.6)   # covers a port's 1 um pin
        ym = snap((lo + hi) / 2)
        if net in PORTS:
            d.box("M3pin", xt - KW / 2, ym - 0.5, xt + KW / 2, ym + 0.5)
            d.top.shapes(d.li["M3pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(xt, ym))))
        else:
            d.top.shapes(d.li["M3txt"]).insert(pya.DText(net, pya.DTrans(pya.DVector(xt, ym))))

    # one nwell over the pmos rows and their n+ ties; thick oxide over every row
    d.box("NWell", -half - 0.8, nwell[0], half + 0.8, nwell[1])   # 0.8 um round the n+ ties (NW.e1 0.62)
    d.box("TGO", -half - 0.4, -0.5, half + 0.4, spans["steering"])
    d.box("TGO", -half - 0.8, nwell[0], half + 0.8, nwell[1])

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_dac: {bb.width():.1f} x {bb.height():.1f} um -> {path}")
    for title, grid, letters in (("cells", N_GRID, N_LETTERS), ("pmos", P_GRID, P_LETTERS)):
        for ch, (dx, dy) in centroids(grid, [c for c in letters]).items():
            print(f"  {title:6s} {letters[ch]:4s} centroid {dx:+.2f} {dy:+.2f} units from the array centre")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_dac.gds")
