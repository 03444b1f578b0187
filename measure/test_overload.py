# ==============================================================================
# test_overload.py  overload and recovery of the tones run against known waveforms
# ==============================================================================
import re

import numpy as np
import pytest

from measure import overload, running
from measure.spectrum import SAMPLE_LEAD, MeasureError
from measure.test_windows import corner_inputs, run_stop

FCLK = 640e3
VDD = 3.3
POINTS_PER_PERIOD = 16
# the row's limit: the ideal ladder's 91 periods from rail-to-rail states, and 16 more
RECOVERY_LIMIT = 107
TONES = running.BENCHES["tones"].tones


def write_columns(path, time, columns):
    np.savetxt(path, np.column_stack([x for column in columns for x in (time, column)]), fmt="%.12e")

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------


def test_recovery_time_counts_the_last_excursion():
    error = np.zeros(40)
    error[:5] = 0.5
    error[12] = -2e-3
    assert overload.recovery_time(error, 1e-3, 30) == 13
    assert overload.recovery_time(np.zeros(40), 1e-3, 30) == 0
    assert overload.recovery_time(np.full(40, 2e-3), 1e-3, 30) == 31


def test_input_swing_reads_both_sides_from_the_rails(tmp_path):
    fclk, vdd, start = 640e3, 3.0, 148
    begin, end = start / fclk, (start + overload.OVERLOAD_PERIODS) / fclk
    time = np.linspace(0, 300e-6, 30001)
    inside = (time >= begin) & (time <= end)
    swing = np.where(inside, 1.45 * np.sin(2 * np.pi * 20e3 * (time - begin)), 0.0)
    # the negative side dips to 40 mV, the positive side rises to 2.95 V
    write_columns(tmp_path / "input.dat", time, [1.5 + swing, 1.5 - swing - 0.01])
    figures = overload.input_swing(tmp_path, fclk, vdd, start)
    assert figures["input_low_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["input_high_mv"] == pytest.approx(50.0, abs=0.5)


def test_reference_steps_take_the_largest_move_of_either_sign(tmp_path):
    fclk, start = 640e3, 148
    time = np.linspace(0, 470e-6, 94001)
    begin = start / fclk
    vcm = 1.5 + np.where((time > begin + 10e-6) & (time < begin + 30e-6), 0.021, 0.0)
    vbcm = 0.8 - np.where(time > begin + 40e-6, 0.004, 0.0)
    vbn = np.full_like(time, 0.82)
    write_columns(tmp_path / "references.dat", time, [vcm, vbcm, vbn])
    steps = overload.reference_steps(tmp_path, fclk, start)
    assert steps["vcm_step_mv"] == pytest.approx(21.0, abs=1e-6)
    assert steps["vbcm_step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert steps["vbn_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_references_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        overload.reference_steps(tmp_path, 640e3, 148)

# ------------------------------------------------------------------------------
# Whole tones runs, with the ideal ladder's waveform in place of ngspice
# ------------------------------------------------------------------------------


class OverloadRunner:
    """Writes the ideal ladder's answer to the tones deck's stimulus, with an added error."""

    def __init__(self, model, error=None, common_error=None):
        self.model, self.error, self.common_error = model, error, common_error
        self.deck = None

    def run(self, folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        self.deck = deck
        begin = float(re.search(r"^\.param overload_start = (\S+)u$", deck, re.M).group(1)) * 1e-6
        start = int(round(begin * FCLK))
        periods = int(round(run_stop(deck) * FCLK))
        ideal = self.model.run(overload.input_samples(FCLK, VDD, start, periods, TONES),
                               start=self.model.held_states(TONES, FCLK))

        time = np.linspace(0, periods / FCLK, periods * POINTS_PER_PERIOD + 1)
        index = np.clip(np.round((time + SAMPLE_LEAD) * FCLK - 0.5).astype(int), 0, periods - 1)
        differential = ideal[index]
        if self.error:
            differential = differential + self.error(time, (start + overload.OVERLOAD_PERIODS) / FCLK)
        vcm = np.full_like(time, VDD / 2)
        common = vcm + (self.common_error(time, (start + overload.OVERLOAD_PERIODS) / FCLK)
                        if self.common_error else 0.0)
        write_columns(folder / "tones.dat", time, [common + differential / 2, common - differential / 2, vcm])
        write_columns(folder / "references.dat", time, [vcm, np.full_like(time, 0.8), np.full_like(time, 0.82)])
        swing = VDD / 2 - 0.05
        inside = (time >= begin) & (time <= begin + overload.OVERLOAD_PERIODS / FCLK)
        side = np.where(inside, swing * np.sin(2 * np.pi * 20e3 * (time - begin)), 0.0)
        write_columns(folder / "input.dat", time, [VDD / 2 + side, VDD / 2 - side])
        return "Circuit: tones\nDone\n"


@pytest.fixture()
def tones_run(tmp_path, monkeypatch):
    """Runs the tones bench as the sign-off does at a corner, with the ideal ladder in place of ngspice."""
    header, netlist = corner_inputs(tmp_path, monkeypatch)
    model = running.ideal_ladder(netlist, FCLK)

    def run(error=None, common_error=None):
        runner = OverloadRunner(model, error, common_error)
        return running.run("tones", header, netlist, tmp_path, FCLK, runner, vdd=VDD), runner
    run.model = model
    return run


def test_clean_recovery_after_the_tones_window(tones_run):
    figures, runner = tones_run()
    # the overload starts as the 148-period tones window ends, and the run covers the recovery span
    assert ".param overload_start = 231.25u" in runner.deck
    assert run_stop(runner.deck) == pytest.approx((148 + 32 + 107 + 8) / FCLK)
    assert figures["overload_start_us"] == pytest.approx(231.25)
    for name, tone in (("gain_5k_db", 5e3), ("gain_20k_db", 20e3)):
        assert figures[name] == pytest.approx(tones_run.model.gain_db([tone], FCLK)[0], abs=1e-4)
    # the ideal ladder's ring-down after this overload, well inside the limit
    assert figures["recovery_periods"] == figures["recovery_ideal_periods"]
    assert 80 <= figures["recovery_periods"] <= 88
    assert figures["recovery_gain_delta_db"] < 1e-3
    assert figures["input_low_mv"] == pytest.approx(50.0, abs=0.5)


def test_slow_tail_after_the_overload_fails_the_row(tones_run):
    # 10 mV of differential tail decaying in 200 us from the overload's end
    def tail(time, end):
        return np.where(time >= end, 10e-3 * np.exp(-(time - end) / 200e-6), 0.0)
    figures, _ = tones_run(tail)
    assert figures["recovery_periods"] > RECOVERY_LIMIT


def test_ringing_in_the_gain_window_is_refused_and_the_tones_kept(tones_run, capsys):
    # 20 mV in the ladder's real mode at the gain window's start, against the 5 mV limit on the modes
    start = (148 + overload.periods() - overload.GAIN_SAMPLES) / FCLK

    def ringing(time, end):
        periods = np.round((time + SAMPLE_LEAD) * FCLK - 0.5) - start * FCLK
        return np.where(periods >= 0, 20e-3 * 0.8222 ** np.maximum(periods, 0), 0.0)
    figures, _ = tones_run(ringing)
    assert "natural modes" in capsys.readouterr().err
    assert "recovery_gain_delta_db" not in figures and "recovery_periods" not in figures
    assert "gain_20k_db" in figures


def test_common_mode_off_vcm_in_the_gain_window_is_refused(tones_run, capsys):
    # the output common mode 25 mV from vcm from the overload's end, against the 20 mV limit
    figures, _ = tones_run(common_error=lambda time, end: np.where(time >= end, 25e-3, 0.0))
    assert "output CM" in capsys.readouterr().err
    assert "recovery_gain_delta_db" not in figures
    assert "gain_20k_db" in figures


def check_tone_refused(tones_run, capsys, frequency, peak):
    """A tone of `peak` V at `frequency` from the overload's end, refused by the gain window's residual."""
    def tone(time, end):
        return np.where(time >= end, peak * np.sin(2 * np.pi * frequency * (time - end)), 0.0)
    figures, _ = tones_run(tone)
    assert "differential residual" in capsys.readouterr().err
    assert "recovery_gain_delta_db" not in figures


def test_fast_tone_outside_the_fit_in_the_gain_window_is_refused(tones_run, capsys):
    # 0.1 mV at 130 kHz leaves about 70 uV rms of residual, against 20 uV
    check_tone_refused(tones_run, capsys, 130e3, 1e-4)


# A listed miss (signoff/pending, overload_gain_window): over 32 samples the
# fit's DC and modes take up most of a slow tone that is not fitted.
@pytest.mark.xfail(strict=True, reason="listed miss: 1 mV at 7 kHz after the overload leaves 2.7 uV of "
                   "residual against 20 uV and moves the gain by 0.0195 dB")
def test_tone_outside_the_fit_in_the_gain_window_is_refused(tones_run, capsys):
    # 1 mV at 7 kHz, neither a fitted tone nor a mode of the ladder
    check_tone_refused(tones_run, capsys, 7e3, 1e-3)


def test_mismatch_sample_stops_before_the_overload(tones_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    figures, runner = tones_run()
    assert run_stop(runner.deck) == pytest.approx(52 / FCLK)
    assert set(figures) >= {"gain_20k_db"}
    assert "recovery_periods" not in figures


def test_corner_run_without_the_supply_fails(tmp_path, monkeypatch):
    header, netlist = corner_inputs(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="supply"):
        running.run("tones", header, netlist, tmp_path, FCLK, OverloadRunner(running.ideal_ladder(netlist, FCLK)))
