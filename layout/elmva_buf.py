# ======================================================================================================================
# elmva_buf.py: load rail and emitter-follower outputs drawn from the kit's PCells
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

# ---- floor plan, bottom to top: sinks, VBN units, resistor band with the npn array beside it, shunt, lift, source ---
# Every net leaves its section on a horizontal track (Metal2 over a MOS row, Metal3 over the npn array and under the
# resistors) to its Metal4 trunk in a side channel; the + side's signal nets left, the - side's right, in the same
# places; IOP/ION outermost, so that no other net's track crosses them.
TIE_H = 0.6                  # tie Activ height
DEV_GAP = 0.8                # tie Activ to device Activ (a pmos's pSD 0.4 below its Activ, 0.4 clear of the n+ tie)
UGAP = 0.8                   # Activ to Activ between devices of a row
SIDE_GAP = 3.0               # Activ to Activ where a vertical tie stands between (the source's 50 um fingers)
TRK0, TRK = 0.45, 0.70       # first source/drain track above a device's Activ foot, track pitch (room for a pad)
TW = 0.26                    # Metal2 track width
STRIP = 0.29                 # source/drain Metal1 strip, widened from the PCell's 0.16 um for Via1
G_TRACK = 0.75               # first gate track above the gate bar's contacts
ROW_GAP = 1.2                # last gate track to the next row's tie
VIA = 0.19
PAD = 0.40                   # intermediate metal pad (0.16 um2 >= 0.144 um2 Mn.d)
KW, KW_WIDE = 0.36, 2.0      # Metal4 trunk width: signal nets, supplies and the rail (6 mA)
K_GAP = 0.8                  # between trunks (wide-metal space 0.6 um)
NW_M = 0.8                   # NWell beyond an n+ tie inside thick oxide (NW.e1 0.62 um)
WELL_GAP = 3.0               # between the nwells of different nets, and nmos rows to a nwell

# channels: net -> (side, index); the wide nets carry the rail's and the supplies' milliamperes
CHAN = {"VEE": ("L", 0), "VBN": ("L", 1), "ENH": ("L", 2), "NR": ("L", 3), "ER": ("L", 4), "R1": ("L", 5),
        "VD": ("L", 6), "KP1": ("L", 7), "CFP": ("L", 8), "OUTP": ("L", 9), "IOP": ("L", 10),
        "VCC": ("R", 0), "RT": ("R", 1), "LD": ("R", 2), "GR": ("R", 3), "PG": ("R", 4), "BL": ("R", 5),
        "ENL": ("R", 6), "KN1": ("R", 7), "CFN": ("R", 8), "OUTN": ("R", 9), "ION": ("R", 10)}
WIDE = {"VEE", "VCC", "RT"}
PORTS = "VCC VD IOP ION OUTP OUTN VBN ENH ENL VEE".split()

L = {  # (layer, datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "M4pin": (50, 2), "M4txt": (50, 25),
}

# ---- MOS rows: (PCell, w, l, ng, drain, gate, source); the sources are the outer strips of each device -----------------
N = ("nmosHV", 56.0, 2.0, 14)                                    # a quarter of a follower sink
SINKS = [N + ("OUTP", "VBN", "VEE"), N + ("OUTN", "VBN", "VEE"),  # ABBA: both centroids on the row's centre
         N + ("OUTN", "VBN", "VEE"), N + ("OUTP", "VBN", "VEE")]
U = ("nmosHV", 4.0, 2.0, 1)
VBN_UNITS = [U + ("ER", "VBN", "VEE"), U + ("LD", "VBN", "VEE"), U + ("ER", "VBN", "VEE"), U + ("LD", "VBN", "VEE"),
             U + ("ER", "VBN", "VEE"), U + ("LD", "VBN", "VEE"), U + ("ER", "VBN", "VEE"), U + ("LD", "VBN", "VEE"),
             U + ("ER", "VBN", "VEE"), ("nmosHV", 20.0, 0.45, 2, "NR", "ENH", "VEE"),
             ("nmosHV", 4.0, 0.45, 1, "ER", "ENL", "VEE")]   # XMK1-5 and XML1-4 alternate; XMRS; XMRE
