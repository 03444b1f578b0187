# ==============================================================================
# test_agreement.py  agreement figure and failing runs of the model benches
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import agreement

ROOT = Path(__file__).resolve().parents[1]
LIMIT_DB = 0.13


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_model_above_or_below_fails(offset):
    result = agreement.figures(-3.0 + offset, -3.0)
    assert result["gain_20k_delta_db"] > LIMIT_DB


def test_close_model_passes():
    assert agreement.figures(-3.01, -3.0)["gain_20k_delta_db"] < LIMIT_DB


def run(module, tmp_path, **changes):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_FCLK": "640000", "SIGNOFF_TEMP": "125"})
    environment.update(changes)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("module", ["model", "model.agreement"])
def test_missing_netlist_fails_without_figures(module, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    result = run(module, tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("module", ["model", "model.agreement"])
def test_garbled_netlist_fails_without_figures(module, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integ3 a b\nX0 a b cap_cmim l= w=\n")
    result = run(module, tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    assert result.returncode != 0
    assert " = " not in result.stdout
