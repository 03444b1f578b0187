# ==============================================================================
# test_own_rules.py  LU.b and wide-line spacing on drawn cells
# ==============================================================================
import os
import random
import subprocess
import sys

import gdstk
import pytest

from measure import own_rules
from tests.cases import own_rules_cases as cases

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(capsys, path, *options):
    code = own_rules.main([str(path), *options])
    out, err = capsys.readouterr()
    return code, out, err


def figure_lines(lub, wide):
    return (f"own_rules_lub_violations = {lub}\n"
            f"own_rules_wide_space_violations = {wide}\n"
            f"own_rules_violations = {lub + wide}\n")

# ------------------------------------------------------------------------------
# Counts on drawn cases
# ------------------------------------------------------------------------------


CASES = {
    # LU.b, spaces edge to edge from a 1 um tie
    "n_plus_at_15um":              (lambda: cases.n_plus_beside_tie(15), 0, 0),
    "n_plus_at_25um":              (lambda: cases.n_plus_beside_tie(25), 1, 0),
    "strip_from_2_to_30um":        (lambda: cases.n_plus_strip(2, 30), 1, 0),
    "strip_from_2_to_19um":        (lambda: cases.n_plus_strip(2, 19), 0, 0),
    "n_plus_in_nwell":             (cases.n_plus_in_nwell, 0, 0),
    "uncontacted_p_plus":          (lambda: cases.n_plus_beside_bare_p_plus(15), 1, 0),
    "p_plus_in_nwell":             (lambda: cases.n_plus_beside_p_plus_in_nwell(15), 1, 0),
    # Metal1, 0.5 um line, run 2 um unless named
    "m1_space_0p25":               (lambda: cases.line_pair(cases.METAL1, 0.5, 0.25, 2), 0, 0),
    "m1_space_0p20":               (lambda: cases.line_pair(cases.METAL1, 0.5, 0.20, 2), 0, 1),
    "m1_space_0p22_at_limit":      (lambda: cases.line_pair(cases.METAL1, 0.5, 0.22, 2), 0, 0),
    "m1_space_0p25_run_0p8":       (lambda: cases.line_pair(cases.METAL1, 0.5, 0.25, 0.8), 0, 0),
    "m1_space_0p20_run_0p8":       (lambda: cases.line_pair(cases.METAL1, 0.5, 0.20, 0.8), 0, 0),
    "m1_space_0p20_run_1p0":       (lambda: cases.line_pair(cases.METAL1, 0.5, 0.20, 1.0), 0, 0),
    "m1_narrow_0p25_space_0p20":   (lambda: cases.line_pair(cases.METAL1, 0.25, 0.20, 2, 0.25), 0, 0),
    "m1_0p30_line_space_0p20":     (lambda: cases.line_pair(cases.METAL1, 0.30, 0.20, 2), 0, 0),
    "m1_both_0p5_space_0p20":      (lambda: cases.line_pair(cases.METAL1, 0.5, 0.20, 2, 0.5), 0, 1),
    "m1_both_0p5_run_0p8":         (lambda: cases.line_pair(cases.METAL1, 0.5, 0.20, 0.8, 0.5), 0, 0),
    "m1_0p35_line_space_0p20":     (lambda: cases.line_pair(cases.METAL1, 0.35, 0.20, 2), 0, 1),
    # Metal3 and Metal2, 0.24 um beside lines wider than 0.39 um
    "m3_space_0p23":               (lambda: cases.line_pair(cases.METAL3, 0.5, 0.23, 2), 0, 1),
    "m3_space_0p25":               (lambda: cases.line_pair(cases.METAL3, 0.5, 0.25, 2), 0, 0),
    "m3_0p35_line_space_0p23":     (lambda: cases.line_pair(cases.METAL3, 0.35, 0.23, 2), 0, 0),
    "m2_space_0p23":               (lambda: cases.line_pair(cases.METAL2, 0.5, 0.23, 2), 0, 1),
    "m4_space_0p23":               (lambda: cases.line_pair(cases.METAL4, 0.5, 0.23, 2), 0, 1),
    "m5_space_0p23":               (lambda: cases.line_pair(cases.METAL5, 0.5, 0.23, 2), 0, 1),
    # 0.6 um beside a line wider than 10 um over a run above 10 um
    "m1_12um_line_space_0p5":      (lambda: cases.line_pair(cases.METAL1, 12, 0.5, 12, 0.5), 0, 1),
    "m2_12um_line_space_0p5":      (lambda: cases.line_pair(cases.METAL2, 12, 0.5, 12, 0.5), 0, 1),
    "m2_12um_line_space_0p6":      (lambda: cases.line_pair(cases.METAL2, 12, 0.6, 12, 0.5), 0, 0),
    "m2_12um_line_run_9":          (lambda: cases.line_pair(cases.METAL2, 12, 0.5, 9, 0.5), 0, 0),
    "m2_12um_line_space_0p2":      (lambda: cases.line_pair(cases.METAL2, 12, 0.2, 12, 0.5), 0, 2),
    # TopMetal2, 6 um line over a 60 um run
    "tm2_space_4":                 (lambda: cases.topmetal2_pair(4), 0, 1),
    "tm2_space_6":                 (lambda: cases.topmetal2_pair(6), 0, 0),
    "tm2_space_4_in_inductor":     (lambda: cases.topmetal2_pair(4, inductor=True), 0, 0),
}


