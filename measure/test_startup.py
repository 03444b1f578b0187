# ==============================================================================
# test_startup.py  settling time against known waveforms
# ==============================================================================
import re

import numpy as np
import pytest

from measure import running, startup
from measure.spectrum import SAMPLE_LEAD, MeasureError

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
    fclk, vdd, idle = 640e3, 3.0, 48
    start, end = idle / fclk, (idle + startup.OVERLOAD_PERIODS) / fclk
    time = np.linspace(0, 130e-6, 13001)
    inside = (time >= start) & (time <= end)
    swing = np.where(inside, 1.45 * np.sin(2 * np.pi * 20e3 * (time - start)), 0.0)
    # the negative side dips to 40 mV, the positive side rises to 2.95 V
    write_columns(tmp_path / "input.dat", time, [1.5 + swing, 1.5 - swing - 0.01])
    figures = startup.input_swing(tmp_path, fclk, vdd, idle)
    assert figures["input_low_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["input_high_mv"] == pytest.approx(50.0, abs=0.5)


def test_reference_steps_take_the_largest_move_of_either_sign(tmp_path):
    fclk, idle = 640e3, 48
    time = np.linspace(0, 320e-6, 64001)
    start = idle / fclk
    vcm = 1.5 + np.where((time > start + 10e-6) & (time < start + 30e-6), 0.021, 0.0)
    vbcm = 0.8 - np.where(time > start + 40e-6, 0.004, 0.0)
    vbn = np.full_like(time, 0.82)
    write_columns(tmp_path / "references.dat", time, [vcm, vbcm, vbn])
    steps = startup.reference_steps(tmp_path, fclk, idle)
    assert steps["vcm_step_mv"] == pytest.approx(21.0, abs=1e-6)
    assert steps["vbcm_step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert steps["vbn_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_references_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        startup.reference_steps(tmp_path, 640e3, 48)

# ------------------------------------------------------------------------------
# Whole runs, with the ideal ladder's waveform in place of ngspice
# ------------------------------------------------------------------------------

FCLK = 640e3
# the row's limit: the ideal ladder's 91 periods from rail-to-rail states, and 16 more
RECOVERY_LIMIT = 107


class StartupRunner:
    """Writes the ideal ladder's answer to the deck's stimulus, with a start-up and an added error."""

    def __init__(self, model, settle_s, error=None):
        self.model, self.settle_s, self.error = model, settle_s, error
        self.decks = []

    def run(self, folder, deck):
        from measure.test_windows import run_stop
        folder.mkdir(parents=True, exist_ok=True)
        self.decks.append(deck)
        start = float(re.search(r"^\.param overload_start = (\S+)u$", deck, re.M).group(1)) * 1e-6
        idle = int(round(start * FCLK))
        periods = int(round(run_stop(deck) * FCLK))
        ideal = self.model.run(startup.overload_input(FCLK, VDD, idle, periods))

        time = np.linspace(0, periods / FCLK, periods * 16 + 1)
        index = np.clip(np.round((time + SAMPLE_LEAD) * FCLK - 0.5).astype(int), 0, periods - 1)
        differential = ideal[index]
        if self.error:
            differential = differential + self.error(time, (idle + startup.OVERLOAD_PERIODS) / FCLK)
        common = VDD / 2 + np.where(time < self.settle_s, 0.1, 0.0)
        write_columns(folder / "startup.dat", time,
                      [common + differential / 2, common - differential / 2, np.full_like(time, VDD / 2)])
        write_columns(folder / "references.dat", time,
                      [np.full_like(time, VDD / 2), np.full_like(time, 0.8), np.full_like(time, 0.82)])
        swing = VDD / 2 - 0.05
        inside = (time >= start) & (time <= start + startup.OVERLOAD_PERIODS / FCLK)
        side = np.where(inside, swing * np.sin(2 * np.pi * 20e3 * (time - start)), 0.0)
        write_columns(folder / "input.dat", time, [VDD / 2 + side, VDD / 2 - side])
        return "Circuit: startup\nDone\n"


@pytest.fixture()
def startup_run(tmp_path):
    from measure.test_response import cells_file
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = cells_file(tmp_path)
    model = running.ideal_ladder(netlist, FCLK)

    def run(settle_s, error=None):
        runner = StartupRunner(model, settle_s, error)
        return startup.run(header, netlist, tmp_path / "startup", FCLK, VDD, runner), runner
    return run


def test_clean_start_and_recovery(startup_run):
    figures, runner = startup_run(40e-6)
    assert len(runner.decks) == 1
    assert figures["settle_us"] == pytest.approx(40.0, abs=1.6)
    assert figures["overload_start_us"] == pytest.approx(75.0)
    # the ideal ladder's ring-down after this overload, well inside the limit
    assert figures["recovery_periods"] == figures["recovery_ideal_periods"]
    assert 80 <= figures["recovery_periods"] <= 88
    assert figures["gain_20k_delta_db"] < 1e-3
    assert figures["input_low_mv"] == pytest.approx(50.0, abs=0.5)


def test_start_up_at_150_us_is_read(startup_run):
    figures, runner = startup_run(150e-6)
    assert len(runner.decks) == 2
    assert ".param overload_start = 75u" in runner.decks[0]
    assert ".param overload_start = 225u" in runner.decks[1]
    assert figures["settle_us"] == pytest.approx(150.0, abs=1.6)
    assert figures["recovery_periods"] < RECOVERY_LIMIT


def test_start_up_past_the_longer_idle_fails(startup_run):
    with pytest.raises(MeasureError, match="not settled before the overload"):
        startup_run(300e-6)


def test_slow_tail_after_the_overload_fails_the_row(startup_run):
    # 10 mV of differential tail decaying in 200 us from the overload's end
    def tail(time, end):
        return np.where(time >= end, 10e-3 * np.exp(-(time - end) / 200e-6), 0.0)
    figures, _ = startup_run(40e-6, tail)
    assert figures["recovery_periods"] > RECOVERY_LIMIT


def test_recovery_time_counts_the_last_excursion():
    error = np.zeros(40)
    error[:5] = 0.5
    error[12] = -2e-3
    assert startup.recovery_time(error, 1e-3, 30) == 13
    assert startup.recovery_time(np.zeros(40), 1e-3, 30) == 0
    assert startup.recovery_time(np.full(40, 2e-3), 1e-3, 30) == 31



def test_ringing_in_the_gain_window_is_refused(startup_run):
    # 20 mV in the ladder's real mode at the gain window's start, against the 5 mV limit on the modes
    idle = startup.IDLE_PERIODS[0]
    start = (startup.run_periods(idle) - startup.GAIN_SAMPLES) / FCLK

    def ringing(time, end):
        periods = np.round((time + SAMPLE_LEAD) * FCLK - 0.5) - start * FCLK
        return np.where(periods >= 0, 20e-3 * 0.8222 ** np.maximum(periods, 0), 0.0)
    with pytest.raises(MeasureError, match="natural modes"):
        startup_run(40e-6, ringing)
