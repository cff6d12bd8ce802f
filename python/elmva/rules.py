# ======================================================================================================================
# rules.py: LU.b and wide-metal spacing measured on a GDS
# ======================================================================================================================
# Figures print as `name = number`, with what was read (N+ areas, ties, shapes, wide lines) so that an empty reading
# shows. Exit 0: clean; 1: a rule violated; 2: the check can't run.
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ---- rules -----------------------------------------------------------------------------------------------------------
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LU_B_UM = 20.0               # LU.b: largest distance from any part of an N+ area to a tie
DISC_SIDES = 128             # growth polygon: 6 nm short of the circle at most, between its vertices

# Wide-metal spacing: (rule, layer name, GDS layer, width above, run above, space at least), um
SPACE_RULES = [
    ("M1.e",   "m1",  (8, 0),    0.30,  1.0, 0.22),
    ("M1.f",   "m1",  (8, 0),   10.0,  10.0, 0.60),
    ("Mn.e",   "m2",  (10, 0),   0.39,  1.0, 0.24),
    ("Mn.f",   "m2",  (10, 0),  10.0,  10.0, 0.60),
    ("Mn.e",   "m3",  (30, 0),   0.39,  1.0, 0.24),
    ("Mn.f",   "m3",  (30, 0),  10.0,  10.0, 0.60),
    ("Mn.e",   "m4",  (50, 0),   0.39,  1.0, 0.24),
    ("Mn.f",   "m4",  (50, 0),  10.0,  10.0, 0.60),
    ("Mn.e",   "m5",  (67, 0),   0.39,  1.0, 0.24),
    ("Mn.f",   "m5",  (67, 0),  10.0,  10.0, 0.60),
    ("TM2.bR", "tm2", (134, 0),  5.0,  50.0, 5.00),
]
LAYERS = {name: layer for _, name, layer, _, _, _ in SPACE_RULES}


# ---- reading the GDS -------------------------------------------------------------------------------------------------
class RulesError(ValueError):
    """The GDS can't be checked: the check fails rather than pass on nothing."""


@dataclass(frozen=True)
class LuViolation:
    area: db.DBox            # the N+ area, um
    far: db.DBox             # the part of it beyond 20 um of every tie, um


@dataclass(frozen=True)
class SpaceViolation:
    rule: str
    layer: str
    edge: db.DEdge           # the wide line's side, um
    run_um: float            # length of the run closer than the rule's space
    space_um: float          # smallest space along that run


def load(path):
    """(layout, top cell) of a GDS; a missing or unreadable file, or not exactly one top cell, raises RulesError."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file (run `make layout` first)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RulesError(f"{path}: unreadable: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise RulesError(f"{path}: needs exactly one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def region(layout, top, layer):
    """The merged shapes of a (layer, datatype) under the top cell, flattened; empty where the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---- LU.b (layout rules, section 7.2) --------------------------------------------------------------------------------
# N+ area: Activ outside pSD and NWell (the npn13G2 collector strip; its emitter is not Activ). Tie: Activ in pSD,
# outside NWell, with a Cont. Ties grow by a 128-gon inside the 20 um circle, edge by edge (the Minkowski sum, holes
# included): at most 6 nm short between vertices, so a pass is never lenient.
def disc(radius, sides=DISC_SIDES):
    """A regular polygon with its vertices on or inside the circle of `radius` (database units), centred on 0."""
    pts = []
    for k in range(sides):
        a = 2 * math.pi * k / sides
        pts.append(db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))))   # int(): toward the centre
    return db.Polygon(pts)


def grown(ties, radius):
    """The ties grown by `radius` (database units): each polygon plus every edge (holes too) swept by the disc."""
    d = disc(radius)
    out = ties.dup()
    for edge in ties.edges().each():
        out.insert(d.minkowski_sum(edge, False))
    return out.merged()


