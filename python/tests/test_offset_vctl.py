# =====================================================================================================================
# test_offset_vctl.py: the offset-against-VCTL record's deck, its readings and its table
# =====================================================================================================================
import sys
from pathlib import Path

import pytest

from elmva import offset_vctl as ov
from elmva.offset_bench import BenchError

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import offset_vctl_plot as plot  # noqa: E402


def log_of(levels, early_shift=0.0):
    lines = []
    for k, (r, v) in enumerate(ov.SEGMENTS):
        lines += [f"{ov.name(r, v)} = {levels[(r, v)]}", f"early_{k} = {levels[(r, v)] + early_shift}"]
    return "\n".join(lines) + "\n"


LEVELS = {(r, v): (0.5 if r else -0.25) * (1.2 - v) for r, v in ov.SEGMENTS}


def test_names_of_the_levels():
    assert ov.name(1, 1.2) == "vos_hi_1v2_mv"
    assert ov.name(0, 0.3) == "vos_lo_0v3_mv"


def test_deck_steps_vctl_and_range_at_their_times():
    text = ov.deck("h.spice", "c.spice", 3.3, 3, 1.2)
    # after the 9 us power-up record: 1.2 V to 1.0 V at 10.2 us, the low range from 9 + 7 x 1.2 = 17.4 us
    assert "10200n 1.2 10220n 1 " in text
    assert "VRANGE RANGE_S 0 pwl(0 0 3u {vddd} 17400n {vddd} 17420n 0)" in text
    assert "17400n 0.2 17420n 1.2" in text
    assert "tran 10n 25800n 0 20n uic" in text           # 14 levels of 1.2 us
    assert "meas tran lv0 avg vout from=10100n to=10200n" in text
    assert "meas tran ev13 avg vout from=25300n to=25400n" in text
    assert text.count("VCTLS ") == 1 and "VCTLS VCTL_S 0 1.2\n" not in text
    assert "reltol=0.0001" in text and "reltol=0.001\n" not in text   # the range switch keeps reltol 1e-4


def test_levels_known_answer_and_settling():
    found, moved = ov.levels(log_of(LEVELS, early_shift=0.04))
    assert found[(1, 0.2)] == pytest.approx(0.5)
    assert found[(0, 0.2)] == pytest.approx(-0.25)        # the low range's sign kept
    assert moved == pytest.approx(0.04)


def test_missing_or_garbled_level_fails():
    text = log_of(LEVELS)
    with pytest.raises(BenchError):
        ov.levels(text.replace("vos_lo_0v4_mv = ", "vos_lo_0v4 = "))
    with pytest.raises(BenchError):
        ov.levels(text.replace(f"vos_hi_1v0_mv = {LEVELS[(1, 1.0)]}", "vos_hi_1v0_mv = nan"))


def test_table_picks_the_largest_magnitude_in_either_order(tmp_path):
    a = dict(LEVELS)
    b = {k: -2 * v for k, v in LEVELS.items()}        # sample 2 larger, other sign
    for order in ((1, a, 2, b), (1, b, 2, a)):
        folder = tmp_path / str(order[1] is a)
        for number, levels in ((order[0], order[1]), (order[2], order[3])):
            (folder / f"tt_sample_{number}").mkdir(parents=True)
            (folder / f"tt_sample_{number}" / "command.log").write_text(log_of(levels))
        good, none = plot.read(folder)
        top, sample, least, greatest = plot.worst(good, (1, 0.2))
        assert top == pytest.approx(1.0) and least == pytest.approx(-1.0) and greatest == pytest.approx(0.5)
        assert sample == (2 if order[3] is b else 1)


def test_sample_without_levels_is_listed_and_no_sample_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text(log_of(LEVELS))
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("offvctl: ngspice failed\n")
    good, none = plot.read(tmp_path)
    assert list(good) == [1] and none == [2]
    with pytest.raises(ValueError):
        plot.read(tmp_path / "absent")
    empty = tmp_path / "empty" / "tt_sample_3"
    empty.mkdir(parents=True)
    with pytest.raises(ValueError):
        plot.read(tmp_path / "empty")