SHUNT = [("pmosHV", 320.0, 0.5, 32, "VEE", "GR", "RT")]
LIFT = [("pmosHV", 4.0, 0.45, 1, "BL", "ENL", "VCC"), ("pmosHV", 50.0, 0.5, 5, "LD", "LD", "VCC"),
        ("pmosHV", 50.0, 0.5, 5, "GR", "LD", "VCC"), ("pmosHV", 8.0, 0.45, 1, "PG", "ENH", "VCC")]
S = ("pmosHV", 1500.0, 0.5, 30, "RT", "PG", "VCC")                # a sixth of the 60:1 source
SOURCE = [S, S, S, ("pmosHV", 150.0, 0.5, 3, "PG", "PG", "VCC"), S, S, S]   # the mirror diode at the centre
SOURCE_HALF = 94.0           # about half the source row's width: a first place of the npn array, which then stands
                             # halfway between the IOP and ION trunks

# ---- npn array: one letter a unit, rows bottom to top; name, collector, base, emitter ----------------------------------
NPN = {"p": ("QFP", "CFP", "IOP", "OUTP"), "n": ("QFN", "CFN", "ION", "OUTN"),
       "P": ("QCP", "RT", "RT", "CFP"), "N": ("QCN", "RT", "RT", "CFN"),
       "a": ("QKP1", "RT", "RT", "KP1"), "b": ("QKN1", "RT", "RT", "KN1"),
       "c": ("QKP2", "KP1", "KP1", "IOP"), "d": ("QKN2", "KN1", "KN1", "ION"),
       "e": ("QR1", "VD", "VD", "R1"), "f": ("QR2", "R1", "R1", "ER")}
GRID = ["pnnppnnp", "nppnnppn", "  PNNP  ", "  NPPN  ", "   ab   ", "   cd   ", "   ef   "]   # ABBA / BAAB
# Tracks by name, reversed on every other row (so the follower rows balance each other); the clamps' lower row is
# alone, so its order is given: IOP as near KP1's tracks as ION to KN1's.
ORDER = {5: {"C": ("KP1", "KN1"), "B": ("KN1", "KP1"), "E": ("ION", "IOP")}}
PX, PY = 6.30, 6.71          # unit pitch: the PCell's Activ rings abut
RING_X, RING_Y0, RING_Y1 = 3.15, -3.13, 3.58
WALL = 0.50
C_SLOTS, B_SLOTS, E_SLOTS = (1.60, 2.90), (-1.60, -2.90), (-0.42, 0.38)
TW3 = 0.30                   # Metal3 track width over the array

# ---- resistor band: vertical strips standing on one line, every end at the foot ----------------------------------------
# RL+ and RL- as four 52.275 um rsil segments each, ABBA / BAAB across (P N N P P N N P) with a poly dummy strip
# at either end; each chain leaves at the foot (the schematic splits RL the same way).
RL_W, RL_L, RL_PITCH = 2.0, 52.275, 4.0
RL_ORDER = "PNNPPNNP"
METERS = [  # name, PCell, w, l a segment, segments, first end, last end (the PCell's own meanders); left group first
    ("XRKP", "rhigh", 0.5, 46.5, 2, "KP1", "VEE"),
    ("XRBP", "rhigh", 0.5, 15.5, 2, "CFP", "VEE"),
    ("XRLIFT", "rsil", 1.0, 45.0, 16, "ER", "GR"),
    ("RL", None, 0, 0, 0, "", ""),
    ("XRBL", "rsil", 1.0, 50.0, 14, "RT", "BL"),
    ("XRREF", "rppd", 1.0, 44.0, 2, "NR", "PG"),
    ("XRBN", "rhigh", 0.5, 15.5, 2, "VEE", "CFN"),
    ("XRKN", "rhigh", 0.5, 46.5, 2, "VEE", "KN1"),
]
N_LEFT = 4                   # resistors left of the npn array; the array stands at the block's centre, so that
                             # IOP's tracks and ION's run equally far to their trunks
