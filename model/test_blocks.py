# ==============================================================================
# test_blocks.py  readers and fits of the block runs
# ==============================================================================

import math

import numpy as np
import pytest

from measure.spectrum import MeasureError
from model import blocks
from model.circuit import ModelError

FAILURES = (ModelError, MeasureError)

# ------------------------------------------------------------------------------
# Static error and swing
# ------------------------------------------------------------------------------


def test_fit_gives_back_a_known_cubic():
    vo = np.arange(-1.2, 1.2001, 0.02)
    vid = 3e-6 + 2.8e-5 * vo + 4e-8 * vo ** 2 + 8.8e-7 * vo ** 3
    e0, error1, e2, error3 = blocks.fit_error(vo, vid)
    assert e0 == pytest.approx(3e-6, rel=1e-6)
    assert error1 == pytest.approx(2.8e-5, rel=1e-6)
    assert e2 == pytest.approx(4e-8, rel=1e-6)
    assert error3 == pytest.approx(8.8e-7, rel=1e-6)


def test_fit_ignores_levels_beyond_the_swing():
    vo = np.arange(-1.2, 1.2001, 0.02)
    vid = 1e-5 * vo + np.where(np.abs(vo) > 1.0 + 1e-9, 1e-3, 0.0)
    assert blocks.fit_error(vo, vid)[1] == pytest.approx(1e-5, rel=1e-6)


def test_fit_with_too_few_points_raises():
    vo = np.linspace(-1.0, 1.0, 5)
    with pytest.raises(ModelError, match="points"):
        blocks.fit_error(vo, 1e-5 * vo)


def test_reversed_gain_raises():
    vo = np.arange(-1.2, 1.2001, 0.02)
    with pytest.raises(ModelError, match="reversed"):
        blocks.fit_error(vo, -1e-5 * vo)


def test_gain_beyond_the_sweep_resolution_is_taken_at_120_db():
    vo = np.arange(-1.2, 1.2001, 0.05)
    for slope in (2e-7, -2e-7):
        assert blocks.fit_error(vo, slope * vo)[1] == pytest.approx(1e-6)


def test_swing_ends_where_the_gain_falls_below_60_db():
    vo = np.arange(-1.2, 1.2001, 0.02)
    # slope 1e-5, rising beyond 0.9 V to 1e-3 near 0.96 V
    vid = 1e-5 * vo + 0.1 * np.sign(vo) * np.clip(np.abs(vo) - 0.9, 0, None) ** 3
    assert blocks.swing(vo, vid) == pytest.approx(0.957, abs=0.021)


def test_swing_is_the_smaller_side():
    vo = np.arange(-1.2, 1.2001, 0.02)
    vid = 1e-5 * vo + np.where(vo < -0.5, 0.1 * (vo + 0.5) ** 2, 0.0)
    assert blocks.swing(vo, vid) == pytest.approx(0.5, abs=0.021)


def test_swing_without_gain_at_zero_raises():
    vo = np.arange(-1.2, 1.2001, 0.02)
    with pytest.raises(ModelError, match="below"):
        blocks.swing(vo, 0.01 * vo)

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def test_white_and_flicker_come_back():
    frequency = 10 ** (np.arange(0, 161) / 20)
    density = 1.6e-16 + 1.4e-11 / frequency
    white, flicker = blocks.noise_figures(frequency, density)
    assert white == pytest.approx(1.6e-16, rel=1e-3)
    assert flicker == pytest.approx(1.4e-11, rel=1e-3)


def test_spectrum_without_a_white_floor_raises():
    frequency = 10 ** (np.arange(0, 161) / 20)
    with pytest.raises(ModelError, match="white floor"):
        blocks.noise_figures(frequency, 1e-16 * (1 + frequency / 1e6) ** 2 + 1e-11 / frequency)


@pytest.mark.parametrize("value", [math.nan, -1e-16, 0.0])
def test_bad_density_raises(value):
    frequency = 10 ** (np.arange(0, 161) / 20)
    density = 1e-16 + 1e-11 / frequency
    density[50] = value
    with pytest.raises(ModelError):
        blocks.noise_figures(frequency, density)


def test_noise_check_passes_thermal_noise_and_fails_a_negative_one():
    kelvin = 300.15
    frequency = 10 ** (np.arange(0, 61) / 10)
    resistance = 2e3
    thermal = np.full(frequency.size, 4 * blocks.BOLTZMANN * kelvin * resistance)
    values = {"r_0": resistance, "total_0": math.sqrt(blocks.BOLTZMANN * kelvin / blocks.TGATE_LOAD_F)}
    ratios = blocks.noise_ratios(["tgate_0.90v"], values, [(frequency, thermal)], 27.0)
    assert ratios == pytest.approx({"tgate_0.90v": 1.0, "tgate_0.90v_ktc": 1.0})

    with pytest.raises(ModelError, match="negative"):
        blocks.noise_ratios(["tgate_0.90v"], values, [(frequency, -thermal)], 27.0)
    with pytest.raises(ModelError, match="tgate_0.90v 0.500"):
        blocks.noise_ratios(["tgate_0.90v"], values, [(frequency, 0.5 * thermal)], 27.0)

