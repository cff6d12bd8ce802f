# =====================================================================================================================
# test_startup.py: start-up time where the bias starts late or never
# =====================================================================================================================

import numpy as np
import pytest

from elmva import post
from elmva.measure import MeasureError

T = np.linspace(0, 20e-6, 4001)
VCC = np.minimum(T / 1e-6, 1.0) * 3.3                                # 90% at 0.9 us
RUNNING = 0.056 * (1 - np.exp(-np.maximum(T - 0.9e-6, 0) / 1.0e-6))  # settles 3.9 us after 90%


def write(folder, name, *columns):
    np.savetxt(folder / name, np.column_stack([c for v in columns for c in (T, v)]))


def figures(lines):
    return dict(line.split(" = ") for line in lines if not line.startswith("*"))


@pytest.mark.parametrize("dead", ["10n", "100u"])
def test_a_bias_that_never_starts_reads_as_the_whole_record(tmp_path, dead):
    for ramp in ("10n", "100u"):
        write(tmp_path, f"startup_{ramp}.txt", VCC, np.full_like(T, 2e-7) if ramp == dead else RUNNING)
    lines = post.startup(tmp_path)
    assert float(figures(lines)["t_start_us"]) == pytest.approx(19.1, abs=0.01)   # 20 us record less 0.9 us
    assert float(figures(lines)[f"t_start_{dead}_us"]) == pytest.approx(19.1, abs=0.01)
    assert any("never started" in line and "at least the record" in line for line in lines if line.startswith("*"))


def test_a_bias_still_rising_at_the_end_reads_as_the_whole_record(tmp_path):
    late = 0.056 * (1 - np.exp(-np.maximum(T - 0.9e-6, 0) / 20e-6))
    write(tmp_path, "startup_10n.txt", VCC, late)
    write(tmp_path, "startup_100u.txt", VCC, RUNNING)
    lines = post.startup(tmp_path)
    assert float(figures(lines)["t_start_us"]) == pytest.approx(19.1, abs=0.01)
    assert any("still moves" in line for line in lines)


def test_a_running_bias_has_no_note(tmp_path):
    for ramp in ("10n", "100u"):
        write(tmp_path, f"startup_{ramp}.txt", VCC, RUNNING)
    lines = post.startup(tmp_path)
    assert float(figures(lines)["t_start_us"]) == pytest.approx(np.log(50), abs=0.02)
    assert not any(line.startswith("*") for line in lines)


def test_a_nan_bias_reading_fails(tmp_path):
    for ramp in ("10n", "100u"):
        write(tmp_path, f"startup_{ramp}.txt", VCC, np.where(T > 19e-6, np.nan, RUNNING))
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
