# ==============================================================================
# response.py  gains of the many-tone response run
# ==============================================================================
"""`python3 -m measure.response --deck PATH` runs the response deck that
benches/variants.py writes, from the filter's running state as measure.running
does for the tones bench, prints gain_<k>k_db for each tone and writes
response.csv (frequency_hz, gain_db) into $SIGNOFF_DIR. It exits non-zero,
printing no figure and writing no file, when the run fails, the waveform is
missing or garbled or the window has not settled.
"""

import sys
from pathlib import Path

from measure import running, spectrum
from measure.loops import ROOT, Runner, SimulationError, environment_path
from measure.spectrum import MeasureError
from model.circuit import ModelError

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

# 5 to 160 kHz at 640 kHz, coherent in 128 samples
BINS = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 24, 32)
SAMPLES = 128
SETTLE_PERIODS = spectrum.WINDOWS["tones"].settle_periods
AMPLITUDE = 0.01


def figure_name(frequency):
    return f"gain_{frequency / 1e3:g}k_db"


def frequencies(fclk):
    return [index * fclk / SAMPLES for index in BINS]


def window(fclk):
    tones = tuple((frequency, figure_name(frequency), AMPLITUDE, 1) for frequency in frequencies(fclk))
    return spectrum.Window(settle_periods=SETTLE_PERIODS, samples=SAMPLES, tones=tones)

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def measure(folder, fclk, poles=()):
    """Frequency and gain of every tone from response.dat, and the settling figures."""
    tones = window(fclk)
    figures = spectrum.measure("response", str(folder), fclk, poles=poles, window=tones)
    points = [(frequency, figures.pop(name)) for frequency, name, *_ in tones.tones]
    return points, figures


def write_csv(path, points):
    lines = ["frequency_hz,gain_db"] + [f"{frequency:.0f},{gain:.4f}" for frequency, gain in points]
    Path(path).write_text("\n".join(lines) + "\n")

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


def run(deck, header, netlist, folder, fclk, runner=None):
    """Run the deck from the steady state of its tones in the ideal ladder and measure it."""
    model = running.ideal_ladder(netlist, fclk)
    states = model.held_states([(frequency, AMPLITUDE) for frequency in frequencies(fclk)], fclk)
    text = running.deck_text(Path(deck), header, netlist, running.state_lines(states))
    log = (runner or Runner(workers=1)).run(folder / "response", text)
    running.check_log(log, "response")
    return measure(folder / "response", fclk, model.poles())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "--deck":
        print("usage: python3 -m measure.response --deck PATH", file=sys.stderr)
        return 2
    try:
        header, netlist = environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST")
        folder = environment_path("SIGNOFF_DIR")
        fclk = spectrum.environment_float("SIGNOFF_FCLK")
        points, checks = run(ROOT / argv[1], header, netlist, folder, fclk)
        write_csv(folder / "response.csv", points)
    except (MeasureError, SimulationError, ModelError, OSError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    for frequency, gain in points:
        print(f"{figure_name(frequency)} = {gain:.4f}")
    spectrum.print_figures(checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
