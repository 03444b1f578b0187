# ==============================================================================
# test_spectrum.py  sampling and tone fits against known signals
# ==============================================================================
import numpy as np
import pytest

from measure import spectrum as s

FCLK = 640e3
VDD = 3.3


def write_wave(path, function, periods, points_per_period=64, vcm=VDD / 2):
    time = np.linspace(0, periods / FCLK, periods * points_per_period + 1)
    outp, outn = function(time)
    reference = np.broadcast_to(vcm(time) if callable(vcm) else vcm, time.shape)
    with open(path, "w") as handle:
        for row in zip(time, outp, time, outn, time, reference):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def held(time, fn, edge=0.5):
    # each period holds the value of its own sampling instant, as a sampled output would
    period = 1 / FCLK
    index = np.round((time + s.SAMPLE_LEAD) / period - edge)
    return fn(index * period + edge * period - s.SAMPLE_LEAD)


def tones_wave(a5, a20, a40, cm=VDD / 2):
    def function(time):
        def differential(t):
            return (a5 * np.sin(2 * np.pi * 5e3 * t) + a20 * np.sin(2 * np.pi * 20e3 * t + 0.3)
                    + a40 * np.cos(2 * np.pi * 40e3 * t))
        d = held(time, differential)
        return cm + d / 2, cm - d / 2
    return function


def test_fit_reads_amplitudes_of_a_part_period():
    # 48 samples hold three eighths of a period of 5 kHz, and the fit still reads it
    instants = s.sample_times(FCLK, 8, 48)
    x = (0.7 * np.sin(2 * np.pi * 5e3 * instants) + 0.2 * np.cos(2 * np.pi * 20e3 * instants + 1.0)
         + 0.05 * np.sin(2 * np.pi * 40e3 * instants) + 0.3)
    result = s.fit(x, instants, [5e3, 20e3, 40e3])
    assert result.amplitudes[5e3] == pytest.approx(0.7, rel=1e-9)
    assert result.amplitudes[20e3] == pytest.approx(0.2, rel=1e-9)
    assert result.amplitudes[40e3] == pytest.approx(0.05, rel=1e-9)
    assert result.residual_v < 1e-12
    assert result.transient_v == 0.0


def test_fit_takes_out_natural_modes_with_shifted_poles():
    # modes of the ladder's poles, drawn 0.01% off, leave the tone to a part in 1e5
    poles = np.array([0.822, 0.894 + 0.153j, 0.894 - 0.153j])
    drawn = poles * 1.0001
    k = np.arange(64)
    instants = s.sample_times(FCLK, 8, 64)
    tone = 0.07 * np.sin(2 * np.pi * 20e3 * instants)
    modes = np.real(3e-3 * drawn[0] ** k + 4e-3 * np.exp(0.5j) * drawn[1] ** k)
    result = s.fit(tone + modes, instants, [20e3], poles)
    assert result.amplitudes[20e3] == pytest.approx(0.07, rel=1e-5)
    assert result.transient_v == pytest.approx(3e-3 + 4e-3 * np.cos(0.5), rel=1e-3)
    assert result.residual_v < 1e-6

    # without the modes the same window is far from the tone
    plain = s.fit(tone + modes, instants, [20e3])
    assert abs(plain.amplitudes[20e3] / 0.07 - 1) > 1e-3
    assert plain.residual_v > 100e-6


def test_fit_with_more_columns_than_samples_fails():
    instants = s.sample_times(FCLK, 0, 4)
    with pytest.raises(s.MeasureError, match="columns"):
        s.fit(np.zeros(4), instants, [5e3, 20e3])


