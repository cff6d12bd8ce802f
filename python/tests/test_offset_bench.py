# ======================================================================================================================
# test_offset_bench.py: the offset bench's deck and its readings
# ======================================================================================================================
import pytest

from elmva import offset_bench
from elmva.offset_bench import WALK, BenchError, at_27c, deck, reading, value, walk_steps, worst_settling

LOG = """Doing analysis at TEMP = 85.000000
vos_mv = -2.75
vos_early_mv = -2.5
ls_s = 3.6
ls_sb = 1e-9
ls_m3 = 3.6
ls_m2 = 0
ls_m1 = 0
ls_m0 = 3.6
vcc_now = 3.6
"""


def test_reading_known_answer():
    late, moved = reading(LOG)
    assert late == pytest.approx(-2.75)
    assert moved == pytest.approx(-0.25)      # late minus early: the reading fell 0.25 mV


def test_settling_picks_the_largest_change_in_either_order():
    assert worst_settling(0.05, -0.31, 0.2) == pytest.approx(0.31)
    assert worst_settling(-0.31, 0.2, 0.05) == pytest.approx(0.31)
    assert worst_settling(0.2, 0.05, -0.03) == pytest.approx(0.2)


def test_missing_or_not_finite_settling_fails():
    with pytest.raises(BenchError):
        worst_settling()
    with pytest.raises(BenchError):
        worst_settling(0.1, float("nan"), 0.0)
    with pytest.raises(BenchError):
        reading(LOG.replace("vos_early_mv = -2.5\n", ""))
    with pytest.raises(BenchError):
        reading(LOG.replace("-2.5\n", "garbled\n"))


def test_a_level_shifter_between_the_rails_fails():
    with pytest.raises(BenchError):
        reading(LOG.replace("ls_m2 = 0", "ls_m2 = 1.7"))


@pytest.mark.parametrize("log", [LOG.replace("vos_mv = -2.75\n", ""), LOG.replace("-2.75", "nan"),
                                 LOG.replace("-2.75", "garbled"), LOG + "vos_mv = 1.0\n"])
def test_missing_garbled_or_doubled_readings_fail(log):
    with pytest.raises(BenchError):
        value(log, "vos_mv")


