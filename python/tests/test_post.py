# =====================================================================================================================
# test_post.py: tests of the benches' post scripts
# =====================================================================================================================

from pathlib import Path

import numpy as np
import pytest

from elmva import post
from elmva.measure import MeasureError

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def reversed_records(name):
    records = (CASES / name).read_text().splitlines()
    return "\n".join([records[0]] + records[:0:-1]) + "\n"


def test_vce_picks_the_largest_of_all_runs(tmp_path):
    (tmp_path / "vce.txt").write_text((CASES / "vce_runs.txt").read_text())
    (tmp_path / "vce_reverse.txt").write_text((CASES / "vce_reverse.txt").read_text())
    lines = post.vce(tmp_path)
    assert "vce_max_v = 1.43" in lines
    assert "vce_up10n_v = 1.21" in lines and "vce_swing_hi_v = 1.43" in lines
    # the same records in the other order
    (tmp_path / "vce.txt").write_text(reversed_records("vce_runs.txt"))
    assert "vce_max_v = 1.43" in post.vce(tmp_path)


def test_vce_both_ways_in_power_down(tmp_path):
    # reverse above forward: the emitter-held diode's 2.08 V, not the forward 1.30 V nor its sign-kept -2.08
    (tmp_path / "vce.txt").write_text((CASES / "vce_runs.txt").read_text())
    (tmp_path / "vce_reverse.txt").write_text((CASES / "vce_reverse.txt").read_text())
    lines = post.vce(tmp_path)
    assert "vce_reverse_en_toggle_v = 2.08" in lines and "vce_both_en_toggle_v = 2.08" in lines
    assert "* worst either way in en_toggle: xbias.xqv1, emitter above collector" in lines
    (tmp_path / "vce_reverse.txt").write_text(reversed_records("vce_reverse.txt"))
    assert "vce_both_en_toggle_v = 2.08" in post.vce(tmp_path)
    # forward above reverse: the run's forward 1.30 V, whichever order
    (tmp_path / "vce_reverse.txt").write_text("en_toggle xcore.xq3 0.40\nen_toggle xcore.xd1 0.9\n")
    lines = post.vce(tmp_path)
    assert "vce_both_en_toggle_v = 1.3" in lines and "vce_max_v = 1.43" in lines
    (tmp_path / "vce.txt").write_text(reversed_records("vce_runs.txt"))
    assert "vce_both_en_toggle_v = 1.3" in post.vce(tmp_path)


def test_vce_garbled_or_missing_fails(tmp_path):
    (tmp_path / "vce.txt").write_text((CASES / "vce_garbled.txt").read_text())
    (tmp_path / "vce_reverse.txt").write_text((CASES / "vce_reverse.txt").read_text())
    with pytest.raises(MeasureError):
        post.vce(tmp_path)
    (tmp_path / "vce.txt").unlink()
    with pytest.raises(MeasureError):
        post.vce(tmp_path)
    # the reverse file missing, garbled, or of another run
    (tmp_path / "vce.txt").write_text((CASES / "vce_runs.txt").read_text())
    (tmp_path / "vce_reverse.txt").unlink()
    with pytest.raises(MeasureError):
        post.vce(tmp_path)
    (tmp_path / "vce_reverse.txt").write_text("en_toggle xbias.xqv1\n")
    with pytest.raises(MeasureError):
        post.vce(tmp_path)
    (tmp_path / "vce_reverse.txt").write_text("swing_hi xbias.xqv1 0.5\n")
    with pytest.raises(MeasureError):
        post.vce(tmp_path)


def write_pairs(path, t, *vectors):
    path.write_text("".join(" ".join(f"{x:.9e} {v[k]:.9e}" for v in vectors for x in [t[k]]) + "\n"
                            for k in range(len(t))))


def test_dac_steps_from_a_sweep(tmp_path):
    codes = np.arange(-15, 16, dtype=float)
    vos = 2.3e-3 * codes
    vos[16:] += 0.4e-3           # the step from 0 to +1 is 2.7 mV
    write_pairs(tmp_path / "dac.txt", codes, vos)
    lines = post.dac(tmp_path)
    assert "step_max_mv = 2.7" in lines and "step_min_mv = 2.3" in lines
    write_pairs(tmp_path / "dac.txt", codes[:20], vos[:20])
    with pytest.raises(MeasureError):
        post.dac(tmp_path)
    vos[7] = 1000.0              # the bench's start value of a level whose meas failed
    write_pairs(tmp_path / "dac.txt", codes, vos)
    with pytest.raises(MeasureError, match="did not measure"):
        post.dac(tmp_path)