def test_tones_bench_known_gains(tmp_path):
    # 0 dB, -3 dB and -18 dB for a 0.1 V input, in both orders of size
    write_wave(tmp_path / "tones.dat", tones_wave(0.1, 0.1 * 10 ** (-3 / 20), 0.1 * 10 ** (-18 / 20)), 220)
    figures = s.measure("tones", str(tmp_path), FCLK)
    assert figures["gain_5k_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gain_20k_db"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["atten_40k_db"] == pytest.approx(18.0, abs=1e-3)

    write_wave(tmp_path / "tones.dat", tones_wave(0.05, 0.2, 0.1), 220)
    figures = s.measure("tones", str(tmp_path), FCLK)
    assert figures["gain_5k_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["gain_20k_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["atten_40k_db"] == pytest.approx(0.0, abs=1e-3)


def test_factor_of_two_shows(tmp_path):
    write_wave(tmp_path / "tones.dat", tones_wave(0.2, 0.1, 0.1), 220)
    figures = s.measure("tones", str(tmp_path), FCLK)
    assert figures["gain_5k_db"] == pytest.approx(6.0206, abs=1e-3)


def test_hd3_of_a_known_distortion(tmp_path):
    def function(time):
        def differential(t):
            return 1.0 * np.sin(2 * np.pi * 10e3 * t) + 1e-3 * np.sin(2 * np.pi * 30e3 * t)
        d = held(time, differential)
        return VDD / 2 + d / 2, VDD / 2 - d / 2
    write_wave(tmp_path / "hd3.dat", function, 200)
    figures = s.measure("hd3", str(tmp_path), FCLK)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["hd3_fund_db"] == pytest.approx(0.0, abs=1e-3)


def test_sampling_edge_matters(tmp_path):
    # a signal held only through p1 reads differently at the rising edge, so a swapped edge shows
    def function(time):
        period = 1 / FCLK
        phase = (time % period) / period
        d = np.where((phase > 0.02) & (phase < 0.52), 0.3, -0.3)
        return VDD / 2 + d / 2, VDD / 2 - d / 2
    time = np.linspace(0, 200 / FCLK, 200 * 64 + 1)
    outp, outn = function(time)
    falling = s.sample(time, outp - outn, s.sample_times(FCLK, 10, 8, 0.5))
    rising = s.sample(time, outp - outn, s.sample_times(FCLK, 10, 8, 1.0))
    assert falling == pytest.approx(0.3)
    assert rising == pytest.approx(-0.3)


def test_unsettled_common_mode_fails(tmp_path):
    write_wave(tmp_path / "tones.dat", tones_wave(0.1, 0.1, 0.1, cm=VDD / 2 + 0.05), 220)
    with pytest.raises(s.MeasureError, match="not settled"):
        s.measure("tones", str(tmp_path), FCLK)


def test_drifting_common_mode_fails(tmp_path):
    def function(time):
        outp, outn = tones_wave(0.1, 0.1, 0.1)(time)
        return outp + 20 * time, outn + 20 * time
    write_wave(tmp_path / "tones.dat", function, 220)
    with pytest.raises(s.MeasureError, match="drift"):
        s.measure("tones", str(tmp_path), FCLK)


def test_missing_file_fails(tmp_path):
    with pytest.raises(s.MeasureError, match="missing"):
        s.measure("tones", str(tmp_path), FCLK)


@pytest.mark.parametrize("text, message", [
    ("0 1.6 0 1.6 0 1.65\n1e-6 abc 1e-6 1.7 1e-6 1.65\n", "garbled"),
    ("0 1.6 0 1.6\n1e-6 1.6 1e-6 1.6\n", "columns"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "tones.dat").write_text(text)
    with pytest.raises(s.MeasureError, match=message):
        s.measure("tones", str(tmp_path), FCLK)


def test_short_waveform_fails(tmp_path):
    write_wave(tmp_path / "tones.dat", tones_wave(0.1, 0.1, 0.1), 50)
    with pytest.raises(s.MeasureError, match="outside"):
        s.measure("tones", str(tmp_path), FCLK)


def test_command_without_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert s.main(["tones"]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "tones.dat", tones_wave(0.1, 0.07, 0.01), 220)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", "640000")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert s.main(["tones"]) == 0
    out = capsys.readouterr().out
    assert "gain_20k_db = -3.0980" in out
    assert "atten_40k_db = 20.0000" in out


def test_common_mode_judged_against_sampled_vcm(tmp_path):
    # 1.70 V at the output is settled when the filter's vcm sits there too
    write_wave(tmp_path / "tones.dat", tones_wave(0.1, 0.1, 0.1, cm=1.70), 220, vcm=1.70)
    assert s.measure("tones", str(tmp_path), FCLK)["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)

    write_wave(tmp_path / "tones.dat", tones_wave(0.1, 0.1, 0.1, cm=VDD / 2), 220, vcm=1.70)
    with pytest.raises(s.MeasureError, match="50.0 mV from vcm"):
        s.measure("tones", str(tmp_path), FCLK)


def decaying(tones, size, tau):
    def function(time):
        outp, outn = tones(time)
        tail = 0.5 * size * np.exp(-time / tau)
        return outp + tail, outn - tail
    return function


def test_differential_residual_fails_an_unsettled_window(tmp_path):
    # a 20 mV differential tail of 60 us time constant leaves about 80 uV rms
    write_wave(tmp_path / "tones.dat", decaying(tones_wave(0.1, 0.07, 0.01), 20e-3, 60e-6), 220)
    with pytest.raises(s.MeasureError, match="differential residual"):
        s.measure("tones", str(tmp_path), FCLK)

    # a tail of 1.5 us has gone before the window
    write_wave(tmp_path / "tones.dat", decaying(tones_wave(0.1, 0.07, 0.01), 20e-3, 1.5e-6), 220)
    figures = s.measure("tones", str(tmp_path), FCLK)
    assert figures["residual_uv"] < 1.0


def test_large_natural_modes_fail(tmp_path):
    # a mode of 10 mV at the window's start is too far from the running state
    pole = 0.9

    def function(time):
        outp, outn = tones_wave(0.1, 0.07, 0.01)(time)
        start = s.WINDOWS["tones"].settle_periods
        tail = 0.5 * held(time, lambda t: 10e-3 / pole ** start * pole ** np.round((t + s.SAMPLE_LEAD) * FCLK - 0.5))
        return outp + tail, outn - tail
    write_wave(tmp_path / "tones.dat", function, 220)
    with pytest.raises(s.MeasureError, match="natural modes"):
        s.measure("tones", str(tmp_path), FCLK, poles=[pole])


def test_residual_keeps_tones_and_low_harmonics():
    instants = s.sample_times(FCLK, 0, 64)
    clean = (np.sin(2 * np.pi * 10e3 * instants) + 1e-3 * np.sin(2 * np.pi * 30e3 * instants) + 0.2)
    assert s.fit(clean, instants, [10e3, 20e3, 30e3]).residual_v == pytest.approx(0.0, abs=1e-12)
    fifth = clean + 1e-3 * np.sin(2 * np.pi * 50e3 * instants)
    assert s.fit(fifth, instants, [10e3, 20e3, 30e3]).residual_v == pytest.approx(1e-3 / np.sqrt(2), rel=1e-9)


def hd3_wave(cm):
    def function(time):
        def differential(t):
            return 1.0 * np.sin(2 * np.pi * 10e3 * t) + 1e-3 * np.sin(2 * np.pi * 30e3 * t)
        d = held(time, differential)
        return cm + d / 2, cm - d / 2
    return function


def test_v2_failure_keeps_hd3(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "hd3.dat", hd3_wave(VDD / 2), 200)
    write_wave(tmp_path / "hd3_v2.dat", hd3_wave(VDD / 2 + 0.025), 200)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", "640000")
    assert s.main(["hd3"]) == 0
    captured = capsys.readouterr()
    assert "hd3_dbc = -60.0000" in captured.out
    assert "v2_measured = 0.0000" in captured.out
    assert "hd3_v2_dbc" not in captured.out
    assert "V2 not settled" in captured.err


def test_v2_measured_apart(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "hd3.dat", hd3_wave(VDD / 2), 200)
    write_wave(tmp_path / "hd3_v2.dat", hd3_wave(VDD / 2), 200)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", "640000")
    assert s.main(["hd3"]) == 0
    out = capsys.readouterr().out
    assert "hd3_v2_dbc = -60.0" in out
    assert "v2_measured = 1.0000" in out