def test_header_at_27c(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_ff\n.option seed=7\n.temp 85\n.param vdd=3.6\n")
    copy = at_27c(header, tmp_path).read_text()
    assert ".temp 27\n" in copy and ".temp 85" not in copy and ".option seed=7" in copy
    header.write_text(".lib x mos_ff\n")
    with pytest.raises(BenchError):
        at_27c(header, tmp_path)


def test_deck_sets_the_code_on_the_pins():
    text = deck("h.spice", "c.spice", 3.6, -13, 1.32)
    # -13 = sign 1, magnitude 1101: TS, TM3, TM2 and TM0 high
    assert "VTS TS_S 0 pwl(0 0 3u 1.32)" in text
    assert "VTM3 TM3_S 0 pwl(0 0 3u 1.32)" in text and "VTM1 TM1_S 0 pwl(0 0 3u 0.0)" in text
    assert "VTM0 TM0_S 0 pwl(0 0 3u 1.32)" in text
    plus = deck("h.spice", "c.spice", 3.3, 5, 1.2)
    assert "VTS TS_S 0 pwl(0 0 3u 0.0)" in plus and "VTM2 TM2_S 0 pwl(0 0 3u 1.2)" in plus


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert offset_bench.main() == 1


def test_second_start_ramps_slower_and_records_longer():
    first = deck("h.spice", "c.spice", 3.0, 0, 1.08)
    second = deck("h.spice", "c.spice", 3.0, 0, 1.08, start=offset_bench.SECOND_START)
    assert "VCC VCC 0 pwl(0 0 3u 3.0)" in first and "tran 10n 9u 0 20n uic" in first
    assert "vos_avg avg vout from=8.5u to=9u" in first and "vos_early avg vout from=6u to=6.5u" in first
    assert "VCC VCC 0 pwl(0 0 6u 3.0)" in second and "tran 10n 12u 0 5n uic" in second
    assert "vos_avg avg vout from=11.5u to=12u" in second and "vos_early avg vout from=9u to=9.5u" in second
    assert ".options method=gear gmin=1e-10 reltol=0.001" in first
    assert ".options method=gear gmin=1e-10 reltol=0.0001" in second


def test_a_transient_that_stops_twice_fails(tmp_path, monkeypatch):
    def stopped(folder, name, text):
        raise offset_bench.NgspiceFailed(f"ngspice failed on {name}")
    monkeypatch.setattr(offset_bench, "run", stopped)
    with pytest.raises(BenchError):
        offset_bench.settled(tmp_path, "read", "h.spice", "c.spice", 3.3, 0, 1.2)


def test_a_bad_reading_gets_no_second_start(tmp_path, monkeypatch):
    runs = []
    def stuck(folder, name, text):
        runs.append(name)
        return "vos_mv = 1.0\nvcc_now = 3.3\n" + "".join(f"ls_{n} = 1.6\n" for n in offset_bench.LEVEL_SHIFTED)
    monkeypatch.setattr(offset_bench, "run", stuck)
    with pytest.raises(BenchError):
        offset_bench.settled(tmp_path, "read", "h.spice", "c.spice", 3.3, 0, 1.2)
    assert runs == ["read"]


def test_settled_returns_the_log_and_its_tries(tmp_path, monkeypatch):
    monkeypatch.setattr(offset_bench, "run", lambda folder, name, text: LOG)
    log, tries = offset_bench.settled(tmp_path, "read", "h.spice", "c.spice", 3.3, 0, 1.2)
    assert reading(log) == (pytest.approx(-2.75), pytest.approx(-0.25)) and tries == 1


# ---- the DAC walk after the trimmed reading ------------------------------------------------------------------------
# Levels of -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8 at 2.0 mV a code, with the 3-4 step 2.9 mV and the 0-1 step 1.3 mV.
LEVELS = {-8: -16.0, -7: -14.0, -4: -8.0, -3: -6.0, -2: -4.0, -1: -2.0, 0: 0.0, 1: 1.3, 2: 3.3, 3: 5.3, 4: 8.2,
          7: 14.2, 8: 16.2}
WALK_LOG = "".join(f"lvl_{k} = {LEVELS[c]}\n" for k, c in enumerate(WALK))


def test_walk_steps_known_answer():
    smallest, largest = walk_steps(WALK_LOG)
    assert smallest == pytest.approx(1.3) and largest == pytest.approx(2.9)   # only adjacent codes: not 4-7


def test_walk_steps_sign():
    falling = "".join(f"lvl_{k} = {-LEVELS[c]}\n" for k, c in enumerate(WALK))
    smallest, largest = walk_steps(falling)
    assert smallest == pytest.approx(-2.9) and largest == pytest.approx(-1.3)  # a reversed DAC reads negative


def test_walk_steps_missing_or_garbled_fail():
    with pytest.raises(BenchError):
        walk_steps(WALK_LOG.replace("lvl_12 = 16.2\n", ""))
    with pytest.raises(BenchError):
        walk_steps(WALK_LOG.replace("lvl_3 = -6.0", "lvl_3 = garbled"))


def test_the_corner_deck_walks_every_code():
    text = deck("h.spice", "c.spice", 3.6, 5, 1.32, walk=WALK)
    assert "tran 10n 11800n 0 20n uic" in text
    assert "vos_avg avg vout from=8.5u to=9u" in text          # the trimmed reading ends where the walk starts
    # -8 from 9.0 us for 400 ns, then 200 ns a code: -7 from 9.4 us; +8 read over its last 50 ns before the end
    assert "VTS TS_S 0 pwl(0 0 3u 0.0 9000n 0.0 9002n 1.32" in text
    assert "meas tran lvl0 avg vout from=9348n to=9398n" in text
    assert "meas tran lvl12 avg vout from=11748n to=11798n" in text
    assert text.count("meas tran lvl") == len(WALK)
    assert "lvl" not in deck("h.spice", "c.spice", 3.3, 0, 1.2)