R_GAP = 3.0                  # between resistors
R_CH = 0.8                   # pitch of the Metal3 straps under the band


def snap(v):
    """v on the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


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


class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("elmva_buf")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.ends = []     # (net, x, y, layer): a wire's end to be taken to its net's trunk at height y
        self.npn = self.ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})

    def box(self, lay, x0, y0, x1, y1):
        self.top.shapes(self.li[lay]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, lay, x, y):
        h = VIA / 2
        self.box(lay, x - h, y - h, x + h, y + h)

    def tie(self, x0, y0, x1, ptype):
        """Tie strip along a row's foot: Activ under Metal1, contacts in one line (p+ on VEE, n+ in a nwell)."""
        self.box("Activ", x0, y0, x1, y0 + TIE_H)
        if ptype:
            self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + TIE_H + 0.1)
        n = int((x1 - x0 - 0.3) / 0.36)
        for k in range(n):
            cx = x0 + 0.23 + 0.36 * k
            self.box("Cont", cx - 0.08, y0 + TIE_H / 2 - 0.08, cx + 0.08, y0 + TIE_H / 2 + 0.08)
        self.box("M1", x0, y0 + 0.16, x1, y0 + TIE_H - 0.16)

    def side_tie(self, xm, y0, y1):
        """Vertical tie strip centred on xm from the foot tie at y0 up to y1 (n+ in the nwell)."""
        self.box("Activ", xm - 0.3, y0, xm + 0.3, y1)
        for k in range(int((y1 - y0 - 1.0) / 0.36)):
            cy = y0 + TIE_H + 0.3 + 0.36 * k
            self.box("Cont", xm - 0.08, cy - 0.08, xm + 0.08, cy + 0.08)
        self.box("M1", xm - 0.16, y0 + 0.16, xm + 0.16, y1)

    # ---- a MOS row -----------------------------------------------------------------------------------------------
    def mos_row(self, y0, devs, bulk, ptype, sd_tracks, g_nets, side_ties=False):
        """Devices from x = 0 on a tie at y0. sd_tracks: net -> track indices over the devices; g_nets: gate nets,
        one track each above the gate bars. Returns the row's top and right end; ends go to self.ends."""
        dev_y = y0 + TIE_H + DEV_GAP
        hmax = max(d[1] / d[3] for d in devs)
        bar0 = dev_y + hmax + 0.18
        yc = bar0 + 0.3
        gy = {n: yc + G_TRACK + TRK * k for k, n in enumerate(g_nets)}
        spans = {}
        x = SIDE_GAP if side_ties else 0.0
        for pcell, w, l, ng, dn, gn, sn in devs:
            cell = self.ly.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, dev_y))))
            wf = w / ng
            strips = sorted({round(s.dbbox().center().x, 3) for s in cell.shapes(self.li["M1"]).each()
                             if s.dbbox().height() >= wf - 0.01})
            gates = sorted(round(s.dbbox().left, 3) for s in cell.shapes(self.li["GatPoly"]).each())
            act = cell.dbbox_per_layer(self.li["Activ"])
            for i, xs in enumerate(strips):
                net = sn if i % 2 == 0 else dn
                xs += x
                if net == bulk:
                    self.box("M1", xs - STRIP / 2, y0 + 0.2, xs + STRIP / 2, dev_y + wf)
                    continue
                self.box("M1", xs - STRIP / 2, dev_y, xs + STRIP / 2, dev_y + wf)
                for k in sd_tracks[net]:
                    yt = dev_y + TRK0 + TRK * k
                    if yt > dev_y + wf - 0.2:
                        raise ValueError(f"track {k} of {net} above a {wf} um finger")
                    self.via("V1", xs, yt)
                    spans.setdefault((net, yt), []).append(xs)
            # gate bar over the fingers, a line of contacts, Metal1 over them, a stub up to the gate track
            g0, g1 = x + gates[0], x + gates[-1] + l
            self.box("GatPoly", g0, dev_y + wf + 0.18, g1, bar0 + 0.6)
            n = max(int((g1 - g0 - 0.36) / 0.5) + 1, 1)
            for k in range(n):
                cx = g0 + 0.18 + 0.5 * k if n > 1 or g1 - g0 >= 0.36 else (g0 + g1) / 2
                self.box("Cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
            self.box("M1", g0 + 0.02, yc - 0.2, g1 - 0.02, yc + 0.2)
            xg = (g0 + g1) / 2
            self.box("M1", xg - STRIP / 2, yc, xg + STRIP / 2, gy[gn] + 0.145)
            self.via("V1", xg, gy[gn])
            spans.setdefault((gn, gy[gn]), []).append(xg)
            if side_ties:     # a vertical tie beside each device: no part of its diffusion beyond 20 um (LU.a)
                self.side_tie(x - SIDE_GAP / 2, y0, dev_y + hmax)
                x += act.right + SIDE_GAP
            else:
                x += act.right + UGAP
        if side_ties:
            self.side_tie(x - SIDE_GAP / 2, y0, dev_y + hmax)
            x += SIDE_GAP / 2 - 0.3 + UGAP
        x1 = x - UGAP
        self.tie(-0.3, y0, x1 + 0.3, ptype)
        self.ends.append((bulk, -0.3 if CHAN[bulk][0] == "L" else x1 + 0.3, y0 + TIE_H / 2, "M1"))
        for (net, yt), xs in spans.items():
            self.box("M2", min(xs) - 0.15, yt - TW / 2, max(xs) + 0.15, yt + TW / 2)
            self.ends.append((net, min(xs) if CHAN[net][0] == "L" else max(xs), yt, "M2"))
        top = max(gy.values()) + 0.2 + ROW_GAP
        return top, x1

    # ---- the npn array -------------------------------------------------------------------------------------------
    def npn_unit(self, x, y):
        self.top.insert(pya.DCellInstArray(self.npn.cell_index(), pya.DTrans(pya.DVector(x, y))))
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

    def npn_tap(self, x, y, term, slot):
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

    def npn_array(self, y, xc):
        """The grid centred on xc from y up; returns its top and its VEE ring's lower left corner."""
        cols = len(GRID[0])
        x0 = xc - cols * PX / 2
        for i, row in enumerate(GRID):
            yu = y - RING_Y0 + PY * i
            nets = {"C": [], "B": [], "E": []}
            for ch in row.strip():
                _, c, b, e = NPN[ch]
                for t, n in (("C", c), ("B", b), ("E", e)):
                    if n not in nets[t]:
                        nets[t].append(n)
            slot = {(t, n): sl for t, order in ORDER.get(i, {}).items()
                    for n, sl in zip(order, {"C": C_SLOTS, "B": B_SLOTS, "E": E_SLOTS}[t])}
            for t, slots in (("C", C_SLOTS), ("B", B_SLOTS), ("E", E_SLOTS)):
                if t in ORDER.get(i, {}):
                    continue
                if len(nets[t]) > len(slots):
                    raise ValueError(f"row {row!r}: more {t} nets than tracks")
                ns = sorted(nets[t])
                if i % 2:
                    ns.reverse()
                for n, s in zip(ns, slots):
                    slot[(t, n)] = s
            span = {}
            for j, ch in enumerate(row):
                if ch == " ":
                    continue
                xu = x0 + RING_X + PX * j
                self.npn_unit(xu, yu)
                _, c, b, e = NPN[ch]
                for t, n in (("C", c), ("B", b), ("E", e)):
                    self.npn_tap(xu, yu, t, slot[(t, n)])
                    lo, hi = span.get((t, n), (xu, xu))
                    span[(t, n)] = (min(lo, xu), max(hi, xu))
            for (t, n), (lo, hi) in span.items():
                yt = yu + slot[(t, n)]
                self.box("M3", lo - 0.2, yt - TW3 / 2, hi + 0.2, yt + TW3 / 2)
                self.ends.append((n, lo if CHAN[n][0] == "L" else hi, yt, "M3"))
        # VEE: the ring's lower left corner down 1 um, below every track of the array
        self.box("M1", x0, y - 1.04, x0 + WALL, y + WALL)
        self.ends.append(("VEE", x0 + WALL, y - 0.9, "M1"))
        return y + PY * len(GRID)

    # ---- the resistor band ---------------------------------------------------------------------------------------
    def resistor(self, pcell, w, l, nseg, x, y):
        """A PCell meander standing on y from x; returns its end pads (first, last) and its right edge."""
        cell = self.ly.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "NumberOfSegments": nseg,
                                                        "SegmentSpacing": "2u"})
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        body = sorted((s.dbbox() for s in cell.shapes(self.ly.layer(128, 0)).each()), key=lambda b: b.left)
        foot = 0.2 if pcell == "rsil" else 0.28     # the end pads' centres below the body
        ends = [(snap(x + b.center().x), snap(y - foot)) for b in (body[0], body[-1])]
        return ends, x + body[-1].right

    def rl_pair(self, x, y):
        """RL+ and RL- interleaved; returns end pads as (net, x, y) and the right edge."""
        cell = self.ly.create_cell("rsil", "SG13_dev", {"w": f"{RL_W:g}u", "l": f"{RL_L:g}u",
                                                        "NumberOfSegments": 1, "SegmentSpacing": "2u"})
        xs = []
        for k in range(len(RL_ORDER)):
            xk = x + RL_PITCH * (k + 1)
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(xk, y))))
            xs.append(xk + RL_W / 2)
        for xd in (x, x + RL_PITCH * (len(RL_ORDER) + 1)):     # dummy strips: poly alone, no contact
            self.box("GatPoly", xd, y, xd + RL_W, y + RL_L)
        yb, yt = y - 0.2, y + RL_L + 0.2
        h = RL_W / 2 - 0.02

        def m1(a, b, yy):
            self.box("M1", xs[a] - h, yy - 0.13, xs[b] + h, yy + 0.13)

        def m2(a, b, yy, dy):
            for k in (a, b):
                self.via("V1", xs[k], yy)
                self.box("M2", xs[k] - 0.15, min(yy, yy + dy) - 0.15, xs[k] + 0.15, max(yy, yy + dy) + 0.15)
            self.box("M2", xs[a] - 0.15, yy + dy - 0.15, xs[b] + 0.15, yy + dy + 0.15)
        # P at 0, 3, 4, 7: foot 0 (RT), tops 0-3 on Metal2 over N's link, feet 3-4, tops 4-7 on Metal2, foot 7 (IOP)
        # N at 1, 2, 5, 6: foot 1 (RT), tops 1-2, feet 2-5 on Metal2 under P's link, tops 5-6, foot 6 (ION)
        m1(1, 2, yt)
        m1(5, 6, yt)
        m2(0, 3, yt, 0.9)
        m2(4, 7, yt, 0.9)
        m1(3, 4, yb)
        m2(2, 5, yb, -0.9)
        m1(0, 1, yb)
        return [("RT", xs[0], yb), ("ION", xs[6], yb), ("IOP", xs[7], yb)], x + RL_PITCH * (len(RL_ORDER) + 1) + RL_W

    def band(self, y, x, meters):
        """Resistors side by side on y from x; returns their end pads as (net, x, y) and the right edge."""
        pads = []
        for name, pcell, w, l, nseg, na, nb in meters:
            if pcell is None:
                p, xr = self.rl_pair(x, y)
                pads.extend(p)
            else:
                (ea, eb), xr = self.resistor(pcell, w, l, nseg, x, y)
                pads.extend([(na, ea[0], ea[1]), (nb, eb[0], eb[1])])
            x = xr + R_GAP
        return pads, x - R_GAP

    def drop_ends(self, pads, ytop):
        """Each resistor end down on Metal2 to its own strap height below ytop; straps go out on Metal3."""
        # IOP and ION lowest, a free strap above them: no other strap runs beside theirs
        order = sorted(pads, key=lambda p: (p[0] in ("IOP", "ION"), p[1]))
        for k, (net, x, y) in enumerate(order):
            ys = ytop - R_CH * (k + 1 + (net in ("IOP", "ION")))
            self.via("V1", x, y)
            self.box("M2", x - 0.15, ys - 0.15, x + 0.15, y + 0.15)
            self.via("V2", x, ys)
            self.box("M3", x - 0.2, ys - 0.2, x + 0.2, ys + 0.2)
            self.ends.append((net, x, ys, "M3"))
        return ytop - R_CH * (len(order) + 2)


