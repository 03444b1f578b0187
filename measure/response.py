# ==============================================================================
# response.py  gains of the many-tone response run
# ==============================================================================
"""`python3 -m measure.response` reads response.dat in $SIGNOFF_DIR, samples
it at the ADC instants as measure.spectrum does, prints gain_<k>k_db for each
tone and writes response.csv (frequency_hz, gain_db) into the same folder.
It exits non-zero, printing no figure and writing no file, when the waveform
is missing or garbled or the filter has not settled.
"""

import os
import sys

from measure import spectrum
from measure.spectrum import MeasureError

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

# 5 to 160 kHz at 640 kHz and 128 samples, with the tones bench's settling
BINS = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 24, 32)
SAMPLES = 128
SETTLE_PERIODS = spectrum.WINDOWS["tones"].settle_periods
AMPLITUDE = 0.01


def figure_name(frequency):
    return f"gain_{frequency / 1e3:g}k_db"


def window(fclk):
    tones = tuple((index, figure_name(index * fclk / SAMPLES), AMPLITUDE, 1) for index in BINS)
    return spectrum.Window(settle_periods=SETTLE_PERIODS, samples=SAMPLES, tones=tones)

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def measure(folder, fclk):
    """Frequency and gain of every tone, and the settling figures."""
    tones = window(fclk)
    path = os.path.join(folder, "response.dat")
    time, (positive, negative, reference) = spectrum.read_wrdata(path, 3)
    instants = spectrum.sample_times(fclk, tones.settle_periods, tones.samples)
    outp, outn = spectrum.sample(time, positive, instants), spectrum.sample(time, negative, instants)
    vcm = spectrum.sample(time, reference, instants)

    error, drift = spectrum.settling(0.5 * (outp + outn), vcm)
    if error > spectrum.CM_LIMIT or drift > spectrum.DRIFT_LIMIT:
        raise MeasureError(
            f"not settled: output CM {error * 1e3:.1f} mV from vcm (limit {spectrum.CM_LIMIT * 1e3:.0f}), "
            f"drift {drift * 1e3:.2f} mV (limit {spectrum.DRIFT_LIMIT * 1e3:.0f})")
    left = spectrum.residual(outp - outn, spectrum.kept_bins(tones))
    if left > spectrum.RESIDUAL_LIMIT:
        raise MeasureError(f"not settled: differential residual {left * 1e6:.1f} uV rms "
                           f"(limit {spectrum.RESIDUAL_LIMIT * 1e6:.0f})")

    figures = spectrum.tone_figures(outp - outn, tones)
    points = [(index * fclk / SAMPLES, figures[name]) for index, name, *_ in tones.tones]
    return points, {"cm_error_mv": error * 1e3, "residual_uv": left * 1e6}


def write_csv(path, points):
    lines = ["frequency_hz,gain_db"] + [f"{frequency:.0f},{gain:.4f}" for frequency, gain in points]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        fclk = spectrum.environment_float("SIGNOFF_FCLK")
        points, checks = measure(folder, fclk)
        write_csv(os.path.join(folder, "response.csv"), points)
    except (MeasureError, OSError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    for frequency, gain in points:
        print(f"{figure_name(frequency)} = {gain:.4f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
