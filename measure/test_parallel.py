# ==============================================================================
# test_parallel.py  identical parallel transistors merged, others kept
# ==============================================================================
import os
import re
from pathlib import Path

import pytest

from measure import parallel, running
from measure.loops import Runner

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

CELLS = """.subckt ota vdd vss ts fp vbn vbp
xtail1 ts vbn vss vss sg13_hv_nmos w=4u l=2u
xtail2 ts vbn vss vss sg13_hv_nmos w=4u l=2u
xtail3 ts vbn vss vss sg13_hv_nmos w=4u l=2u
xtop1 fp vbp vdd vdd sg13_hv_pmos w=12u l=2u
xtop2 fp vbp vdd vdd sg13_hv_pmos w=6u l=2u
xtop3 fp vbp vdd vdd sg13_hv_pmos w=12u l=1u
xown1 fp vbp vdd vdd sg13_hv_pmos w=12u l=2u m=2
c1 ts vss 1p
.ends ota
.subckt other vdd vss ts fp vbn vbp
xtail1 ts vbn vss vss sg13_hv_nmos w=4u l=2u
xswap ts vbn vss vss sg13_hv_nmos w=4u l=2u
.ends other"""


def test_identical_devices_become_one_with_m():
    lines = parallel.merge(CELLS.splitlines())
    assert "xtail1 ts vbn vss vss sg13_hv_nmos w=4u l=2u m=3" in lines
    assert not any(line.startswith(("xtail2", "xtail3")) for line in lines)


def test_other_width_length_and_own_m_are_kept():
    lines = parallel.merge(CELLS.splitlines())
    for name in ("xtop1 ", "xtop2 ", "xtop3 ", "xown1 "):
        assert sum(line.startswith(name) for line in lines) == 1
    assert "xtop1 fp vbp vdd vdd sg13_hv_pmos w=12u l=2u" in lines
    assert "xown1 fp vbp vdd vdd sg13_hv_pmos w=12u l=2u m=2" in lines
    assert "c1 ts vss 1p" in lines


def test_sets_stay_within_their_subcircuit():
    lines = parallel.merge(CELLS.splitlines())
    other = lines[lines.index(".subckt other vdd vss ts fp vbn vbp"):]
    assert other[1:3] == ["xtail1 ts vbn vss vss sg13_hv_nmos w=4u l=2u m=2", ".ends other"]


def test_comments_and_continuations_are_read():
    lines = ["xa d g s b sg13_hv_nmos w=4u l=2u   $ unit source", "xb d g s b sg13_hv_nmos w=4u $ unit", "+ l=2u",
             "xc d g s b sg13_hv_pmos w=4u", "+ l=2u $ alone"]
    assert parallel.merge(lines) == ["xa d g s b sg13_hv_nmos w=4u l=2u m=2", "xc d g s b sg13_hv_pmos w=4u",
                                     "+ l=2u $ alone"]


def test_written_copy_counts_the_devices_saved(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "\n")
    path, saved = parallel.write(netlist, tmp_path / "run")
    assert saved == 3
    assert path.read_text().splitlines() == parallel.merge(CELLS.splitlines())


@pytest.mark.parametrize("lines", [["xa d g s b sg13_hv_nmos w=4u 2u"], ["+ l=2u", "xa d g s b sg13_hv_nmos w=4u"]])
def test_unreadable_netlist_fails(lines):
    with pytest.raises(parallel.ParallelError):
        parallel.merge(lines)


def test_merged_devices_are_the_same_circuit_in_ngspice(tmp_path):
    """Six unit sources and their merged line carry the same current and charge."""
    units = [f"xu{k} d g 0 0 sg13_hv_nmos w=4u l=2u" for k in range(6)]
    merged = parallel.merge(units)
    assert merged == ["xu0 d g 0 0 sg13_hv_nmos w=4u l=2u m=6"]
    values = []
    for name, devices in (("units", units), ("merged", merged)):
        deck = "\n".join([
            f"six unit sources, {name}",
            f".lib {MODELS / 'cornerMOShv.lib'} mos_tt",
            "vd d 0 dc 1.2 ac 1", "vg g 0 1.0", *devices,
            ".control", "op", "print i(vd)", "ac lin 1 1meg 1meg", "print mag(i(vd))", ".endc", ".end", ""])
        text = Runner(workers=1).run(tmp_path / name, deck)
        values.append([float(value) for value in re.findall(r"i\(vd\)\)? = (\S+)", text)])
    assert len(values[0]) == 2 and values[0][0] < -1e-5 and values[0][1] > 0
    assert values[1] == pytest.approx(values[0], rel=1e-9)


def test_a_corner_run_merges_and_a_mismatch_sample_keeps_every_device(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "\n")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    merged = running.corner_netlist(netlist, tmp_path / "corner")
    assert merged != netlist and " m=3" in merged.read_text()
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    assert running.corner_netlist(netlist, tmp_path / "sample") == netlist
    assert not (tmp_path / "sample" / "merged.spice").exists()
