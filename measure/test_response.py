# ==============================================================================
# test_response.py  many-tone gains against known samples
# ==============================================================================
import numpy as np
import pytest

from measure import response
from measure import spectrum as s

FCLK = 640e3
VCM = 1.65


def write_wave(path, gains_db, periods=220, points_per_period=32):
    time = np.linspace(0, periods / FCLK, periods * points_per_period + 1)

    # each period holds the value of its own falling-edge sampling instant
    period = 1 / FCLK
    held = (np.round((time + s.SAMPLE_LEAD) / period - 0.5) + 0.5) * period - s.SAMPLE_LEAD
    differential = np.zeros_like(time)
    for k, (index, gain) in enumerate(zip(response.BINS, gains_db)):
        frequency = index * FCLK / response.SAMPLES
        amplitude = response.AMPLITUDE * 10 ** (gain / 20)
        differential += amplitude * np.sin(2 * np.pi * frequency * held + 0.4 * k)

    columns = (time, VCM + differential / 2, time, VCM - differential / 2, time, np.full_like(time, VCM))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_gains_and_csv(tmp_path, monkeypatch, capsys):
    gains = np.linspace(0.5, -52.0, len(response.BINS))
    write_wave(tmp_path / "response.dat", gains)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))
    assert response.main() == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_5k_db"]) == pytest.approx(gains[0], abs=1e-3)
    assert float(printed["gain_160k_db"]) == pytest.approx(gains[-1], abs=1e-3)

    rows = np.loadtxt(tmp_path / "response.csv", delimiter=",", skiprows=1)
    assert (tmp_path / "response.csv").read_text().startswith("frequency_hz,gain_db\n")
    assert rows[:, 0] == pytest.approx([5e3 * index for index in response.BINS])
    assert rows[:, 1] == pytest.approx(gains, abs=1e-3)


def test_short_waveform_fails(tmp_path):
    write_wave(tmp_path / "response.dat", np.zeros(len(response.BINS)), periods=150)
    with pytest.raises(s.MeasureError, match="outside the waveform"):
        response.measure(str(tmp_path), FCLK)


@pytest.mark.parametrize("content", [None, "1.0 2.0 three\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, capsys, content):
    if content is not None:
        (tmp_path / "response.dat").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))
    assert response.main() == 1
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "response.csv").exists()