# ------------------------------------------------------------------------------
# Slew rate
# ------------------------------------------------------------------------------


def test_slew_rate_leaves_out_the_feedthrough():
    time = np.arange(0, 2e-6, 0.5e-9)
    # -0.5 V feedthrough in the 2 ns edge, then 2.5 V/us to +0.5 V
    output = np.interp(time, [0, 100e-9, 102e-9, 502e-9, 2e-6], [0, 0, -0.5, 0.5, 0.5])
    rate = blocks.slew_rate(time, output, [(100e-9, 102e-9, 2e-6)])
    assert rate == pytest.approx(2.5, rel=1e-3)


def test_slew_rate_leaves_out_the_recovery_from_feedthrough():
    time = np.arange(0, 2e-6, 0.5e-9)
    # back from -0.6 V at 50 V/us to -0.1 V, then 3 V/us to +0.7 V
    output = np.interp(time, [0, 100e-9, 102e-9, 112e-9, 378.7e-9, 2e-6],
                       [0, 0, -0.6, -0.1, 0.7, 0.7])
    rate = blocks.slew_rate(time, output, [(100e-9, 102e-9, 2e-6)])
    assert rate == pytest.approx(3.0, rel=2e-3)


def test_slew_rate_takes_the_slower_step():
    time = np.arange(0, 4e-6, 0.5e-9)
    output = np.interp(time, [0, 100e-9, 300e-9, 2e-6, 2.5e-6, 4e-6], [0, 0, 0.5, 0.5, 0, 0])
    rate = blocks.slew_rate(time, output, [(100e-9, 100e-9, 2e-6), (2e-6, 2e-6, 4e-6)])
    assert rate == pytest.approx(1.0, rel=1e-3)


def test_step_that_never_crosses_the_band_raises():
    time = np.arange(0, 2e-6, 0.5e-9)
    output = np.interp(time, [0, 100e-9, 102e-9, 2e-6], [0, 0, 0.5, 0.5])
    with pytest.raises(ModelError, match="no slew window"):
        blocks.slew_rate(time, output, [(100e-9, 102e-9, 2e-6)])

# ------------------------------------------------------------------------------
# Logs and data files
# ------------------------------------------------------------------------------


def test_log_values_are_read(tmp_path):
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n"
                                      "r_0 = 1.3121949296e+03\ntotal_0 = 6.448e-05\n")
    assert blocks.read_log(tmp_path, ["r_0", "total_0"]) == {"r_0": 1312.1949296, "total_0": 6.448e-05}


def test_missing_log_raises(tmp_path):
    with pytest.raises(ModelError, match="missing log"):
        blocks.read_log(tmp_path, ["r_0"])


@pytest.mark.parametrize("line", ["r_0 = 1.31.2e+03", "r_0 = nan", "r_0 = ", "r_1 = 1e3"])
def test_garbled_missing_or_nan_value_raises(tmp_path, line):
    (tmp_path / "run.log").write_text(line + "\n")
    with pytest.raises(FAILURES):
        blocks.read_log(tmp_path, ["r_0"])


def test_klu_log_raises(tmp_path):
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\nr_0 = 1e3\n")
    with pytest.raises(ModelError, match="KLU"):
        blocks.read_log(tmp_path, ["r_0"], noise=True)
    assert blocks.read_log(tmp_path, ["r_0"]) == {"r_0": 1e3}


def test_columns_are_read(tmp_path):
    path = tmp_path / "sweep.data"
    path.write_text(" 0 1e-9 0 0\n 0.02 2e-9 0.02 0.02\n")
    _, (vid, vo) = blocks.read_columns(path, 2)
    assert list(vid) == [1e-9, 2e-9] and list(vo) == [0, 0.02]


@pytest.mark.parametrize("text, match", [
    (" 1 2\n 3 4\n", "columns"),               # a vector missing
    (" 1 2 1 nan\n 3 4 3 5\n", "non-finite"),
    (" 1 2 1 x\n 3 4 3 5\n", "garbled"),
])
def test_bad_columns_raise(tmp_path, text, match):
    path = tmp_path / "sweep.data"
    path.write_text(text)
    with pytest.raises(ModelError, match=match):
        blocks.read_columns(path, 2)


def test_missing_columns_file_raises(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        blocks.read_columns(tmp_path / "noise.data", 1)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.option seed=1\n.temp 125\n.param vdd=3.0\n")
    assert blocks.header_temperature(header) == 125.0
    header.write_text("* ss_cold\n.param vdd=3.0\n")
    with pytest.raises(ModelError, match="temp"):
        blocks.header_temperature(header)


def test_kit_resistors_are_found_once(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x y vss\n"
                     "xr1 x y vss rhigh w=1u l=15u $ 20 kOhm\n"
                     "X119 x y vss rppd l=6u w=1u\n"
                     "X120 y x vss rppd w=1u l=6u\n"
                     "xc x y cap_cmim w=1u l=1u\n"
                     "Rfloat0 x 0 1e15\n"
                     ".ends a\n")
    assert blocks.kit_resistors([cells]) == [("rhigh", "l=15u w=1u"), ("rppd", "l=6u w=1u")]