def lu_b(layout, top):
    """LU.b: (N+ areas, ties, violations). An N+ area with any part beyond 20 um of every tie is a violation."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RulesError("LU.b can't run: no Activ (1/0) in the layout")
    psd, nwell, cont = (region(layout, top, l) for l in (PSD, NWELL, CONT))
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(cont)
    reach = grown(ties, round(LU_B_UM / layout.dbu))
    far = nplus - reach
    out = []
    for area in nplus.each():
        part = far & db.Region(area)
        if not part.is_empty():
            out.append(LuViolation(area.bbox().to_dtype(layout.dbu), part.bbox().to_dtype(layout.dbu)))
    return nplus.count(), ties.count(), out


# ---- wide-metal spacing (layout rules, sections 5.16, 5.17, 5.25) ----------------------------------------------------
# Wide part: the layer opened by W/2. Each of its edges gets a zone of depth S outside it; the metal in the zone is
# projected onto the edge, and a run is a connected stretch of that projection. A neighbour at exactly S is no
# violation; one is counted on each wide side that sees it. Exact on Manhattan shapes.
def _runs(intervals, longer_than):
    """Connected stretches of (start, end, space) intervals: (start, end, smallest space) longer than a length."""
    out = []
    for a, b, s in sorted(intervals):
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b), min(out[-1][2], s))
        else:
            out.append((a, b, s))
    return [r for r in out if r[1] - r[0] > longer_than]


def wide_space(metal, dbu, rule, name, width, run, space):
    """Violations of one wide-metal spacing rule on one merged metal region; (wide lines, violations)."""
    half = round(width / 2 / dbu)
    wide = (metal.sized(-half).sized(half) & metal).merged()       # parts wider than `width`
    if wide.is_empty():
        return 0, []
    s, r = round(space / dbu), round(run / dbu)
    near = db.Layout()                                              # the layer's shapes in a box tree
    near.dbu = dbu
    cell = near.create_cell("near")
    li = near.layer()
    cell.shapes(li).insert(metal)
    out = []
    for e in (wide.edges() & metal.edges()).merged().each():
        length = e.length()
        if length <= r:
            continue
        ux, uy = e.dx() / length, e.dy() / length                 # along the edge
        nx, ny = -uy, ux                                            # outward: polygons keep their inside right
        off = db.Vector(round(nx * s), round(ny * s))
        zone = db.Polygon([e.p1, e.p2, e.p2 + off, e.p1 + off])
        found = db.Region(cell.begin_shapes_rec_overlapping(li, zone.bbox())) & db.Region(zone)
        spans = []
        for piece in found.each():
            t = [(p.x - e.p1.x) * ux + (p.y - e.p1.y) * uy for p in piece.each_point_hull()]
            d = [(p.x - e.p1.x) * nx + (p.y - e.p1.y) * ny for p in piece.each_point_hull()]
            spans.append((max(min(t), 0.0), min(max(t), length), max(min(d), 0.0)))
        for a, b, gap in _runs(spans, r):
            out.append(SpaceViolation(rule, name, e.to_dtype(dbu), (b - a) * dbu, gap * dbu))
    return wide.count(), out


# ---- figures ---------------------------------------------------------------------------------------------------------
def check(path, only=None):
    """All figures of a GDS as (figures, lu violations, space violations); RulesError where a check can't run."""
    layout, top = load(path)
    figures, lu_out, space_out = {}, [], []
    if only in (None, "lu_b"):
        areas, ties, lu_out = lu_b(layout, top)
        figures.update(lu_b_nplus_areas=areas, lu_b_ties=ties, lu_b_violations=len(lu_out))
    if only in (None, "wide_space"):
        metals = {name: region(layout, top, layer) for name, layer in LAYERS.items()}
        if all(m.is_empty() for m in metals.values()):
            raise RulesError("wide-metal spacing can't run: no shapes on Metal1 to Metal5 or TopMetal2")
        for name, m in metals.items():
            figures[f"{name}_shapes"] = m.count()
            figures[f"{name}_violations"] = 0
        for rule, name, _, width, run, space in SPACE_RULES:
            key = f"{name}_{rule.split('.')[1].lower()}"
            lines, found = wide_space(metals[name], layout.dbu, rule, name, width, run, space)
            figures[f"{key}_wide_lines"] = lines
            figures[f"{key}_violations"] = len(found)
            figures[f"{name}_violations"] += len(found)
            space_out += found
        figures["wide_space_violations"] = len(space_out)
    figures["violations"] = len(lu_out) + len(space_out)
    return figures, lu_out, space_out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m elmva.rules", description="LU.b and wide-metal spacing on a GDS")
    ap.add_argument("gds")
    ap.add_argument("--only", choices=["lu_b", "wide_space"], help="one rule alone")
    args = ap.parse_args(argv)
    try:
        figures, lu_out, space_out = check(args.gds, args.only)
    except RulesError as err:
        print(f"rules: {err}", file=sys.stderr)
        return 2
    for v in lu_out:
        a, f = v.area, v.far
        print(f"LU.b: N+ area ({a.left:.3f}, {a.bottom:.3f}; {a.right:.3f}, {a.top:.3f}) um has a part beyond "
              f"{LU_B_UM:g} um of every tie, in ({f.left:.3f}, {f.bottom:.3f}; {f.right:.3f}, {f.top:.3f})")
    for v in space_out:
        e = v.edge
        print(f"{v.rule} on {v.layer}: space {v.space_um:.3f} um over a {v.run_um:.3f} um run beside the wide "
              f"line's side ({e.x1:.3f}, {e.y1:.3f}; {e.x2:.3f}, {e.y2:.3f}) um")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if figures["violations"] else 0


if __name__ == "__main__":
    sys.exit(main())
