# ==============================================================================
# test_netlist.py  reading the ladder's switched-capacitor network
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from model.circuit import ModelError
from model.netlist import read_ladder

ROOT = Path(__file__).resolve().parents[1]
FLAT = ROOT / "tests" / "cases" / "model_integ3_flat.spice"
CELLS = ("bias", "clkgen", "tgate", "ota_fc", "ota_ab", "cmfb_sc")

# left plate: capacitance fF, source, sign, sample
SCHEMATIC = {
    "integ1": (8745.88, "p2", "ota_fc", {
        "ldap": (853.18, "v1", -1, "p1"),
        "ldbp": (853.18, "v1", 1, "p2"),
        "lfp":  (1241.69, "v2", -1, "p1"),
        "lip":  (2147.61, "vin", 1, "p1"),
    }),
    "integ2": (10164.12, "p1", "ota_fc", {
        "l1p": (1362.52, "v1", 1, "p2"),
        "l3p": (857.48, "v3", -1, "p2"),
    }),
    "integ3": (8745.88, "p2", "ota_ab", {
        "l2p":  (1973.11, "v2", 1, "p1"),
        "ldap": (853.18, "v3", -1, "p1"),
        "ldbp": (853.18, "v3", 1, "p2"),
    }),
}
FLAT_INTEG3 = (477.25, "p2", "ota_ab", {
    "l2p":  (387.975, "v2", 1, "p1"),
    "ldap": (151.6, "v3", -1, "p1"),
    "ldbp": (151.6, "v3", 1, "p2"),
})

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------


def ladder(tmp_path, edits=(), integ3=None, mim_scale=1.0):
    """Read a copy of circuits/ after edits (file, old, new), integ3 from the cells file."""
    circuits = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", circuits)
    for name, old, new in edits:
        path = circuits / name
        text = path.read_text()
        assert text.count(old) == 1, (name, old)
        path.write_text(text.replace(old, new))

    integ3 = integ3 or circuits / "integ3.spice"
    parts = [integ3.read_text()] + [(circuits / f"{cell}.spice").read_text() for cell in CELLS]
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(parts))
    return {integrator.name: integrator for integrator in read_ladder(cells, circuits, mim_scale)}


def check(integrator, expected, summing_ff):
    ci_ff, deliver, ota, branches = expected
    assert integrator.ci * 1e15 == pytest.approx(ci_ff, rel=1e-4)
    assert integrator.deliver == deliver
    assert integrator.ota == ota
    assert integrator.summing * 1e15 == pytest.approx(summing_ff, abs=1e-6)
    assert [branch.name for branch in integrator.branches] == sorted(branches)
    for branch in integrator.branches:
        farad_ff, source, sign, sample = branches[branch.name]
        assert branch.farad * 1e15 == pytest.approx(farad_ff, rel=1e-4)
        assert (branch.source, branch.sign, branch.sample, branch.deliver) == (source, sign, sample, deliver)

# ------------------------------------------------------------------------------
# Drawn values
# ------------------------------------------------------------------------------


def test_schematic(tmp_path):
    integrators = ladder(tmp_path)
    assert [integrators[name].output for name in SCHEMATIC] == ["v1", "v2", "v3"]
    for name, expected in SCHEMATIC.items():
        check(integrators[name], expected, 0.0 if name == "integ3" else 7.0)


def test_flattened_integ3(tmp_path):
    integrators = ladder(tmp_path, integ3=FLAT)
    check(integrators["integ3"], FLAT_INTEG3, 14.5)
    check(integrators["integ1"], SCHEMATIC["integ1"], 7.0)


def test_mim_scale(tmp_path):
    integ1 = ladder(tmp_path, mim_scale=1.02)["integ1"]
    assert integ1.ci * 1e15 == pytest.approx(8745.88 * 1.02, rel=1e-4)
    assert integ1.branches[-1].farad * 1e15 == pytest.approx(2147.61 * 1.02, rel=1e-4)
    assert integ1.summing * 1e15 == pytest.approx(7.0)

# ------------------------------------------------------------------------------
# Wiring slips
# ------------------------------------------------------------------------------

DAMPING_CROSSED = [
    ("integ1.spice", "xsep2 ldbp v1p", "xsep2 ldbp v1n"),
    ("integ1.spice", "xsen2 ldbn v1n", "xsen2 ldbn v1p"),
]
INPUT_ON_P2 = [
    ("integ1.spice", "xsip1 lip  inp  p1 p1b", "xsip1 lip  inp  p2 p2b"),
    ("integ1.spice", "xsip2 lip  vcm  p2 p2b", "xsip2 lip  vcm  p1 p1b"),
    ("integ1.spice", "xsin1 lin  inn  p1 p1b", "xsin1 lin  inn  p2 p2b"),
    ("integ1.spice", "xsin2 lin  vcm  p2 p2b", "xsin2 lin  vcm  p1 p1b"),
]


def test_damping_polarity(tmp_path):
    integ1 = ladder(tmp_path, DAMPING_CROSSED)["integ1"]
    damping = {branch.name: branch.sign for branch in integ1.branches}
    assert damping["ldbp"] == -1 and damping["ldap"] == -1


def test_sample_phase(tmp_path):
    integ1 = ladder(tmp_path, INPUT_ON_P2)["integ1"]
    assert {branch.name: branch.sample for branch in integ1.branches}["lip"] == "p2"


def test_flattened_sample_phase(tmp_path):
    text = FLAT.read_text()
    for old, new in (("X30 v2p p1 ", "X30 v2p p2 "), ("X31 v2p p1b ", "X31 v2p p2b "),
                     ("X32 l2p p2 ", "X32 l2p p1 "), ("X33 l2p p2b ", "X33 l2p p1b "),
                     ("X42 v2n p1 ", "X42 v2n p2 "), ("X43 l2n p2 ", "X43 l2n p1 ")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    copy = tmp_path / "flat.spice"
    copy.write_text(text)
    integ3 = ladder(tmp_path, integ3=copy)["integ3"]
    assert {branch.name: branch.sample for branch in integ3.branches}["l2p"] == "p2"

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("edits, message", [
    ([("integ1.spice", "xsip1 lip  inp  p1 p1b", "xsip1 lip  inp  p1 = p1b")], "follows the parameters"),
    ([("integ1.spice", "xsip1 lip", "%sip1 lip")], "cannot read element"),
    ([("integ1.spice", "xsip2 lip  vcm  p2 p2b vdd vss tgate\n", ""),
      ("integ1.spice", "xsin2 lin  vcm  p2 p2b vdd vss tgate\n", "")], "no vcm reset"),
    ([DAMPING_CROSSED[0]], "differ between the sides"),
    ([("integ1.spice", "xc12n rn lfn vss c12_est", "xc12n rn lfn vss cd1_est")], "differ by"),
    ([("integ2.spice", "xs1p2 l1p  v1p  p2 p2b vdd vss tgate", "xs1p2 l1p  v1p  p2 p2b vdd tgate")],
     "takes 6 nodes"),
    ([("morel_ladder.spice", "+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ2", "+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ9")],
     "integ9 is not defined"),
])
def test_faults_raise(tmp_path, edits, message):
    with pytest.raises(ModelError, match=message):
        ladder(tmp_path, edits)


def test_missing_files(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        read_ladder(tmp_path / "cells.spice", ROOT / "circuits")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                               for cell in CELLS + ("integ3",)))
    with pytest.raises(ModelError, match="not found"):
        read_ladder(cells, tmp_path / "circuits")
