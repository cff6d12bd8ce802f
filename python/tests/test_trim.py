# =====================================================================================================================
# test_trim.py: tests of the trim procedure
# =====================================================================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from elmva.trim import CODE_MAX, TrimError, load_transfer, main, trim_code

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
CODES = np.arange(-CODE_MAX, CODE_MAX + 1)
LINEAR = (CODES, 2.3 * CODES)                                   # 2.3 mV a step
BENT = (CODES, np.where(CODES > 0, 2.6, 2.3) * CODES)           # larger steps above code 0


# ---- known answers -------------------------------------------------------------------------------------------------

def test_known_answer_catches_a_factor_of_two_and_a_swapped_sign():
    # +23 mV needs ten 2.3 mV steps down: a step twice too large gives -5, half as large -15, a swapped sign +10
    assert trim_code(23.0, LINEAR).code == -10
    assert trim_code(-4.6, LINEAR).code == 2
    assert trim_code(0.0, LINEAR).code == 0


def test_uses_the_measured_transfer_not_a_nominal_step():
    # -11.2 mV: 4.3 of the 2.6 mV steps above zero (code +4); a nominal 2.3 mV step would say 4.9 (code +5)
    result = trim_code(-11.2, BENT)
    assert result.code == 4
    assert result.residual_mv == pytest.approx(-0.8, abs=1e-9)
    assert trim_code(11.2, BENT).code == -5                       # below zero the step is 2.3 mV


def test_sparse_transfer_is_interpolated():
    sparse = (np.array([-15, -8, 0, 8, 15]), 2.3 * np.array([-15, -8, 0, 8, 15]))
    assert trim_code(-9.3, sparse).code == 4


def test_the_committed_transfer_is_the_dac_benchs():
    codes, mv = load_transfer()
    assert list(codes) == list(range(-15, 16))
    steps = np.diff(mv)
    assert 2.0 < steps.min() and steps.max() < 2.6               # about 2.3 mV at 27 C (architecture, Budgets)
    assert trim_code(7.0).code == -3


# ---- the nearest code, both orders ---------------------------------------------------------------------------------

def test_nearest_code_in_both_orders():
    assert trim_code(3.3, LINEAR).code == -1                      # -1 leaves +1.0, -2 leaves -1.3
    assert trim_code(3.6, LINEAR).code == -2                      # -1 leaves +1.3, -2 leaves -1.0


def test_row_order_of_the_transfer_does_not_matter():
    backwards = (BENT[0][::-1], BENT[1][::-1])
    assert trim_code(-11.2, backwards).code == trim_code(-11.2, BENT).code == 4


# ---- beyond the range ----------------------------------------------------------------------------------------------

def test_beyond_the_range_gives_the_end_code_and_says_so():
    high, low = trim_code(50.0, LINEAR), trim_code(-40.0, LINEAR)
    assert (high.code, high.beyond_range) == (-CODE_MAX, True)
    assert (low.code, low.beyond_range) == (CODE_MAX, True)
    assert "beyond the trim range" in high.note and "end code -15" in high.note
    inside = trim_code(CODE_MAX * 2.3 + 1.0, LINEAR)             # 1 mV past the last code: within half a step
    assert (inside.code, inside.beyond_range) == (-CODE_MAX, False)


# ---- what must fail ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [None, float("nan"), math.inf, "", "12 mV", "abc", True, [1.0]])
def test_missing_nan_or_garbled_readings_fail(bad):
    with pytest.raises(TrimError):
        trim_code(bad, LINEAR)


@pytest.mark.parametrize("transfer", [
    (CODES, -2.3 * CODES),                                        # falls with the code: a swapped sign
    (CODES[CODES != 0], 2.3 * CODES[CODES != 0]),                 # no code 0
    (CODES, np.where(CODES == 3, np.nan, 2.3 * CODES)),           # a NaN reading
    (np.append(CODES, 3), np.append(2.3 * CODES, 6.9)),           # a code twice
])
def test_a_bad_transfer_fails(transfer):
    with pytest.raises(TrimError):
        trim_code(1.0, transfer)


def test_garbled_or_missing_transfer_file_fails(tmp_path):
    with pytest.raises(TrimError, match="not 'code offset_mv'"):
        load_transfer(CASES / "dac_transfer_garbled.txt")
    with pytest.raises(TrimError, match="no DAC transfer file"):
        load_transfer(tmp_path / "none.txt")


def test_text_readings_are_numbers():
    assert trim_code(" -6.9 ", LINEAR).code == 3


def test_command_line(capsys):
    assert main(["7.0"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "code = -3"
    assert main(["nan"]) == 1
    assert main(["1.0", "--transfer", str(CASES / "dac_transfer_garbled.txt")]) == 1
    assert main([]) == 2


# ---- the command line's help ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_help_prints_the_usage_and_the_readings_unit(flag, capsys):
    assert main([flag]) == 0
    out = capsys.readouterr().out
    assert out.startswith("usage: python3 -m elmva.trim VOS_MV") and "millivolts" in out and "code = N" in out


def test_a_negative_reading_is_still_a_reading(capsys):
    assert main(["-7.25"]) == 0
    assert "code = " in capsys.readouterr().out


def test_help_with_more_arguments_is_a_wrong_command_line():
    assert main(["--help", "3.0"]) == 2
