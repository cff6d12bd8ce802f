# ======================================================================================================================
# test_rules.py: LU.b and wide-metal spacing on drawn cases
# ======================================================================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from elmva import rules

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/rules_cases.txt"
LAYER = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "M1": (8, 0), "M2": (10, 0),
         "TM2": (134, 0)}


def read_cases():
    """name -> (only, expected figures, boxes) from tests/cases/rules_cases.txt."""
    cases, name = {}, None
    for line in CASES.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "case":
            name = words[1]
            cases[name] = (words[2], {}, [])
        elif words[0] == "expect":
            cases[name][1].update((k, int(v)) for k, v in (w.split("=") for w in words[1:]))
        else:
            cases[name][2].append((LAYER[words[0]], *map(float, words[1:5])))
    return cases


CASE = read_cases()


def draw(path, boxes, cells=("case",)):
    ly = db.Layout()
    ly.dbu = 0.001
    for cell in cells:
        top = ly.create_cell(cell)
        for layer, x0, y0, x1, y1 in boxes:
            top.shapes(ly.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    ly.write(str(path))
    return path


def run(argv, capsys):
    code = rules.main([str(a) for a in argv])
    out = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.M))
    return code, {k: int(v) for k, v in figures.items()}, out


@pytest.mark.parametrize("name", sorted(CASE))
def test_drawn_case(name, tmp_path, capsys):
    only, want, boxes = CASE[name]
    code, figures, _ = run([draw(tmp_path / f"{name}.gds", boxes), "--only", only], capsys)
    assert {k: figures.get(k) for k in want} == want
    assert code == (1 if figures["violations"] else 0)


def test_violation_reads_its_space_and_run(tmp_path):
    # M1.e, neighbour 0.21 um above the wide line over 1.0..3.0 um
    _, _, found = rules.check(draw(tmp_path / "m.gds", CASE["m1_space_0u21"][2]), "wide_space")
    (v,) = found
    assert (v.rule, v.layer) == ("M1.e", "m1")
    assert v.space_um == pytest.approx(0.21, abs=1e-6)
    assert v.run_um == pytest.approx(2.0, abs=1e-6)
    assert v.edge.y1 == pytest.approx(0.5) and v.edge.y2 == pytest.approx(0.5)


def test_tm2_violation_reads_its_space_and_run(tmp_path):
    _, _, found = rules.check(draw(tmp_path / "t.gds", CASE["tm2_run_50u1"][2]), "wide_space")
    (v,) = found
    assert v.rule == "TM2.bR"
    assert v.space_um == pytest.approx(4.0, abs=1e-6)
    assert v.run_um == pytest.approx(50.1, abs=1e-6)


def test_lu_b_far_part_starts_20um_from_the_tie(tmp_path):
    # tie to x = 2 um, N+ 21..23 um: the part beyond 20 um begins at 22 um (a disc vertex lies on the axis)
    _, found, _ = rules.check(draw(tmp_path / "l.gds", CASE["lu_axis_21um"][2]), "lu_b")
    (v,) = found
    assert v.far.left == pytest.approx(22.0, abs=1e-3) and v.far.right == pytest.approx(23.0, abs=1e-3)
    assert v.area.left == pytest.approx(21.0, abs=1e-3)
    _, found, _ = rules.check(draw(tmp_path / "s.gds", CASE["lu_strip_far_end"][2]), "lu_b")
    (v,) = found
    assert v.far.left == pytest.approx(22.0, abs=1e-3) and v.far.right == pytest.approx(25.0, abs=1e-3)
    assert v.area.left == pytest.approx(3.0, abs=1e-3)


def test_disc_stays_inside_its_circle():
    r = 20000
    d = rules.disc(r)
    radii = [math.hypot(p.x, p.y) for p in d.each_point_hull()]
    assert max(radii) <= r
    assert min(radii) >= r - 1.5                                   # vertices rounded toward the centre
    # between vertices the growth falls short of the circle by at most r (1 - cos(pi/128)) = 6 nm
    apothem = min(abs(e.distance(db.Point(0, 0))) for e in d.each_edge())
    assert r - 7 <= apothem < r


def test_runs_join_and_keep_the_smallest_space_in_either_order():
    a, b = (0, 600, 210), (600, 1100, 150)
    assert rules._runs([a, b], 1000) == [(0, 1100, 150)]
    assert rules._runs([b, a], 1000) == [(0, 1100, 150)]
    assert rules._runs([(0, 400, 100), (500, 1100, 200)], 500) == [(500, 1100, 200)]
    assert rules._runs([(500, 1100, 200), (0, 400, 100)], 500) == [(500, 1100, 200)]
    assert rules._runs([(0, 1000, 100)], 1000) == []             # a run of exactly R is allowed


def test_missing_file_fails(tmp_path, capsys):
    code, figures, out = run([tmp_path / "none.gds"], capsys)
    assert code == 2 and not figures and "no such file" in out.err


def test_garbled_file_fails(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbled, not a GDS stream" * 8)
    code, figures, _ = run([bad], capsys)
    assert code == 2 and not figures


def test_empty_gds_fails_for_each_rule(tmp_path, capsys):
    empty = draw(tmp_path / "empty.gds", [])
    for argv in ([empty], [empty, "--only", "lu_b"], [empty, "--only", "wide_space"]):
        code, figures, _ = run(argv, capsys)
        assert code == 2 and not figures


def test_no_input_layer_fails(tmp_path, capsys):
    metal_only = draw(tmp_path / "m.gds", CASE["m1_space_0u22"][2])
    activ_only = draw(tmp_path / "a.gds", CASE["lu_axis_19um"][2])
    assert run([metal_only, "--only", "lu_b"], capsys)[0] == 2
    assert run([activ_only, "--only", "wide_space"], capsys)[0] == 2
    assert run([metal_only], capsys)[0] == 2


def test_no_or_two_top_cells_fail(tmp_path, capsys):
    none = tmp_path / "none.gds"
    db.Layout().write(str(none))
    two = draw(tmp_path / "two.gds", CASE["m1_space_0u22"][2], cells=("a", "b"))
    assert run([none], capsys)[0] == 2
    code, _, out = run([two], capsys)
    assert code == 2 and "top cell" in out.err


def test_command_line_exit_codes(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    clean = draw(tmp_path / "c.gds", CASE["m1_space_0u22"][2])
    bad = draw(tmp_path / "v.gds", CASE["m1_space_0u21"][2])
    for path, only, want in ((clean, "wide_space", 0), (bad, "wide_space", 1), (tmp_path / "x.gds", None, 2)):
        argv = [sys.executable, "-m", "elmva.rules", str(path)] + (["--only", only] if only else [])
        done = subprocess.run(argv, env=env, capture_output=True, text=True)
        assert done.returncode == want, done.stderr
    assert "m1_e_violations = 1" in subprocess.run(
        [sys.executable, "-m", "elmva.rules", str(bad), "--only", "wide_space"], env=env,
        capture_output=True, text=True).stdout
