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


# ------------------------------------------------------------------------------
# Whole runs, with a synthetic start-up in place of ngspice
# ------------------------------------------------------------------------------

FCLK = 640e3


class StartupRunner:
    """Writes a start-up that settles at `settle_s` in place of ngspice, as long as the deck runs."""

    def __init__(self, settle_s):
        self.settle_s = settle_s
        self.decks = []

    def run(self, folder, deck):
        from measure.test_windows import run_stop
        folder.mkdir(parents=True, exist_ok=True)
        self.decks.append(deck)
        periods = int(round(run_stop(deck) * FCLK))
        time = np.linspace(0, periods / FCLK, periods * 16 + 1)
        common = VDD / 2 + np.where(time < self.settle_s, 0.1, 0.0)
        differential = np.where(time < self.settle_s, 0.05, 0.0)
        columns = [common + differential / 2, common - differential / 2, np.full_like(time, VDD / 2)]
        np.savetxt(folder / "startup.dat",
                   np.column_stack([x for column in columns for x in (time, column)]), fmt="%.12e")
        return "Circuit: startup\nDone\n"


@pytest.fixture()
def startup_run(tmp_path):
    from measure.test_response import cells_file
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = cells_file(tmp_path)

    def run(settle_s):
        runner = StartupRunner(settle_s)
        return startup.run(header, netlist, tmp_path / "startup", FCLK, VDD, runner), runner
    return run


def test_clean_start_runs_once_to_61_us(startup_run):
    figures, runner = startup_run(40e-6)
    assert len(runner.decks) == 1
    assert "tran 10n 60.9375u 0 20n uic" in runner.decks[0]
    assert figures["settle_us"] == pytest.approx(40.0, abs=1.6)
    assert figures["run_us"] == pytest.approx(60.9375)


def test_start_up_too_late_for_eight_samples_runs_again(startup_run):
    figures, runner = startup_run(57e-6)
    assert len(runner.decks) == 2
    assert figures["settle_us"] == pytest.approx(57.0, abs=1.6)


def test_start_up_at_150_us_is_read(startup_run):
    figures, runner = startup_run(150e-6)
    assert len(runner.decks) == 2
    assert "tran 10n 225u 0 20n uic" in runner.decks[1]
    assert figures["settle_us"] == pytest.approx(150.0, abs=1.6)


def test_start_up_past_the_longer_run_fails(startup_run):
    with pytest.raises(MeasureError, match="not settled by the end of the run"):
        startup_run(300e-6)