def test_startup_takes_the_longer_ramp(tmp_path):
    t = np.linspace(0, 20e-6, 4001)
    vcc = np.minimum(t / 1e-6, 1.0) * 3.3                  # 90% at 0.9 us
    fast = 0.056 * (1 - np.exp(-np.maximum(t - 0.9e-6, 0) / 0.5e-6))
    slow = 0.056 * (1 - np.exp(-np.maximum(t - 0.9e-6, 0) / 1.0e-6))
    for first, second, name in ((fast, slow, "100u"), (slow, fast, "10n")):
        write_pairs(tmp_path / "startup_10n.txt", t, vcc, first)
        write_pairs(tmp_path / "startup_100u.txt", t, vcc, second)
        lines = dict(line.split(" = ") for line in post.startup(tmp_path))
        assert float(lines["t_start_us"]) == pytest.approx(np.log(50), abs=0.02)   # tau 1 us x ln 50
        assert float(lines[f"t_start_{name}_us"]) == pytest.approx(np.log(50), abs=0.02)


FUNC_T = np.arange(0, 10.7e-6, 0.5e-9)


def func_pins(code_p1=1, code_m8=-8, vddd=1.2):
    """TS, TM3..TM0 as the serial port drives them: 0 from reset, code_p1 from 4.5 us, code_m8 from 6.0 us."""
    code = np.where(FUNC_T < 4.5e-6, 0, np.where(FUNC_T < 6e-6, code_p1, code_m8))
    magnitude = np.abs(code)
    pins = [vddd * (code < 0)] + [vddd * ((magnitude >> bit) & 1) for bit in (3, 2, 1, 0)]
    return [p.astype(float) for p in pins]


def write_func(folder, gain_hi_db=20.4, gain_lo_db=-0.7, moves=(1, -8), step=2.3e-3, pins=None, vddd=1.2):
    """A func record: the bursts at the given gains, the offset moving by moves x step at 4.5 and 6.0 us."""
    t = FUNC_T
    sine = np.sin(2 * np.pi * 10e6 * (t - 8e-6))
    hi = (t > 8e-6) & (t < 8.6e-6)
    lo = (t > 10e-6) & (t < 10.6e-6)
    vin = np.where(hi, 0.01, 0.0) * sine + np.where(lo, 0.1, 0.0) * sine
    dc = np.where(t < 4.5e-6, 0.0, np.where(t < 6e-6, moves[0] * step, moves[1] * step)) + 0.001
    vout = (np.where(hi, 10 ** (gain_hi_db / 20), 0.0) + np.where(lo, 10 ** (gain_lo_db / 20), 0.0)) * vin + dc
    pins = func_pins(vddd=vddd) if pins is None else pins
    write_pairs(folder / "func.txt", t, vout, vin, *pins, np.full_like(t, vddd))


def func_figures(folder):
    return figures(post.func(folder))


def test_func_gains_known_answer_both_orders(tmp_path):
    write_func(tmp_path, 20.4, -0.7)
    got = func_figures(tmp_path)
    assert got["gain_hi_db"] == pytest.approx(20.4, abs=0.01)
    assert got["gain_lo_db"] == pytest.approx(-0.7, abs=0.01)
    assert got["gain_err_db"] == pytest.approx(0.7, abs=0.01)           # the low range is the worse
    assert got["code_err_steps"] == pytest.approx(0.0, abs=0.01)
    assert got["move_p1_steps"] == pytest.approx(1.0, abs=0.01)
    assert got["move_m8_steps"] == pytest.approx(-8.0, abs=0.01)
    write_func(tmp_path, 19.1, 0.2)
    got = func_figures(tmp_path)
    assert got["gain_err_db"] == pytest.approx(0.9, abs=0.01)           # now the high range is the worse


def test_func_reads_the_codes_on_the_pins(tmp_path):
    write_func(tmp_path)
    got = func_figures(tmp_path)
    assert (got["pin_code_0"], got["pin_code_p1"], got["pin_code_m8"]) == (0, 1, -8)
    assert got["t_load_p1_us"] == pytest.approx(4.5, abs=0.001)
    assert got["t_load_m8_us"] == pytest.approx(6.0, abs=0.001)
    # TM bits loaded in reverse order and TS lost, at the slow corner's 1.08 V logic supply
    write_func(tmp_path, pins=func_pins(code_p1=8, code_m8=1, vddd=1.08), vddd=1.08)
    got = func_figures(tmp_path)
    assert (got["pin_code_p1"], got["pin_code_m8"]) == (8, 1)


