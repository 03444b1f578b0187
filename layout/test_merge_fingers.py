# ==============================================================================
# test_merge_fingers.py  parallel fingers merged, other devices kept
# ==============================================================================
import pytest

from layout import merge_fingers as m

NETLIST = """.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=2u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=12u as=1.5p ps=6u w=4u l=2u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X3 a b cap_cmim l=12.5u w=12.5u
C0 a b 1.5e-15
.ends cell"""


def test_swapped_fingers_become_one_device():
    lines = m.merge(NETLIST.splitlines())
    devices = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(devices) == 2
    first = dict(token.split("=") for token in devices[0].split()[6:])
    assert devices[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert first["w"] == "8u" and first["ng"] == "2" and first["l"] == "2u"
    # areas follow their nets: a holds 2p and 1.5p, b holds 1p and 3p
    assert first["ad"] == "3.5p" and first["as"] == "4p"
    assert first["pd"] == "16u" and first["ps"] == "17u"


def test_other_length_and_other_elements_are_kept():
    lines = m.merge(NETLIST.splitlines())
    assert any(line.startswith("X2 ") and "l=1u" in line and "ng=1" in line for line in lines)
    assert "X3 a b cap_cmim l=12.5u w=12.5u" in lines
    assert "C0 a b 1.5e-15" in lines


def test_unreadable_value_fails():
    with pytest.raises(m.MergeError):
        m.merge(["X0 a g b vss sg13_hv_nmos w=4x l=2u ad=1p", "X1 b g a vss sg13_hv_nmos w=4u l=2u"])


def test_missing_or_empty_input_fails(tmp_path, capsys):
    assert m.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert m.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
