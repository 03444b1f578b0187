# ==============================================================================
# test_response.py  many-tone gains against known signals
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import response, running
from measure import spectrum as s

ROOT = Path(__file__).resolve().parents[1]
FCLK = 640e3
VCM = 1.65
CELLS = ("bias", "clkgen", "tgate", "ota_fc", "ota_ab", "cmfb_sc")


def held(time, function):
    # each period holds the value of its own falling-edge sampling instant
    period = 1 / FCLK
    index = np.round((time + s.SAMPLE_LEAD) / period - 0.5)
    return function(index * period + 0.5 * period - s.SAMPLE_LEAD)


def write_wave(path, gains_db, periods=160, common_mode=VCM, tail=None, points_per_period=32):
    time = np.linspace(0, periods / FCLK, periods * points_per_period + 1)

    def tones(t):
        total = np.zeros_like(t)
        for k, (frequency, gain) in enumerate(zip(response.frequencies(FCLK), gains_db)):
            total += response.AMPLITUDE * 10 ** (gain / 20) * np.sin(2 * np.pi * frequency * t + 0.4 * k)
        return total if tail is None else total + tail(t)

    differential = held(time, tones)
    columns = (time, common_mode + differential / 2, time, common_mode - differential / 2,
               time, np.full_like(time, VCM))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def gains(folder):
    points, _ = response.measure(folder, FCLK)
    return np.array([gain for _, gain in points])

# ------------------------------------------------------------------------------
# Known gains
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_gains_in_both_orders(tmp_path, order):
    known = np.linspace(0.5, -52.0, len(response.BINS))[::order]
    write_wave(tmp_path / "response.dat", known)
    assert gains(tmp_path) == pytest.approx(known, abs=1e-3)


def test_factor_of_two_shows(tmp_path):
    known = np.zeros(len(response.BINS))
    known[3] = 20 * np.log10(2)
    write_wave(tmp_path / "response.dat", known)
    measured = gains(tmp_path)
    assert measured[3] == pytest.approx(6.0206, abs=1e-3)
    assert np.delete(measured, 3) == pytest.approx(0.0, abs=1e-3)


def test_frequencies_and_names():
    names = [name for _, name, *_ in response.window(FCLK).tones]
    assert response.frequencies(FCLK) == pytest.approx([5e3 * index for index in response.BINS])
    assert names[0] == "gain_5k_db" and names[-1] == "gain_160k_db"
    assert response.window(FCLK).settle_periods == s.WINDOWS["tones"].settle_periods

# ------------------------------------------------------------------------------
# Failing windows and inputs
# ------------------------------------------------------------------------------


def test_short_waveform_fails(tmp_path):
    write_wave(tmp_path / "response.dat", np.zeros(len(response.BINS)), periods=140)
    with pytest.raises(s.MeasureError, match="outside the waveform"):
        response.measure(tmp_path, FCLK)


def test_common_mode_off_vcm_fails(tmp_path):
    write_wave(tmp_path / "response.dat", np.zeros(len(response.BINS)), common_mode=VCM + 0.03)
    with pytest.raises(s.MeasureError, match="not settled"):
        response.measure(tmp_path, FCLK)


def test_differential_tail_fails(tmp_path):
    # a 20 mV tail of 60 us time constant is neither a tone nor a mode of the fit
    write_wave(tmp_path / "response.dat", np.zeros(len(response.BINS)),
               tail=lambda t: 20e-3 * np.exp(-t / 60e-6))
    with pytest.raises(s.MeasureError, match="differential residual"):
        response.measure(tmp_path, FCLK)


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("1.0 2.0 three\n", "garbled"),
    ("0 1.6 0 1.6\n1e-6 1.6 1e-6 1.6\n", "columns"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, content, message):
    if content is not None:
        (tmp_path / "response.dat").write_text(content)
    with pytest.raises(s.MeasureError, match=message):
        response.measure(tmp_path, FCLK)

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def cells_file(folder):
    parts = [(ROOT / "circuits" / f"{cell}.spice").read_text() for cell in ("integ3", *CELLS)]
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


class ScriptedRunner:
    """Writes a known waveform in place of ngspice and keeps the deck."""

    def __init__(self, known, tail=None, log="Circuit: response\nDone\n"):
        self.known, self.tail, self.log = known, tail, log
        self.deck = None

    def run(self, folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        self.deck = deck
        write_wave(folder / "response.dat", self.known, tail=self.tail)
        return self.log


def environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells_file(folder)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))


def deck(folder):
    path = folder / "response.sp"
    path.write_text("morel_ladder response\n.include benches/stimulus.spice\n.end\n")
    return path


def test_command_prints_gains_and_writes_csv(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    known = np.linspace(0.5, -52.0, len(response.BINS))
    fake = ScriptedRunner(known)
    monkeypatch.setattr(response, "Runner", lambda workers: fake)
    assert response.main(["--deck", str(deck(tmp_path))]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_5k_db"]) == pytest.approx(known[0], abs=1e-3)
    assert float(printed["gain_160k_db"]) == pytest.approx(known[-1], abs=1e-3)
    assert {"cm_error_mv", "transient_mv", "residual_uv"} <= printed.keys()

    text = (tmp_path / "response.csv").read_text()
    assert text.startswith("frequency_hz,gain_db\n")
    rows = np.loadtxt(tmp_path / "response.csv", delimiter=",", skiprows=1)
    assert rows[:, 0] == pytest.approx(response.frequencies(FCLK))
    assert rows[:, 1] == pytest.approx(known, abs=1e-3)

    # the deck starts from the ladder's steady state of all 13 tones
    lines = fake.deck.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert sum(line.startswith(".ic v(") for line in lines) == 3
    assert f".include {ROOT / 'benches/stimulus.spice'}" in lines


def test_command_fits_the_ladder_modes(tmp_path, monkeypatch):
    # 3 mV in the ladder's real mode at the window's start leaves over 200 uV
    # rms without the modes in the fit
    environment(monkeypatch, tmp_path)
    poles = running.ideal_ladder(cells_file(tmp_path), FCLK).poles()
    pole = max(p.real for p in poles if abs(p.imag) < 1e-12)

    def tail(t):
        period = np.round(t * FCLK - 0.5 + s.SAMPLE_LEAD * FCLK) - response.SETTLE_PERIODS
        return 3e-3 * pole ** period

    known = np.zeros(len(response.BINS))
    points, checks = response.run(deck(tmp_path), tmp_path / "header.spice", cells_file(tmp_path),
                                  tmp_path, FCLK, ScriptedRunner(known, tail))
    assert [gain for _, gain in points] == pytest.approx(known, abs=1e-3)
    assert checks["transient_mv"] == pytest.approx(3.0, rel=1e-3)

    with pytest.raises(s.MeasureError, match="differential residual"):
        response.measure(tmp_path / "response", FCLK)


def test_dropped_state_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    fake = ScriptedRunner(np.zeros(len(response.BINS)), log="Warning : IC on non-existent node - xdut.v1p\n")
    monkeypatch.setattr(response, "Runner", lambda workers: fake)
    assert response.main(["--deck", str(deck(tmp_path))]) == 1
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "response.csv").exists()


def test_command_without_environment_or_deck_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    assert response.main(["--deck", str(tmp_path / "none.sp")]) == 1
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert response.main(["--deck", str(deck(tmp_path))]) == 1
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "response.csv").exists()
    assert response.main([]) == 2