def test_func_code_errors_both_orders(tmp_path):
    # TS wired inverted: +1 reads -1 step and -8 reads +8 (the -8 error is the larger)
    write_func(tmp_path, moves=(-1, 8))
    assert func_figures(tmp_path)["code_err_steps"] == pytest.approx(16, abs=0.01)
    # +1 alone with the wrong sign: the +1 error is the larger
    write_func(tmp_path, moves=(-1, -8))
    assert func_figures(tmp_path)["code_err_steps"] == pytest.approx(2, abs=0.01)
    # TM3..TM0 joined in reverse order: +1 reads +8 steps and -8 reads -1
    write_func(tmp_path, moves=(8, -1))
    assert func_figures(tmp_path)["code_err_steps"] == pytest.approx(7.875, abs=0.01)
    # a DAC bit of twice its weight: -8 moves sixteen of the +1 steps
    write_func(tmp_path, moves=(1, -16))
    assert func_figures(tmp_path)["code_err_steps"] == pytest.approx(8, abs=0.01)
    # a smaller step at a cold corner (1.7 mV) is no error
    write_func(tmp_path, step=1.7e-3)
    assert func_figures(tmp_path)["code_err_steps"] == pytest.approx(0, abs=0.01)


def test_func_no_move_is_a_failing_figure(tmp_path):
    # a frame that never loads: no offset move at all; the nominal step stands in and both codes miss
    write_func(tmp_path, moves=(0, 0), pins=func_pins(code_p1=0, code_m8=0))
    lines = post.func(tmp_path)
    got = figures(lines)
    assert got["code_err_steps"] == pytest.approx(8, abs=0.01)
    assert got["pin_code_p1"] == 0 and "t_load_p1_us" not in got
    assert any(line.startswith("* code +1 moved the offset") for line in lines)


