# =====================================================================================================================
# test_merge_fingers.py: an extracted netlist's MOS fingers as one device
# =====================================================================================================================
import pytest

from elmva import merge_fingers as mf

NETLIST = """* b, extracted by Magic
.subckt b D S G VEE
X0 D G S VEE sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X1 S G D VEE sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
X2 D G S VEE sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X3 D S S VEE sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X4 D G S VEE sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u pre_layout=0
X5 D G E VEE npn13G2 Nx=1
X6 a b VEE rhigh l=10u w=0.5u b=0
C0 D VEE 1.2e-15
.ends
"""


def test_fingers_merge_with_their_sides_summed_each_way():
    text, fingers, devices = mf.merge(NETLIST)
    assert (fingers, devices) == (5, 3)
    line = next(x for x in text.splitlines() if x.startswith("X0 "))
    # X1 is drawn the other way round: its source side (7p, 8u) counts on D's side, its drain side on S's
    assert line == "X0 D G S VEE sg13_hv_nmos w=30u l=0.45u ng=3 ad=9p as=11p pd=12u ps=14u pre_layout=0"


def test_other_gates_widths_and_devices_stay_apart():
    text, _, _ = mf.merge(NETLIST)
    assert any(x.startswith("X3 D S S VEE") for x in text.splitlines())           # another gate net
    assert any(x.startswith("X4 ") and "w=5u" in x for x in text.splitlines())     # another finger width
    for kept in ("X5 D G E VEE npn13G2 Nx=1", "X6 a b VEE rhigh l=10u w=0.5u b=0", "C0 D VEE 1.2e-15", ".ends"):
        assert kept in text.splitlines()


def test_numbers_with_suffixes_and_garbled_ones():
    assert mf.number("10u") == pytest.approx(1e-5)
    assert mf.number("1.9p") == pytest.approx(1.9e-12)
    assert mf.number("3meg") == pytest.approx(3e6)
    assert mf.number("2e-3") == pytest.approx(2e-3)
    with pytest.raises(mf.MergeError):
        mf.number("ten")
    with pytest.raises(mf.MergeError):
        mf.merge(NETLIST.replace("w=10u l=0.45u pre_layout=0\nX1", "w=10u pre_layout=0\nX1"))


def test_main_fails_on_a_missing_file_or_a_netlist_without_mos(tmp_path):
    assert mf.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt p a b\nX0 a b VEE rhigh l=10u w=0.5u b=0\n.ends\n")
    assert mf.main([str(plain), str(tmp_path / "out.spice")]) == 1
    good = tmp_path / "good.spice"
    good.write_text(NETLIST)
    assert mf.main([str(good), str(tmp_path / "out.spice")]) == 0
    assert "ng=3" in (tmp_path / "out.spice").read_text()