@pytest.mark.parametrize("name", CASES)
def test_case_counts(tmp_path, capsys, name):
    draw, lub, wide = CASES[name]
    path = cases.write_case(tmp_path / f"{name}.gds", draw())
    code, out, err = run(capsys, path)
    assert code == 0, err
    assert out == figure_lines(lub, wide)
    assert len(err.splitlines()) == lub + wide


def test_violation_lines_name_layer_rule_and_place(tmp_path, capsys):
    path = cases.write_case(tmp_path / "m3.gds", cases.line_pair(cases.METAL3, 0.5, 0.23, 2))
    _, _, err = run(capsys, path)
    # the case is placed at (50, 50), so the gap runs from x 51 to 53 at y 50.5 to 50.73
    assert err == ("own_rules: Metal3 30/0 M3.e: space below 0.24 um beside a line wider than "
                   "0.39 um, run 2.000 um, at (51.000, 50.500) to (53.000, 50.730) um\n")

    path = cases.write_case(tmp_path / "lub.gds", cases.n_plus_beside_tie(25))
    _, _, err = run(capsys, path)
    assert err.startswith("own_rules: Activ 1/0 LU.b: N+ area (76.000, 50.000) to (78.000, 51.000) um")


def test_other_cell_name(tmp_path, capsys):
    path = cases.write_case(tmp_path / "top.gds", cases.n_plus_beside_tie(25), cell_name="top")
    code, out, _ = run(capsys, path, "--cell", "top")
    assert code == 0
    assert out == figure_lines(1, 0)

# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


UNMEASURABLE = {
    "missing":      lambda tmp_path: tmp_path / "absent.gds",
    "garbled":      garbled,
    "no_cell":      lambda tmp_path: cases.write_case(tmp_path / "other.gds", cases.tie_pair(0, 0), "other"),
    "text_only":    lambda tmp_path: cases.write_case(tmp_path / "text.gds", cases.text_only()),
    "metal_only":   lambda tmp_path: cases.write_case(tmp_path / "metal.gds", cases.metal_only()),
}


@pytest.mark.parametrize("name", UNMEASURABLE)
def test_unmeasurable_input_fails(tmp_path, capsys, name):
    code, out, err = run(capsys, UNMEASURABLE[name](tmp_path))
    assert code != 0
    assert out == ""
    assert err.count("own_rules: ") == 1


def test_module_command(tmp_path):
    path = cases.write_case(tmp_path / "pass.gds", cases.n_plus_beside_tie(15))
    done = subprocess.run([sys.executable, "-m", "measure.own_rules", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout == figure_lines(0, 0)

    done = subprocess.run([sys.executable, "-m", "measure.own_rules", str(tmp_path / "absent.gds")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""


def labelled_case(path, labels):
    cases.write_case(path, cases.n_plus_beside_tie(15.0))
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "integ3")
    for text in labels:
        top.add(gdstk.Label(text, (0, 0), layer=67, texttype=25))
    library.write_gds(str(path))


def test_ports_of_the_netlist_must_be_labelled(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integ3 vdd vss\n+ outp outn\n.ends integ3\n")
    path = tmp_path / "case.gds"
    labelled_case(path, ["vdd", "vss", "outp"])
    assert own_rules.main([str(path), "--netlist", str(netlist)]) == 0
    out = capsys.readouterr()
    assert "own_rules_unlabelled_ports = 1" in out.out
    assert "own_rules_violations = 1" in out.out
    assert "port outn has no label" in out.err

    labelled_case(path, ["vdd", "vss", "outp", "outn"])
    assert own_rules.main([str(path), "--netlist", str(netlist)]) == 0
    assert "own_rules_violations = 0" in capsys.readouterr().out


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    path = tmp_path / "case.gds"
    labelled_case(path, ["a"])
    assert own_rules.main([str(path), "--netlist", str(netlist)]) == 1
    assert "=" not in capsys.readouterr().out