def test_func_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):                      # no record
        post.func(tmp_path)
    write_func(tmp_path)
    rows = (tmp_path / "func.txt").read_text().splitlines()
    (tmp_path / "func.txt").write_text("\n".join(row.rsplit(" ", 2)[0] for row in rows) + "\n")
    with pytest.raises(MeasureError):                      # the VDDD column lost: the old two-vector record
        post.func(tmp_path)
    rows[1000] = rows[1000].replace("e", "x", 1)
    (tmp_path / "func.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):                      # a number that does not parse
        post.func(tmp_path)
    write_func(tmp_path)
    rows = (tmp_path / "func.txt").read_text().splitlines()
    (tmp_path / "func.txt").write_text("\n".join(rows[:len(rows) // 2]) + "\n")
    with pytest.raises(MeasureError):                      # a record that stops at 5.35 us: no bursts, no windows
        post.func(tmp_path)


def write_hd3(path, amp, third_dbc, periods=10):
    """A 10 MHz record of amp volts peak with a third harmonic third_dbc below it, 10 periods."""
    t = np.linspace(0, periods * 1e-7, periods * 500 + 1)
    v = amp * np.sin(2 * np.pi * 10e6 * t) + amp * 10 ** (third_dbc / 20) * np.sin(2 * np.pi * 30e6 * t)
    write_pairs(path, t, v)


def figures(lines):
    return {k: float(v) for k, v in (line.split(" = ") for line in lines if not line.startswith("*"))}


def test_hd3_each_range_its_own_figure(tmp_path):
    for hi, lo in ((-48.0, -66.0), (-66.0, -48.0)):       # unequal values, in both orders
        write_hd3(tmp_path / "hd3_hi.txt", 0.5, hi)
        write_hd3(tmp_path / "hd3_lo.txt", 0.5, lo)
        got = figures(post.hd3(tmp_path))
        assert got["hd3_hi_dbc"] == pytest.approx(hi, abs=0.1)
        assert got["hd3_lo_dbc"] == pytest.approx(lo, abs=0.1)
        assert got["out_vpp_hi"] == pytest.approx(1.0, abs=0.002)


def test_hd3_a_failed_range_prints_no_figure_for_itself_only(tmp_path):
    # finding R5: the high range clips at 0.86 Vpp; the low range still gives its figure
    write_hd3(tmp_path / "hd3_hi.txt", 0.43, -30.0)
    write_hd3(tmp_path / "hd3_lo.txt", 0.5, -66.0)
    lines = post.hd3(tmp_path)
    got = figures(lines)
    assert "hd3_hi_dbc" not in got and "out_vpp_hi" not in got
    assert got["hd3_lo_dbc"] == pytest.approx(-66.0, abs=0.1)
    assert any(line.startswith("* hd3_hi_dbc: no figure") for line in lines)
    # the other way round: 0.9 Vpp in the low range (10% short), then a garbled low-range record
    write_hd3(tmp_path / "hd3_hi.txt", 0.5, -48.0)
    write_hd3(tmp_path / "hd3_lo.txt", 0.45, -66.0)
    got = figures(post.hd3(tmp_path))
    assert "hd3_lo_dbc" not in got and got["hd3_hi_dbc"] == pytest.approx(-48.0, abs=0.1)
    (tmp_path / "hd3_lo.txt").write_text((CASES / "hd3_garbled.txt").read_text())
    got = figures(post.hd3(tmp_path))
    assert "hd3_lo_dbc" not in got and got["hd3_hi_dbc"] == pytest.approx(-48.0, abs=0.1)


def test_hd3_no_range_no_figure(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):                      # neither record written
        post.hd3(tmp_path)
    write_hd3(tmp_path / "hd3_hi.txt", 0.43, -30.0)
    (tmp_path / "hd3_lo.txt").write_text((CASES / "hd3_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        post.hd3(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd3"]) == 1


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vce"]) == 1          # no vce.txt
    assert post.main(["nobench"]) == 2


def write_absmax(folder, name, vin_amplitude, fold):
    t = np.linspace(0.0, 3e-6, 3001)
    phase = (t * 1e6) % 1.0
    vin = vin_amplitude * np.interp(phase, [0, 0.25, 0.75, 1.0], [0, 1, -1, 0])
    vout = np.where(vin > vin_amplitude - fold, 2 * (vin_amplitude - fold) - vin, vin)
    write_pairs(folder / f"absmax_{name}.txt", t, vin, vout)


def test_absmax_reports_each_range_and_the_worst(tmp_path):
    write_absmax(tmp_path, "hi", 1.01, 0.05)
    write_absmax(tmp_path, "lo", 1.01, 0.0)
    lines = post.absmax(tmp_path)
    values = dict(line.split(" = ") for line in lines)
    assert float(values["foldback_hi_mv"]) == pytest.approx(50.0, abs=2.0)
    assert float(values["foldback_lo_mv"]) == 0.0
    assert float(values["foldback_mv"]) == pytest.approx(50.0, abs=2.0)
    assert float(values["vin_pp_hi_v"]) == pytest.approx(2.02, abs=0.005)
    write_absmax(tmp_path, "hi", 1.01, 0.0)
    write_absmax(tmp_path, "lo", 1.01, 0.05)
    values = dict(line.split(" = ") for line in post.absmax(tmp_path))
    assert float(values["foldback_mv"]) == pytest.approx(50.0, abs=2.0)


def test_absmax_refuses_a_small_input_or_a_missing_range(tmp_path):
    write_absmax(tmp_path, "hi", 0.9, 0.0)               # 1.8 Vpp: not the absolute maximum
    write_absmax(tmp_path, "lo", 1.01, 0.0)
    with pytest.raises(MeasureError):
        post.absmax(tmp_path)
    write_absmax(tmp_path, "hi", 1.01, 0.0)
    (tmp_path / "absmax_lo.txt").unlink()
    with pytest.raises(MeasureError):
        post.absmax(tmp_path)


# ---- power-down mode -------------------------------------------------------------------------------------------------

PDEN_T = np.arange(0, 6e-6, 1e-9)


def write_pden(folder, t_dis=0.25e-6, t_vos=0.4e-6, t_gain=0.2e-6, vddd=1.2):
    """A pden record: EN falls at 1 us, rises at 4 us; the current falls to 1 uA t_dis after the fall, the offset
    steps from 5 mV to 0 and the gain from 0 to 10 at t_vos and t_gain after the rise; 20 MHz at the pins."""
    t = PDEN_T
    en = vddd * ((t < 1e-6) | (t >= 4e-6))
    icc = np.where((t >= 1e-6 + t_dis) & (t < 4e-6), 1e-6, 8e-3)
    icc[(t >= 3.99e-6) & (t < 4e-6)] = 50e-6              # EN's edge climbing through the level shifter's input
    vin = 5e-3 * np.sin(2 * np.pi * 20e6 * t)
    gain = np.where(t >= 4e-6 + t_gain, 10.0, 0.0)
    vos = np.where(t >= 4e-6 + t_vos, 0.0, 5e-3)
    write_pairs(folder / "pden.txt", t, vos + gain * vin, vin, icc, en)


def pden_figures(folder):
    return {k: float(v) for k, v in (line.split(" = ") for line in post.pden(folder) if not line.startswith("*"))}


def test_pden_known_times(tmp_path):
    # offset last: within 2 mV once 0.6 of the sliding 50 ns window is past its step
    write_pden(tmp_path)
    f = pden_figures(tmp_path)
    assert f["t_dis_us"] == pytest.approx(0.25, abs=0.003)
    assert f["istby_ua"] == pytest.approx(1.0, rel=0.01)
    assert f["t_en_us"] == pytest.approx(0.4 + 0.03, abs=0.01)
    assert f["gain_en_db"] == pytest.approx(20.0, abs=0.05) and f["vos_en_mv"] == pytest.approx(0.0, abs=0.01)
    # the other order: the gain last (within 1 dB once 0.89 of the window has the full tone)
    write_pden(tmp_path, t_vos=0.2e-6, t_gain=0.6e-6)
    f = pden_figures(tmp_path)
    assert f["t_en_us"] == pytest.approx(0.6 + 0.045, abs=0.01)


def test_pden_unsettled_reads_the_whole_stretch(tmp_path):
    write_pden(tmp_path, t_dis=5e-6, t_vos=1.9e-6)         # the offset steps within the last five periods
    lines = post.pden(tmp_path)
    f = pden_figures(tmp_path)
    assert f["t_dis_us"] == pytest.approx(3.0, abs=0.003) and f["t_en_us"] == pytest.approx(2.0, abs=0.003)
    assert sum(line.startswith("*") for line in lines) == 2


def test_pden_garbled_or_missing_fails(tmp_path):
    (tmp_path / "pden.txt").write_text((CASES / "pden_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        post.pden(tmp_path)
    (tmp_path / "pden.txt").unlink()
    with pytest.raises(MeasureError):
        post.pden(tmp_path)
    write_pden(tmp_path, vddd=0.0)           # EN never rises
    with pytest.raises(MeasureError):
        post.pden(tmp_path)


TOGGLE_T = np.arange(0, 17e-6, 1e-9)


def write_entoggle(folder, gains=(10.0, 10.5), offsets=(-17.0e-3, -16.8e-3), codes=(-8, -8), vddd=1.2):
    """An entoggle record: before 4.0-4.9 us and after 16.0-16.9 us, each with its gain, offset and pin code."""
    t = TOGGLE_T
    burst = ((t > 4.4e-6) & (t < 4.9e-6)) | ((t > 16.4e-6) & (t < 16.9e-6))
    vin = 0.01 * burst * np.sin(2 * np.pi * 10e6 * (t - 4.4e-6))
    late = t > 10e-6
    vout = np.where(late, gains[1], gains[0]) * vin + np.where(late, offsets[1], offsets[0])
    code = np.where(late, codes[1], codes[0])
    magnitude = np.abs(code)
    pins = [vddd * (code < 0)] + [vddd * ((magnitude >> bit) & 1) for bit in (3, 2, 1, 0)]
    write_pairs(folder / "entoggle.txt", t, vout, vin, *[p.astype(float) for p in pins], np.full_like(t, vddd))


def entoggle_figures(folder):
    return {k: float(v) for k, v in (line.split(" = ") for line in post.entoggle(folder))}


def test_entoggle_changes_in_both_orders(tmp_path):
    write_entoggle(tmp_path)
    f = entoggle_figures(tmp_path)
    assert f["gain_before_db"] == pytest.approx(20.0, abs=0.01) and f["gain_after_db"] == pytest.approx(20.424, abs=0.01)
    assert f["gain_change_db"] == pytest.approx(0.424, abs=0.01)
    assert f["vos_change_mv"] == pytest.approx(0.2, abs=0.005) and f["vos_before_mv"] == pytest.approx(-17.0, abs=0.01)
    assert f["pin_code_before"] == -8 and f["pin_code_after"] == -8
    write_entoggle(tmp_path, gains=(10.5, 10.0), offsets=(-16.8e-3, -17.0e-3), codes=(-8, 0))
    f = entoggle_figures(tmp_path)
    assert f["gain_change_db"] == pytest.approx(0.424, abs=0.01) and f["vos_change_mv"] == pytest.approx(0.2, abs=0.005)
    assert f["pin_code_after"] == 0                        # a code lost in power-down shows


def test_entoggle_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):                      # no record
        post.entoggle(tmp_path)
    (tmp_path / "entoggle.txt").write_text((CASES / "entoggle_garbled.txt").read_text())
    with pytest.raises(MeasureError):                      # a short row
        post.entoggle(tmp_path)
    write_entoggle(tmp_path)
    rows = (tmp_path / "entoggle.txt").read_text().splitlines()
    (tmp_path / "entoggle.txt").write_text("\n".join(rows[:12000]) + "\n")
    with pytest.raises(MeasureError):                      # the record ends before the second reading
        post.entoggle(tmp_path)
