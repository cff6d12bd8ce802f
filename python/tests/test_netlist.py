# ======================================================================================================================
# test_netlist.py: the netlist reader and the committed generated netlists
# ======================================================================================================================
from pathlib import Path

import pytest

from elmva import gen_vce
from elmva.netlist import NetlistError, bipolars, collector_emitter_pairs, read_subckts

ROOT = Path(__file__).resolve().parents[2]


def test_two_level_netlist_lists_every_npn():
    subckts = read_subckts([ROOT / "tests" / "cases" / "two_level.sp"])
    devices = bipolars(subckts, "top", {"VCC": "vcc", "IN": "in", "OUT": "out", "VEE": "0"})
    assert len(devices) == 6
    assert ("xdut.x1.xq1_1", "xdut.mid", "vcc", "xdut.x1.e") in devices
    assert ("xdut.x1.xq2", "0", "in", "xdut.x1.e") in devices
    assert ("xdut.x2.xq2", "0", "vcc", "xdut.x2.e") in devices
    pairs = collector_emitter_pairs(devices)
    assert len(pairs) == 4          # the two units of XQ1 share their nets


def test_unknown_cell_and_wrong_ports_fail(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt top A VEE\nX1 A VEE mystery\n.ends\n")
    with pytest.raises(NetlistError):
        bipolars(read_subckts([bad]), "top", {"A": "a", "VEE": "0"})
    bad.write_text(".subckt top A VEE\nR1 A VEE 1k\n.ends\n")
    with pytest.raises(NetlistError):
        read_subckts([bad])


def test_every_block_npn_is_probed_by_the_committed_vce_bench():
    """bench/vce.sp is generated: it must be what the generator writes from today's blocks."""
    assert (ROOT / "bench" / "vce.sp").read_text() == gen_vce.deck()


def test_committed_core_is_the_generators():
    import runpy
    namespace = runpy.run_path(str(ROOT / "spice" / "gen_core.py"), run_name="gen_core")
    assert (ROOT / "spice" / "elmva_core.sp").read_text() == namespace["netlist"]()


def test_committed_control_block_is_the_generators():
    import subprocess
    import sys
    out = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_ctl.py")], capture_output=True, text=True, check=True)
    assert (ROOT / "spice" / "elmva_ctl.sp").read_text() == out.stdout
