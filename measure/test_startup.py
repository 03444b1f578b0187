# ==============================================================================
# test_startup.py  settling time against known waveforms
# ==============================================================================
import numpy as np
import pytest

from measure import startup
from measure.spectrum import MeasureError

VDD = 3.3


def test_settle_time_is_the_first_of_the_good_run():
    instants = np.arange(20) * 1e-6
    cm = np.full(20, VDD / 2)
    dm = np.zeros(20)
    dm[:5] = 0.5
    dm[9] = -0.02
    outp, outn = cm + dm / 2, cm - dm / 2
    assert startup.settle_time(instants, outp, outn, VDD) == pytest.approx(10e-6)


def test_common_mode_error_of_either_sign_counts():
    instants = np.arange(20) * 1e-6
    for offset in (0.03, -0.03):
        cm = np.full(20, VDD / 2)
        cm[3] += offset
        assert startup.settle_time(instants, cm, cm, VDD) == pytest.approx(4e-6)


def test_unsettled_end_fails():
    instants = np.arange(20) * 1e-6
    cm = np.full(20, VDD / 2)
    outp = cm.copy()
    outp[-1] += 0.05
    with pytest.raises(MeasureError):
        startup.settle_time(instants, outp, cm, VDD)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", "640000")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert startup.main() == 1


def write_columns(path, time, columns):
    with open(path, "w") as handle:
        for k, value in enumerate(time):
            handle.write(" ".join(f"{value:.12e} {column[k]:.12e}" for column in columns) + "\n")


def test_input_swing_reads_both_sides_from_the_rails(tmp_path):
    fclk, vdd = 640e3, 3.0
    time = np.linspace(0, 130e-6, 13001)
    inside = (time >= startup.OVERLOAD_START / fclk) & (time <= startup.OVERLOAD_END / fclk)
    swing = np.where(inside, 1.45 * np.sin(2 * np.pi * 20e3 * (time - startup.OVERLOAD_START / fclk)), 0.0)
    # the negative side dips to 40 mV, the positive side rises to 2.95 V
    write_columns(tmp_path / "input.dat", time, [1.5 + swing, 1.5 - swing - 0.01])
    figures = startup.input_swing(tmp_path, fclk, vdd)
    assert figures["input_low_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["input_high_mv"] == pytest.approx(50.0, abs=0.5)


def test_reference_steps_take_the_largest_move_of_either_sign(tmp_path):
    fclk = 640e3
    time = np.linspace(0, 240e-6, 48001)
    start = startup.OVERLOAD_START / fclk
    vcm = 1.5 + np.where((time > start + 10e-6) & (time < start + 30e-6), 0.021, 0.0)
    vbcm = 0.8 - np.where(time > start + 40e-6, 0.004, 0.0)
    vbn = np.full_like(time, 0.82)
    write_columns(tmp_path / "references.dat", time, [vcm, vbcm, vbn])
    steps = startup.reference_steps(tmp_path, fclk)
    assert steps["vcm_step_mv"] == pytest.approx(21.0, abs=1e-6)
    assert steps["vbcm_step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert steps["vbn_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_references_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        startup.reference_steps(tmp_path, 640e3)
