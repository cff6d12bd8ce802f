import math

import pytest

from elmva.trim import CODE_MAX, STEP_MV, TrimError, main, trim_code


def test_known_answers_catch_a_factor_of_two_and_a_swapped_sign():
    # +23 mV of offset needs 10 steps of 2.3 mV down: a factor of 2 gives -20 or -5, a swapped sign +10.
    assert trim_code(23.0).code == -10
    assert trim_code(-4.6).code == 2
    assert trim_code(0.0).code == 0


def test_rounds_to_the_nearest_step():
    assert trim_code(1.1).code == 0      # 0.48 of a step
    assert trim_code(1.2).code == -1     # 0.52 of a step
    assert trim_code(-1.2).code == 1


def test_beyond_the_range_gives_the_end_code_and_says_so():
    high = trim_code(50.0)
    low = trim_code(-40.0)
    assert (high.code, high.beyond_range) == (-CODE_MAX, True)
    assert (low.code, low.beyond_range) == (CODE_MAX, True)
    assert "beyond the trim range" in high.note
    inside = trim_code(CODE_MAX * STEP_MV)
    assert (inside.code, inside.beyond_range) == (-CODE_MAX, False)


@pytest.mark.parametrize("bad", [None, float("nan"), math.inf, "", "12 mV", "abc", True, [1.0]])
def test_missing_nan_or_garbled_readings_fail(bad):
    with pytest.raises(TrimError):
        trim_code(bad)


def test_text_readings_are_numbers():
    assert trim_code(" -6.9 ").code == 3


def test_command_line(capsys):
    assert main(["-4.6"]) == 0
    assert capsys.readouterr().out.strip() == "code = 2"
    assert main(["nan"]) == 1
    assert main([]) == 2
