# ======================================================================================================================
# elmva_ls.py: level shifter drawn from the kit's MOS PCells, the latch's two halves mirror images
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

# ---- floorplan (um) --------------------------------------------------------------------------------------------------
# The hv nmos row hangs below y = 0, the hv pmos row (one NWell on VCC) stands on y = YP; the channel between holds
# the Metal2 tracks. Left half: X1 and Y; the right half is its mirror image about x = 0 (X2 and YB). The 1.2 V
# inverter stands apart on the left, in its own NWell on VDDD, outside the thick-oxide area.
YP = 5.0                     # pmos row's active bottom
GATE = 0.55                  # gate contact centre beyond the active edge, on the channel side
TRACK = {"A": 1.3, "AB": 1.9, "X1": 2.5, "X2": 3.1}    # Metal2 tracks across the channel
TW = 0.30                    # Metal2 track width
SW = 0.16                    # Metal1 stub width (the PCell's own strip)
VIA = 0.19                   # Via1, Via2
VEE_Y = (-5.8, -5.0)         # VEE bus over the substrate tie strip
VCC_Y = (10.2, 11.0)         # VCC bus over the NWell tie strip
VDDD_Y = (7.2, 8.0)          # VDDD bus over the inverter's NWell tie
# name, PCell, w, l, left active edge (left half), row ('n' below 0, 'p' above YP), drain side ('L' or 'R')
HALF = [
    ("XN1", "nmosHV", 4.0, 0.45, -2.60, "n", "R"),   # A at the gate; drain X1 under XP1's drain
    ("XP1", "pmosHV", 0.5, 1.00, -3.15, "p", "R"),   # gate X2, drain X1
    ("XOYN", "nmosHV", 2.0, 0.45, -6.20, "n", "L"),  # gate X1, drain Y
    ("XOYP", "pmosHV", 4.0, 0.45, -6.20, "p", "L"),  # gate X1, drain Y
]
MIRROR = {"XN1": "XN2", "XP1": "XP2", "XOYN": "XOBN", "XOYP": "XOBP"}
INV_X = -11.80               # the 1.2 V inverter's left active edge
INV = [("XIN", "nmos", 0.5, 0.13, "n"), ("XIP", "pmos", 1.0, 0.13, "p")]
PORTS = "VCC VDDD VEE A Y YB".split()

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
        """Via1 with 0.21 x 0.29 um Metal1 and 0.29 x 0.29 um Metal2 around it."""
        h = VIA / 2
        self.box("V1", x - h, y - h, x + h, y + h)
        self.box("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("M2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        h = VIA / 2
        self.box("V2", x - h, y - h, x + h, y + h)
        self.box("M2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("M3", x - 0.145, y - 0.2, x + 0.145, y + 0.2)

    def mos(self, pcell, w, l, x, y, flip):
        """One finger at active corner (x, y), flipped about its own centre when flip; returns its strips and gate."""
        cell = self.ly.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        act = max((s.dbbox() for s in cell.shapes(self.li["Activ"]).each()), key=lambda b: b.area())
        gate = max((s.dbbox() for s in cell.shapes(self.li["GatPoly"]).each()), key=lambda b: b.area())
        strips = sorted({(round(s.dbbox().center().x, 3)) for s in cell.shapes(self.li["M1"]).each()})
        if flip:
            tr = pya.DTrans(pya.DTrans.M90, pya.DVector(x + act.right, y))
            strips = sorted(x + act.right - s for s in strips)
        else:
            tr = pya.DTrans(pya.DVector(x, y))
            strips = [x + s for s in strips]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), tr))
        return {"strips": strips, "gate": x + gate.center().x, "gl": gate.width(), "y0": y, "y1": y + w,
                "x0": x, "x1": x + act.right}

    def gate_contact(self, dev, side):
        """Poly pad with one contact GATE beyond the active edge on side ('top' or 'bottom'); returns its centre."""
        xg = dev["gate"]
        yc = dev["y1"] + GATE if side == "top" else dev["y0"] - GATE
        hp = max(0.15, dev["gl"] / 2)
        self.box("GatPoly", xg - dev["gl"] / 2, dev["y1"] if side == "top" else dev["y0"], xg + dev["gl"] / 2, yc)
        self.box("GatPoly", xg - hp, yc - 0.15, xg + hp, yc + 0.15)
        self.box("Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
        self.box("M1", xg - 0.08, yc - 0.13, xg + 0.08, yc + 0.13)
        return xg, yc

    def vline(self, x, ya, yb, w=SW):
        self.box("M1", x - w / 2, ya, x + w / 2, yb)

    def track(self, net, xa, xb):
        y = TRACK[net]
        self.box("M2", min(xa, xb) - 0.145, y - TW / 2, max(xa, xb) + 0.145, y + TW / 2)


def build(path):
    d = Drawing("elmva_ls")
    dev = {}
    # ---- latch and output inverters: left half, then its mirror image ------------------------------------------------
    for name, pcell, w, l, x, row, dside in HALF:
        y = -w if row == "n" else YP
        left = d.mos(pcell, w, l, x, y, False)
        aw = left["x1"] - left["x0"]
        right = d.mos(pcell, w, l, -x - aw, y, True)
        for nm, dv, drain_side in ((name, left, dside), (MIRROR[name], right, "L" if dside == "R" else "R")):
            dv["d"] = dv["strips"][-1] if drain_side == "R" else dv["strips"][0]
            dv["s"] = dv["strips"][0] if drain_side == "R" else dv["strips"][-1]
            dv["row"] = row
            dev[nm] = dv
    # ---- 1.2 V inverter ----------------------------------------------------------------------------------------------
    for name, pcell, w, l, row in INV:
        y = -w if row == "n" else YP
        dv = d.mos(pcell, w, l, INV_X, y, False)
        dv["d"], dv["s"], dv["row"] = dv["strips"][0], dv["strips"][-1], row
        dev[name] = dv

    # ---- gates onto their lines and tracks ---------------------------------------------------------------------------
    g = {}
    for name, dv in dev.items():
        g[name] = d.gate_contact(dv, "top" if dv["row"] == "n" else "bottom")
    for a, b, net in (("XOYN", "XOYP", "X1"), ("XOBN", "XOBP", "X2")):   # output inverters: one gate line each
        xg = g[a][0]
        d.vline(xg, g[a][1] - 0.13, g[b][1] + 0.13)
        d.via1(xg, TRACK[net])
    xa = g["XIN"][0]                                                        # the inverter's gate line: port A
    d.vline(xa, g["XIN"][1] - 0.13, g["XIP"][1] + 0.13)
    d.via1(xa, TRACK["A"])
    d.track("A", xa, g["XN1"][0])
    for name, net in (("XN1", "A"), ("XN2", "AB"), ("XP1", "X2"), ("XP2", "X1")):
        xg, yg = g[name]
        y = TRACK[net]
        d.vline(xg, min(yg, y), max(yg, y))
        d.via1(xg, y)
    # ---- drains ------------------------------------------------------------------------------------------------------
    for nn, pp, net in (("XN1", "XP1", "X1"), ("XN2", "XP2", "X2"), ("XOYN", "XOYP", "Y"), ("XOBN", "XOBP", "YB")):
        x = dev[nn]["d"]
        d.vline(x, dev[nn]["y0"] + 0.1, dev[pp]["y1"] - 0.1)
        if net in TRACK:
            d.via1(x, TRACK[net])
        else:
            ym = (dev[nn]["y1"] + dev[pp]["y0"]) / 2
            d.pin("M1", net, x - SW / 2, ym - 0.5, x + SW / 2, ym + 0.5)
    d.track("X1", g["XOYN"][0], g["XP2"][0])
    d.track("X2", g["XP1"][0], g["XOBN"][0])
    # AB: the inverter's drains on Metal3 (over the A track), then the AB track to XN2's gate
    xd = dev["XIN"]["d"]
    for name in ("XIN", "XIP"):
        yv = (dev[name]["y0"] + dev[name]["y1"]) / 2
        d.via1(xd, yv)
        d.via2(xd, yv)
    d.box("M3", xd - 0.145, (dev["XIN"]["y0"] + dev["XIN"]["y1"]) / 2 - 0.2, xd + 0.145,
          (dev["XIP"]["y0"] + dev["XIP"]["y1"]) / 2 + 0.2)
    d.via2(xd, TRACK["AB"])
    d.track("AB", xd, g["XN2"][0])

    # ---- sources to the rails; substrate and NWell ties under them ---------------------------------------------------
    xl, xr = INV_X - 0.8, -INV_X - 4.0
    d.box("M1", xl, VEE_Y[0], xr, VEE_Y[1])
    d.box("Activ", xl + 0.1, VEE_Y[0] + 0.1, xr - 0.1, VEE_Y[1] - 0.1)
    d.box("pSD", xl, VEE_Y[0], xr, VEE_Y[1])
    cont_row(d, xl + 0.3, xr - 0.3, sum(VEE_Y) / 2)
    d.pin("M1", "VEE", xl, VEE_Y[0], xl + 1.0, VEE_Y[1])
    xv0, xv1 = -7.0, 7.0
    d.box("M1", xv0, VCC_Y[0], xv1, VCC_Y[1])
    d.box("Activ", xv0 + 0.1, VCC_Y[0] + 0.1, xv1 - 0.1, VCC_Y[1] - 0.1)
    cont_row(d, xv0 + 0.3, xv1 - 0.3, sum(VCC_Y) / 2)
    d.box("NWell", xv0 - 0.8, YP - 0.9, xv1 + 0.8, VCC_Y[1] + 0.8)
    d.box("TGO", xv0 - 0.8, -4.6, xv1 + 0.8, VCC_Y[1] + 0.8)
    d.pin("M1", "VCC", xv0, VCC_Y[0], xv0 + 1.0, VCC_Y[1])
    xi0, xi1 = INV_X - 0.6, INV_X + 1.4
    d.box("M1", xi0, VDDD_Y[0], xi1, VDDD_Y[1])
    d.box("Activ", xi0 + 0.1, VDDD_Y[0] + 0.1, xi1 - 0.1, VDDD_Y[1] - 0.1)
    cont_row(d, xi0 + 0.3, xi1 - 0.3, sum(VDDD_Y) / 2)
    d.box("NWell", xi0 - 0.4, YP - 0.9, xi1 + 0.4, VDDD_Y[1] + 0.4)
    d.pin("M1", "VDDD", xi0, VDDD_Y[0], xi0 + 1.0, VDDD_Y[1])
    for name, dv in dev.items():
        x = dv["s"]
        if dv["row"] == "n":
            d.vline(x, VEE_Y[1] - 0.1, dv["y1"] - 0.1)
        else:
            top = VDDD_Y[0] if name == "XIP" else VCC_Y[0]
            d.vline(x, dv["y0"] + 0.1, top + 0.1)
    d.pin("M1", "A", xa - SW / 2, (YP + 0) / 2 - 0.5 + 1.0, xa + SW / 2, (YP + 0) / 2 + 0.5 + 1.0)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.ly.write(path)
    bb = d.top.dbbox()
    print(f"elmva_ls: {bb.width():.1f} x {bb.height():.1f} um -> {path}")


def cont_row(d, x0, x1, y):
    """Contacts 0.16 um on a 0.5 um pitch from x0 to x1 at height y."""
    n = int((x1 - x0 - 0.16) / 0.5) + 1
    for k in range(n):
        x = x0 + 0.5 * k
        d.box("Cont", x, y - 0.08, x + 0.16, y + 0.08)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/elmva_ls.gds")