# ---- the buffer ------------------------------------------------------------------------------------------------------
def build(path, x_mid=None):
    """Draws the block and writes it to path (when given); returns the IOP and ION trunks' places."""
    d = Drawing()
    y = 0.0
    rows = {}
    # nmos rows on VEE
    rows["sinks"] = (y, None)
    y, x_s = d.mos_row(y, SINKS, "VEE", True, {"OUTP": [1, 3], "OUTN": [2, 4]}, ["VBN"])
    y_nmos0 = -0.5
    rows["units"] = (y, None)
    y, x_u = d.mos_row(y, VBN_UNITS, "VEE", True, {"ER": [1], "LD": [3], "NR": [6]}, ["VBN", "ENH", "ENL"])
    y_nmos1 = y
    widths = [x_s, x_u]
    # resistor band standing above the straps, the npn array at the block's centre between its two groups
    n_pads = sum(2 for m in METERS if m[1]) + 4
    y_band = y + R_CH * (n_pads + 1) + 1.5
    pads, x_left = d.band(y_band, 0.0, METERS[:N_LEFT])
    x_mid = max(x_left + 4.0 + len(GRID[0]) * PX / 2, x_mid or SOURCE_HALF)
    y_top = d.npn_array(y_band + 2.0, x_mid)
    more, x_right = d.band(y_band, x_mid + len(GRID[0]) * PX / 2 + 4.0, METERS[N_LEFT:])
    d.drop_ends(pads + more, y_band - 1.0)
    widths.append(x_right)
    y = max(y_band + max(RL_L, max(m[3] for m in METERS if m[1])) + 2.5, y_top + 1.0)
    # the shunt in its own nwell on RT, then the lift mirror and the source in one nwell on VCC
    y += WELL_GAP
    nw = []
    y0 = y
    y, x_sh = d.mos_row(y, SHUNT, "RT", False, {"VEE": [1, 4, 7]}, ["GR"])
    nw.append((y0, y, x_sh, "RT"))
    widths.append(x_sh)
    y += WELL_GAP
    y0 = y
    y, x_l = d.mos_row(y, LIFT, "VCC", False, {"BL": [0], "PG": [2], "LD": [4], "GR": [8]}, ["LD", "ENL", "ENH"])
    widths.append(x_l)
    y, x_p = d.mos_row(y, SOURCE, "VCC", False, {"RT": [3, 13, 23, 33, 43, 53, 63], "PG": [8]}, ["PG"], True)
    nw.append((y0, y, max(x_l, x_p), "VCC"))
    widths.append(x_p)
    for y_lo, y_hi, x1, _ in nw:
        d.box("NWell", -0.3 - NW_M, y_lo - NW_M, x1 + 0.3 + NW_M, y_hi - ROW_GAP + 0.2)
        d.box("TGO", -0.3 - NW_M, y_lo - NW_M, x1 + 0.3 + NW_M, y_hi - ROW_GAP + 0.2)
    d.box("TGO", -0.7, y_nmos0, max(x_s, x_u) + 0.7, y_nmos1 - ROW_GAP + 0.2)
    xl_edge, xr_edge = -0.3 - NW_M, max(widths) + 0.3 + NW_M

    # trunks: Metal4 lines in the side channels, each at its place; every end runs out to it
    def trunk_x(net):
        side, k = CHAN[net]
        pos = {}
        for s in "LR":
            names = sorted((kk, nn) for nn, (ss, kk) in CHAN.items() if ss == s)
            edge = xl_edge - 1.0 if s == "L" else xr_edge + 1.0
            prev = 0.0
            for kk, nn in names:
                wdt = KW_WIDE if nn in WIDE else KW
                if s == "L":
                    edge -= prev / 2 + (K_GAP if prev else 0) + wdt / 2
                else:
                    edge += prev / 2 + (K_GAP if prev else 0) + wdt / 2
                pos[nn] = edge
                prev = wdt
        return pos[net]

    span = {}
    for net, x, yy, lay in d.ends:
        xt = trunk_x(net)
        wdt = KW_WIDE if net in WIDE else KW
        lo, hi = (min(x, xt), max(x, xt))
        if lay == "M1":
            d.box("M1", lo - 0.2, yy - 0.14, hi + 0.2, yy + 0.14)
            d.via("V1", xt, yy)
            d.box("M2", xt - PAD / 2, yy - PAD / 2, xt + PAD / 2, yy + PAD / 2)
            d.via("V2", xt, yy)
            d.box("M3", xt - PAD / 2, yy - PAD / 2, xt + PAD / 2, yy + PAD / 2)
        elif lay == "M2":
            d.box("M2", lo - 0.15, yy - TW / 2, hi + 0.15, yy + TW / 2)
            d.via("V2", xt, yy)
            d.box("M3", xt - PAD / 2, yy - PAD / 2, xt + PAD / 2, yy + PAD / 2)
        else:
            d.box("M3", lo - 0.15, yy - TW3 / 2, hi + 0.15, yy + TW3 / 2)
        d.via("V3", xt, yy)
        a, b = span.get(net, (yy, yy))
        span[net] = (min(a, yy), max(b, yy))
    for net, (a, b) in span.items():
        xt = trunk_x(net)
        wdt = KW_WIDE if net in WIDE else KW
        d.box("M4", xt - wdt / 2, a - 0.6, xt + wdt / 2, b + 0.6)
        ym = snap((a + b) / 2)
        lay = "M4pin" if net in PORTS else "M4txt"
        if net in PORTS:
            d.box("M4pin", xt - wdt / 2, ym - 0.5, xt + wdt / 2, ym + 0.5)
        d.top.shapes(d.li[lay]).insert(pya.DText(net, pya.DTrans(pya.DVector(xt, ym))))
    missing = [p for p in PORTS if p not in span]
    if missing:
        raise ValueError(f"ports with no wire: {missing}")

    if path is None:
        return trunk_x("IOP"), trunk_x("ION")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_buf: {bb.width():.1f} x {bb.height():.1f} um -> {path}")
    groups = (("followers", GRID[0:2]), ("diodes", [r.strip() for r in GRID[2:4]]), ("RL", [RL_ORDER]), ("sinks", ["PNNP"]))
    for title, grid in groups:
        letters = sorted({c for r in grid for c in r})
        for ch, (dx, dy) in centroids(grid, letters).items():
            print(f"  {title:9s} {ch} centroid {dx:+.2f} {dy:+.2f} units from the group's centre")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_buf.gds", sum(build(None)) / 2)
