# ==============================================================================
# test_windows.py  bench windows against errors they must refuse
# ==============================================================================
import numpy as np
import pytest

from measure import overload, running
from measure import spectrum as s
from measure.test_response import cells_file
from measure.test_spectrum import held

FCLK = 640e3
VCM = 1.65
VDD = 2 * VCM
POINTS_PER_PERIOD = 16

# ------------------------------------------------------------------------------
# Waveforms written in place of ngspice
# ------------------------------------------------------------------------------


def write_wave(path, differential, periods, edge=0.5):
    time = np.linspace(0, periods / FCLK, periods * POINTS_PER_PERIOD + 1)
    value = held(time, differential, edge)
    columns = (time, VCM + value / 2, time, VCM - value / 2, time, np.full_like(time, VCM))
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_stop(deck):
    """Stop time of the bench transient in a deck, in s."""
    match = running.TRAN_LINE.search(deck)
    assert match, "no bench transient in the deck"
    text = match.group(2)
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


class WaveRunner:
    """Writes the waveform of `differential` in place of ngspice, as long as the deck runs."""

    def __init__(self, bench, differential):
        self.bench, self.differential = bench, differential
        self.deck = None

    def run(self, folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        self.deck = deck
        periods = int(round(run_stop(deck) * FCLK))
        write_wave(folder / f"{self.bench}.dat", self.differential, periods)
        if self.bench == "hd3":
            write_wave(folder / "hd3_v2.dat", self.differential, periods, edge=1.0)
        return f"Circuit: {self.bench}\nDone\n"


def corner_inputs(tmp_path, monkeypatch):
    """Header and cells file of a run at a corner, outside any mismatch sample."""
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return header, cells_file(tmp_path)


@pytest.fixture()
def bench(tmp_path, monkeypatch):
    """Runs a whole-filter bench as the sign-off does, with a waveform in place of ngspice."""
    header, netlist = corner_inputs(tmp_path, monkeypatch)

    def run(name, differential):
        runner = WaveRunner(name, differential)
        figures = running.run(name, header, netlist, tmp_path, FCLK, runner, vdd=VDD)
        return figures, runner.deck
    run.ladder = running.ideal_ladder(netlist, FCLK)
    return run


def steady(model, tones):
    """The ideal ladder's output at the ADC instants in the steady state of sum a sin(2 pi f t)."""
    gains = {frequency: model.response([frequency], FCLK)[0] for frequency, _ in tones}

    def output(t):
        return sum(peak * np.imag(gains[frequency] * np.exp(2j * np.pi * frequency * t))
                   for frequency, peak in tones)
    return output


def modes(model, size, shape):
    """A natural mode from the window's first sample: `shape` of the powers of its pole."""
    start = s.WINDOWS["tones"].settle_periods
    poles = model.poles()

    def output(t):
        k = np.round(t * FCLK - 0.5 + s.SAMPLE_LEAD * FCLK) - start
        return size * shape(poles, k)
    return output


def summed(*parts):
    return lambda t: sum(part(t) for part in parts)


TONE_INPUTS = running.BENCHES["tones"].tones
FIGURES = ("gain_5k_db", "gain_20k_db", "atten_40k_db")

# ------------------------------------------------------------------------------
# Tones window: slow tails are refused or leave the gains alone
# ------------------------------------------------------------------------------

TAILS = {
    # 7 mV of differential ramp every 75 us
    "ramp": lambda t: 7e-3 * t / 75e-6,
    # 20 mV decaying in 60 us from t = 0
    "tail": lambda t: 20e-3 * np.exp(-t / 60e-6),
}


@pytest.mark.parametrize("case", TAILS)
def test_tones_window_refuses_or_ignores_a_slow_tail(bench, case):
    clean, _ = bench("tones", steady(bench.ladder, TONE_INPUTS))
    try:
        figures, _ = bench("tones", summed(steady(bench.ladder, TONE_INPUTS), TAILS[case]))
    except s.MeasureError as error:
        assert "not settled" in str(error)
        return
    for name in FIGURES:
        assert figures[name] == pytest.approx(clean[name], abs=0.01)


def test_tones_window_refuses_both_tails(bench):
    # over a whole 5 kHz period neither tail passes for the tone or a mode
    for case in TAILS:
        with pytest.raises(s.MeasureError, match="not settled"):
            bench("tones", summed(steady(bench.ladder, TONE_INPUTS), TAILS[case]))


def test_tones_window_reads_the_ladder(bench):
    figures, deck = bench("tones", steady(bench.ladder, TONE_INPUTS))
    ideal = bench.ladder.gain_db([5e3, 20e3, 40e3], FCLK)
    assert figures["gain_5k_db"] == pytest.approx(ideal[0], abs=1e-4)
    assert figures["gain_20k_db"] == pytest.approx(ideal[1], abs=1e-4)
    assert figures["atten_40k_db"] == pytest.approx(-ideal[2], abs=1e-4)
    # the overload and the recovery from it follow the window
    assert run_stop(deck) == pytest.approx((s.WINDOWS["tones"].periods + overload.periods()) / FCLK)


@pytest.mark.parametrize("case", TAILS)
def test_sample_window_refuses_or_ignores_a_slow_tail(bench, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    clean, deck = bench("tones", steady(bench.ladder, TONE_INPUTS))
    assert set(clean) & set(FIGURES) == {"gain_20k_db"}
    assert run_stop(deck) == pytest.approx(s.SAMPLE_WINDOWS["tones"].periods / FCLK)
    try:
        figures, _ = bench("tones", summed(steady(bench.ladder, TONE_INPUTS), TAILS[case]))
    except s.MeasureError as error:
        assert "not settled" in str(error)
        return
    assert figures["gain_20k_db"] == pytest.approx(clean["gain_20k_db"], abs=0.01)


def test_corner_runs_the_whole_window(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    figures, deck = bench("tones", steady(bench.ladder, TONE_INPUTS))
    assert set(FIGURES) <= set(figures)
    # the overload and the recovery from it follow the window
    assert run_stop(deck) == pytest.approx((s.WINDOWS["tones"].periods + overload.periods()) / FCLK)

# ------------------------------------------------------------------------------
# What is left of the start: the whole window counts
# ------------------------------------------------------------------------------


def complex_pole(poles):
    return next(p for p in poles if p.imag > 1e-12)


def real_pole(poles):
    return next(p.real for p in poles if abs(p.imag) <= 1e-12)


def sine_half(poles, k):
    return np.imag(complex_pole(poles) ** k)


def cancelling(poles, k):
    return real_pole(poles) ** k - np.real(complex_pole(poles) ** k)


def test_sine_half_of_the_complex_mode_is_seen(bench):
    # zero at the first sample, 14 mV at its peak
    shape = modes(bench.ladder, 30e-3, sine_half)
    k = np.arange(s.WINDOWS["tones"].samples)
    assert np.max(np.abs(30e-3 * sine_half(bench.ladder.poles(), k))) == pytest.approx(14e-3, abs=0.5e-3)
    with pytest.raises(s.MeasureError, match=r"natural modes 1[34]\.\d\d mV at their peak"):
        bench("tones", summed(steady(bench.ladder, TONE_INPUTS), shape))


def test_modes_that_cancel_at_the_first_sample_are_seen(bench):
    shape = modes(bench.ladder, 30e-3, cancelling)
    assert cancelling(bench.ladder.poles(), 0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(s.MeasureError, match="natural modes"):
        bench("tones", summed(steady(bench.ladder, TONE_INPUTS), shape))


def test_small_modes_pass_and_read_their_peak(bench):
    shape = modes(bench.ladder, 1e-3, cancelling)
    k = np.arange(s.WINDOWS["tones"].samples)
    peak = np.max(np.abs(1e-3 * cancelling(bench.ladder.poles(), k)))
    figures, _ = bench("tones", summed(steady(bench.ladder, TONE_INPUTS), shape))
    assert figures["transient_mv"] == pytest.approx(peak * 1e3, rel=1e-3)

# ------------------------------------------------------------------------------
# HD3 window: every harmonic in the fit, tails refused
# ------------------------------------------------------------------------------


def distorted(model, levels, phase=0.0):
    """The ladder's 10 kHz output with harmonics at `levels` (harmonic: dBc)."""
    fundamental = model.response([10e3], FCLK)[0]
    size, angle = abs(fundamental), np.angle(fundamental)

    def output(t):
        total = size * np.sin(2 * np.pi * 10e3 * t + angle)
        for harmonic, level in levels.items():
            total += size * 10 ** (level / 20) * np.sin(harmonic * (2 * np.pi * 10e3 * t + angle) + phase * harmonic)
        return total
    return output


@pytest.mark.parametrize("other", [4, 5])
def test_hd3_beside_hd4_or_hd5_at_eight_phases(bench, other):
    for phase in np.arange(8) * np.pi / 4:
        figures, _ = bench("hd3", distorted(bench.ladder, {3: -100, other: -110}, phase))
        assert figures["hd3_dbc"] == pytest.approx(-100, abs=0.5)
        assert figures["hd3_v2_dbc"] == pytest.approx(-100, abs=0.5)


def test_hd3_of_a_large_distortion_is_read(bench):
    figures, _ = bench("hd3", distorted(bench.ladder, {3: -70, 5: -88}, 0.3))
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.5)
    assert figures["v2_measured"] == 1


def test_hd3_beside_a_slow_tail_is_refused_or_read(bench):
    start = s.WINDOWS["hd3"].settle_periods / FCLK

    def tail(t):
        return 1e-4 * np.exp(-(t - start) / 60e-6)
    try:
        figures, _ = bench("hd3", summed(distorted(bench.ladder, {3: -110}, 0.3), tail))
    except s.MeasureError as error:
        assert "differential residual" in str(error)
        return
    assert figures["hd3_dbc"] == pytest.approx(-110, abs=1.0)


def test_hd3_factor_of_two_shows(bench):
    figures, _ = bench("hd3", distorted(bench.ladder, {3: -100 + 20 * np.log10(2)}))
    assert figures["hd3_dbc"] == pytest.approx(-93.98, abs=0.05)
