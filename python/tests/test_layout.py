# ======================================================================================================================
# test_layout.py: common-centroid report and unit counts of the core
# ======================================================================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("elmva_core_layout", ROOT / "layout/elmva_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)   # needs the klayout module and PDK_ROOT, as `make layout` does


def grids():
    out = {}
    for line in (ROOT / "tests/cases/centroid_grids.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, rows = line.split(":")
            out[name] = rows.split()
    return out


def test_common_centroid_known_answer():
    c = layout.centroids(grids()["abba"], "AB")
    assert c["A"] == pytest.approx((0.0, 0.0)) and c["B"] == pytest.approx((0.0, 0.0))


def test_offset_has_size_and_sign():
    # A at columns 0 and 1 (mean 0.5), B at column 2, of a 4-wide grid whose centre is 1.5
    c = layout.centroids(grids()["shifted"], "BA")
    assert c["A"][0] == pytest.approx(-1.0 * layout.PX)
    assert c["B"][0] == pytest.approx(+0.5 * layout.PX)
    assert c["A"][1] == pytest.approx(0.0) and c["B"][1] == pytest.approx(0.0)


def test_missing_letter_and_ragged_grid_fail():
    with pytest.raises(ValueError):
        layout.centroids(grids()["abba"], "AC")
    with pytest.raises(ValueError):
        layout.centroids(grids()["ragged"], "AB")
    with pytest.raises(ValueError):
        layout.centroids([], "A")


def test_arrays_hold_the_netlists_unit_counts():
    gen = importlib.util.spec_from_file_location("gen_core", ROOT / "spice/gen_core.py")
    core = importlib.util.module_from_spec(gen)
    gen.loader.exec_module(core)
    want = {name: units for name, _, _, _, units, _ in core.DEVICES}
    got = {}
    for _, rows, _ in layout.ARRAYS:
        for r in rows:
            for ch in r:
                if ch != ".":
                    got[layout.UNITS[ch][0]] = got.get(layout.UNITS[ch][0], 0) + 1
        # dummies: the '.' places and the ring around the array (two more columns, two more rows)
        cols = len(rows[0]) + 2
        got["QD"] = got.get("QD", 0) + sum(r.count(".") + 2 for r in rows) + 2 * cols
    assert got == want
