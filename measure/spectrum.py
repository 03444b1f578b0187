# ==============================================================================
# spectrum.py  ADC-instant samples and least-squares tone fits
# ==============================================================================
"""Post-processing of the filter benches.

The benches start from the filter's running state, so a window holds the
tones, their harmonics and what is left of the start: a sum of the ladder's
natural modes. `measure` samples the output once per clock period at the
ADC's sampling instant, fits DC, every tone (and, for a harmonic window,
every harmonic to the Nyquist frequency) and, where the bench names them,
the ladder's natural modes, and judges the settling from the common mode,
its drift, the peak of the fitted modes over the window and the fit's
residual. A window that fails any of these gives no figure.
`python3 -m measure.spectrum BENCH` does the same for a waveform already in
$SIGNOFF_DIR, without modes.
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
# The fit leaves under 1 uV rms in every tones window of the sign-off. A slow
# tail that is not one of the ladder's modes leaves its curvature here. Over
# the whole 5 kHz period, a 60 us tail or a ramp small enough to pass moves a
# gain by at most 0.005 dB.
RESIDUAL_LIMIT = 20e-6
TRANSIENT_LIMIT = 5e-3
# With every harmonic in the fit, what is left of a slow tail reaches HD3 at
# about a quarter of the residual, and the HD3 aim of -110 dBc is 3.16 uV.
HARMONIC_RESIDUAL_LIMIT = 2.5e-6


@dataclass(frozen=True)
class Window:
    settle_periods: int
    samples: int
    # (frequency in Hz, figure name, input peak amplitude differential in V,
    # sign +1 for a gain and -1 for an attenuation)
    tones: tuple
    harmonic_of: float = 0.0
    transient_limit: float = TRANSIENT_LIMIT
    residual_limit: float = RESIDUAL_LIMIT
    # figures that the window prints, every tone's if empty
    printed: tuple = ()

    @property
    def periods(self):
        return self.settle_periods + self.samples


TONES = ((5e3, "gain_5k_db", 0.1, 1), (20e3, "gain_20k_db", 0.1, 1), (40e3, "atten_40k_db", 0.1, -1))

# The output common mode of the running state settles in about 20 periods at
# ss_cold and ss_hot (1.4 mV off its end value after 12 periods, 0.2 mV after
# 24), so every window opens 20 periods after t = 0.
WINDOWS = {
    # one whole period of 5 kHz, in which a slow tail cannot pass for the tone
    "tones": Window(settle_periods=20, samples=128, tones=TONES),
    # two periods of 10 kHz, so that the modes stay apart from the harmonics
    "hd3": Window(settle_periods=20, samples=128, tones=((10e3, "hd3_fund_db", 1.0, 1),),
                  harmonic_of=10e3, residual_limit=HARMONIC_RESIDUAL_LIMIT),
    # one period of 20 kHz
    "agreement": Window(settle_periods=20, samples=32, tones=((20e3, "gain_20k_db", 0.1, 1),)),
}

# A mismatch sample is judged on the 20 kHz gain alone, which one period of
# 20 kHz resolves.
SAMPLE_WINDOWS = {
    "tones": Window(settle_periods=20, samples=32, tones=TONES, printed=("gain_20k_db",)),
}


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
# Least-squares fit
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Fit:
    amplitudes: dict
    transient_v: float
    residual_v: float


def mode_columns(count, poles):
    """Each natural mode over `count` periods; one pole of a conjugate pair stands for both.

    The transistors' poles lie a little off the ladder's, which a fit of the
    mode's drift (k p^k) would follow, but those columns lie so close to the
    second and third harmonics over one 10 kHz period that a microvolt of
    noise moved HD3 by 7 dB, so the small shift is left in the residual.
    """
    k = np.arange(count)
    columns = []
    for pole in poles:
        if pole.imag < -1e-12:
            continue
        power = pole ** k
        columns += [power.real] if abs(pole.imag) <= 1e-12 else [power.real, power.imag]
    return columns


def fit(samples, instants, frequencies, poles=(), nyquist=False):
    """Peak amplitude of each frequency, the peak of the fitted modes over the window and the residual, in V.

    nyquist: one more column that alternates from sample to sample, which
    holds whatever the samples carry at half the clock.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    columns = [np.ones(count)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * np.asarray(instants)
        columns += [np.cos(angle), np.sin(angle)]
    if nyquist:
        columns.append((-1.0) ** np.arange(count))
    tones = len(columns)
    columns += mode_columns(count, poles)
    if len(columns) >= count:
        raise MeasureError(f"{len(columns)} fit columns for {count} samples")
    matrix = np.array(columns).T
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise MeasureError("a fit column is zero")
    solution, *_ = np.linalg.lstsq(matrix / scale, samples, rcond=None)
    solution = solution / scale
    left = samples - matrix @ solution
    amplitudes = {frequency: float(np.hypot(solution[1 + 2 * n], solution[2 + 2 * n]))
                  for n, frequency in enumerate(frequencies)}

    # The sine half of a complex mode is zero at the first sample and a real
    # mode can cancel its cosine half there, so the whole window counts.
    modal = matrix[:, tones:] @ solution[tones:]
    transient = float(np.max(np.abs(modal))) if modal.size else 0.0
    return Fit(amplitudes, transient, float(np.sqrt(np.mean(left ** 2))))


def db(value):
    if value <= 0:
        raise MeasureError(f"level {value} has no dB value")
    return 20 * math.log10(value)


def fit_frequencies(window, fclk):
    """Frequencies of the fit, with every harmonic below half the clock, and whether half the clock is one."""
    frequencies = [frequency for frequency, *_ in window.tones]
    nyquist = False
    if window.harmonic_of:
        highest = 0.5 * fclk / window.harmonic_of
        last = math.ceil(highest - 1e-9) - 1
        frequencies += [k * window.harmonic_of for k in range(2, last + 1)]
        nyquist = abs(highest - round(highest)) < 1e-9
    return frequencies, nyquist


def tone_figures(result, window):
    figures = {}
    for frequency, name, amplitude, sign in window.tones:
        if not window.printed or name in window.printed:
            figures[name] = sign * db(result.amplitudes[frequency] / amplitude)
    if window.harmonic_of:
        fundamental = result.amplitudes[window.harmonic_of]
        third = result.amplitudes[3 * window.harmonic_of]
        figures["hd3_dbc"] = db(third / fundamental) if third > 0 else -300.0
    return figures


def settling(common_mode, vcm):
    """Worst CM error against the sampled vcm and CM drift across the window, in V."""
    error = float(np.max(np.abs(common_mode - vcm)))
    quarter = max(1, common_mode.size // 4)
    drift = float(abs(np.mean(common_mode[-quarter:]) - np.mean(common_mode[:quarter])))
    return error, drift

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


def measure(bench, folder, fclk, suffix="", edge=0.5, poles=(), window=None):
    """Figures of one window; the waveform holds outp, outn and the filter's vcm."""
    window = window or WINDOWS[bench]
    time, (positive, negative, reference) = read_wrdata(os.path.join(folder, f"{bench}{suffix}.dat"), 3)
    instants = sample_times(fclk, window.settle_periods, window.samples, edge)
    outp, outn = sample(time, positive, instants), sample(time, negative, instants)
    vcm = sample(time, reference, instants)
    error, drift = settling(0.5 * (outp + outn), vcm)
    if error > CM_LIMIT or drift > DRIFT_LIMIT:
        raise MeasureError(
            f"not settled: output CM {error * 1e3:.1f} mV from vcm (limit {CM_LIMIT * 1e3:.0f}), "
            f"drift {drift * 1e3:.2f} mV (limit {DRIFT_LIMIT * 1e3:.0f})")
    frequencies, nyquist = fit_frequencies(window, fclk)
    result = fit(outp - outn, instants, frequencies, poles, nyquist)
    if result.transient_v > window.transient_limit:
        raise MeasureError(f"not settled: natural modes {result.transient_v * 1e3:.2f} mV at their peak "
                           f"in the window (limit {window.transient_limit * 1e3:.0f})")
    if result.residual_v > window.residual_limit:
        raise MeasureError(f"not settled: differential residual {result.residual_v * 1e6:.2f} uV rms "
                           f"(limit {window.residual_limit * 1e6:.1f})")
    figures = tone_figures(result, window)
    figures["cm_error_mv"] = error * 1e3
    figures["cm_drift_mv"] = drift * 1e3
    figures["transient_mv"] = result.transient_v * 1e3
    figures["residual_uv"] = result.residual_v * 1e6
    return figures


def bench_figures(bench, folder, fclk, poles=(), window=None):
    """The figures of a bench's waveforms, V2's apart for hd3."""
    figures = measure(bench, folder, fclk, poles=poles, window=window)

    # V2 is held through p2, so it is taken before the rising edge. It is
    # measured apart, and its failure is reported without losing V3's figures.
    if bench == "hd3":
        try:
            second = measure(bench, folder, fclk, suffix="_v2", edge=1.0, poles=poles, window=window)
            figures["hd3_v2_dbc"] = second["hd3_dbc"]
            figures["v2_measured"] = 1
        except MeasureError as error:
            print(f"spectrum: V2 {error}", file=sys.stderr)
            figures["v2_measured"] = 0
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in WINDOWS:
        print(f"usage: python3 -m measure.spectrum {{{','.join(WINDOWS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = bench_figures(argv[0], folder, environment_float("SIGNOFF_FCLK"))
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
