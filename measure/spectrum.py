# ==============================================================================
# spectrum.py  ADC-instant samples and coherent single-bin DFTs
# ==============================================================================
"""Post-processing of the filter benches.

`python3 -m measure.spectrum BENCH` reads the output waveform that the deck
wrote into $SIGNOFF_DIR, takes one sample per clock period at the ADC's
sampling instant, checks that the filter had settled, and prints figures as
`name = number`. It exits non-zero, printing no figure, when an input is
missing or garbled or the filter has not settled. The output common mode is
judged against the filter's own vcm, sampled at the same instants, and the
differential output must hold nothing but its tones (and, for hd3, their
low harmonics) before a window counts.
"""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Bench windows
# ------------------------------------------------------------------------------

# the ADC samples just before the falling clock edge, which p1 follows
SAMPLE_LEAD = 5e-9
CM_LIMIT = 20e-3
DRIFT_LIMIT = 1e-3
RESIDUAL_LIMIT = 200e-6


@dataclass(frozen=True)
class Window:
    settle_periods: int
    samples: int
    # bin: (figure name, input peak amplitude differential, V), sign +1 gain, -1 attenuation
    tones: tuple
    harmonic_of: int = 0


WINDOWS = {
    # 5, 20 and 40 kHz at 640 kHz and 128 samples are bins 1, 4 and 8
    "tones": Window(settle_periods=77, samples=128, tones=(
        (1, "gain_5k_db", 0.1, 1), (4, "gain_20k_db", 0.1, 1), (8, "atten_40k_db", 0.1, -1))),
    # 10 kHz at 64 samples is bin 1, its third harmonic bin 3
    "hd3": Window(settle_periods=128, samples=64, tones=((1, "hd3_fund_db", 1.0, 1),),
                  harmonic_of=1),
    # tones from the end of a 100 us overload, window 96 periods later
    "overload": Window(settle_periods=64 + 96, samples=128, tones=(
        (1, "gain_5k_db", 0.1, 1), (4, "gain_20k_db", 0.1, 1), (8, "atten_40k_db", 0.1, -1))),
}

# harmonics that the residual check keeps with each fundamental
KEPT_HARMONICS = (2, 3)


class MeasureError(Exception):
    pass

# ------------------------------------------------------------------------------
# Waveforms and samples
# ------------------------------------------------------------------------------


def read_wrdata(path, columns):
    """Time and `columns` vectors from an ngspice wrdata file (pairs of columns)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"garbled waveform {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"waveform {path} has shape {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform {path} holds a non-finite value")
    time = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(time, data[:, 2 * k]):
            raise MeasureError(f"waveform {path} has unequal time columns")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform {path} has time running backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def sample_times(fclk, first_period, count, edge=0.5):
    """Instants SAMPLE_LEAD before each clock edge: falling (0.5, end of p1) or rising (1.0, end of p2)."""
    period = 1.0 / fclk
    return (first_period + np.arange(count)) * period + edge * period - SAMPLE_LEAD


def sample(time, values, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(
            f"samples from {instants[0] * 1e6:.3f} to {instants[-1] * 1e6:.3f} us lie outside "
            f"the waveform ({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")
    return np.interp(instants, time, values)

# ------------------------------------------------------------------------------
# DFT
# ------------------------------------------------------------------------------


def dft_bin(samples, index):
    """Peak amplitude and phase of bin `index` over a coherent window."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if not 0 < index < count / 2:
        raise MeasureError(f"bin {index} outside 1..{count // 2 - 1}")
    n = np.arange(count)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * index * n / count))


def db(value):
    if value <= 0:
        raise MeasureError(f"level {value} has no dB value")
    return 20 * math.log10(value)


def tone_figures(samples, window):
    figures = {}
    for index, name, amplitude, sign in window.tones:
        gain = db(abs(dft_bin(samples, index)) / amplitude)
        figures[name] = sign * gain
    if window.harmonic_of:
        fundamental = abs(dft_bin(samples, window.harmonic_of))
        third = abs(dft_bin(samples, 3 * window.harmonic_of))
        figures["hd3_dbc"] = db(third / fundamental) if third > 0 else -300.0
    return figures


def settling(common_mode, vcm):
    """Worst CM error against the sampled vcm and CM drift across the window, in V."""
    error = float(np.max(np.abs(common_mode - vcm)))
    quarter = max(1, common_mode.size // 4)
    drift = float(abs(np.mean(common_mode[-quarter:]) - np.mean(common_mode[:quarter])))
    return error, drift


def kept_bins(window):
    bins = {index for index, *_ in window.tones}
    if window.harmonic_of:
        bins |= {k * window.harmonic_of for k in KEPT_HARMONICS}
    return sorted(bins)


def residual(samples, bins):
    """RMS of what is left after the mean and the given coherent bins, in V.

    A filter still settling leaves a decaying term that spreads over every bin,
    so it shows here while a settled one leaves only its small distortion.
    """
    samples = np.asarray(samples, dtype=float)
    n = np.arange(samples.size)
    fit = np.full(samples.size, np.mean(samples))
    for index in bins:
        value = dft_bin(samples, index)
        fit += abs(value) * np.cos(2 * np.pi * index * n / samples.size + np.angle(value))
    return float(np.sqrt(np.mean((samples - fit) ** 2)))

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def environment_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError as error:
        raise MeasureError(f"{name} = {value!r} is not a number") from error


def measure(bench, folder, fclk, suffix="", edge=0.5):
    """Figures of one window; the waveform holds outp, outn and the filter's vcm."""
    window = WINDOWS[bench]
    time, (positive, negative, reference) = read_wrdata(os.path.join(folder, f"{bench}{suffix}.dat"), 3)
    instants = sample_times(fclk, window.settle_periods, window.samples, edge)
    outp, outn = sample(time, positive, instants), sample(time, negative, instants)
    vcm = sample(time, reference, instants)
    error, drift = settling(0.5 * (outp + outn), vcm)
    if error > CM_LIMIT or drift > DRIFT_LIMIT:
        raise MeasureError(
            f"not settled: output CM {error * 1e3:.1f} mV from vcm (limit {CM_LIMIT * 1e3:.0f}), "
            f"drift {drift * 1e3:.2f} mV (limit {DRIFT_LIMIT * 1e3:.0f})")
    left = residual(outp - outn, kept_bins(window))
    if left > RESIDUAL_LIMIT:
        raise MeasureError(f"not settled: differential residual {left * 1e6:.1f} uV rms "
                           f"(limit {RESIDUAL_LIMIT * 1e6:.0f})")
    figures = tone_figures(outp - outn, window)
    figures["cm_error_mv"] = error * 1e3
    figures["residual_uv"] = left * 1e6
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in WINDOWS:
        print(f"usage: python3 -m measure.spectrum {{{','.join(WINDOWS)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fclk = environment_float("SIGNOFF_FCLK")
        figures = measure(bench, folder, fclk)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    # V2 is held through p2, so it is taken before the rising edge. It is
    # measured apart, and its failure is reported without losing V3's figures.
    if bench == "hd3":
        try:
            second = measure(bench, folder, fclk, suffix="_v2", edge=1.0)
            figures["hd3_v2_dbc"] = second["hd3_dbc"]
            figures["v2_measured"] = 1
        except MeasureError as error:
            print(f"spectrum: V2 {error}", file=sys.stderr)
            figures["v2_measured"] = 0
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
