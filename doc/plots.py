# ==============================================================================
# plots.py  datasheet plots from the recorded runs
# ==============================================================================
"""Datasheet plots from the runs' own outputs, each input optional.

    python3 doc/plots.py OUTPUT_DIR [--response CSV] [--hd3 DAT] [--startup DAT] [--noise CSV]
    python3 doc/plots.py --cut {response,hd3,startup} SOURCE DEST --run "RUN"

The second form copies a run's output into doc/data, keeping only the rows
that the plot samples, under a header line that names the run.
"""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "design")]

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter

from coefficients import FCLK, capacitor_arrays, design_ladder, realized_ladder
from measure import spectrum
from measure.spectrum import MeasureError

SIZE_IN = (6.4, 4.0)
DPI = 100

# frequency, gain in dB
SPECIFICATION = ((5e3, 0.0), (20e3, -3.0), (40e3, -17.0))
# one period of 10 kHz, whose harmonics fall on bins and need no taper
HD3_PLOT_SAMPLES = 64


class InputError(Exception):
    pass

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def read_table(path, required):
    """Columns of a CSV file with a header row, lines starting with # skipped."""
    if not os.path.isfile(path):
        raise InputError(f"missing input {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise InputError(f"{path} holds fewer than two rows")
    names = [name.strip() for name in lines[0].split(",")]
    absent = [name for name in required if name not in names]
    if absent:
        raise InputError(f"{path} has no column {', '.join(absent)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}, row {number}: not a number in {line!r}") from None
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}, row {number}: expected {len(names)} finite values in {line!r}")
        rows.append(values)
    data = np.array(rows)
    if np.any(np.diff(data[:, names.index("frequency_hz")]) <= 0):
        raise InputError(f"{path}: frequency_hz does not rise")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_outputs(path):
    """Time, outp and outn from a wrdata file that starts with outp and outn."""
    if not os.path.isfile(path):
        raise InputError(f"missing input {path}")
    with open(path) as handle:
        first = next((line for line in handle if line.strip() and not line.startswith("#")), "")
    pairs = len(first.split()) // 2
    if pairs < 2:
        raise InputError(f"{path} is not a wrdata file of outp and outn")
    time, signals = spectrum.read_wrdata(path, pairs)
    return time, signals[0], signals[1]


def adc_instants(time):
    """Every ADC instant within the waveform."""
    instants = spectrum.sample_times(FCLK, 0, int(time[-1] * FCLK) + 1)
    return instants[(instants >= time[0]) & (instants <= time[-1])]


def hd3_instants(time):
    """The last period of 10 kHz in ADC instants within the waveform.

    This is the second half of the bench's own two-period window for a run of
    the present deck, and the window of doc/data/hd3_tt.dat, cut from an
    earlier deck that started from a supply ramp and was sampled from period 128.
    """
    samples = HD3_PLOT_SAMPLES
    instants = adc_instants(time)
    if instants.size < samples:
        raise InputError(f"the waveform holds {instants.size} ADC instants, fewer than {samples}")
    return instants[-samples:]


def hd3_samples(path):
    """Differential output at the hd3 window's ADC instants."""
    time, outp, outn = read_outputs(path)
    instants = hd3_instants(time)
    return spectrum.sample(time, outp, instants) - spectrum.sample(time, outn, instants)

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------


def kilohertz(axes):
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value / 1e3:g}"))
    axes.set_xlabel("Frequency (kHz)")


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=DPI)
    plt.close(figure)


def plot_response(table, folder):
    ideal = realized_ladder(capacitor_arrays(design_ladder()[0]))
    frequency = np.logspace(3, math.log10(FCLK / 2), 400)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.semilogx(frequency, ideal.gain_db(frequency), color="0.4", label="ideal sampled-data ladder")
    axes.semilogx(table["frequency_hz"], table["gain_db"], "o", color="tab:blue", label="transistors")
    frequencies, gains = zip(*SPECIFICATION)
    axes.plot(frequencies, gains, "D", markerfacecolor="none", markeredgecolor="tab:red",
              markersize=9, label="specification")
    axes.set_xlim(1e3, FCLK / 2)
    axes.set_xticks([1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3])
    kilohertz(axes)
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    save(figure, folder, "response.png")


def plot_hd3(samples, folder):
    # the window holds one period of the fundamental, which is bin 1, so it needs no taper
    bins = np.arange(1, samples.size // 2)
    levels = np.abs(np.fft.rfft(samples))[bins]
    dbc = np.array([spectrum.db(level / levels[0]) for level in levels])
    frequency = bins * FCLK / samples.size
    floor = 10 * math.floor(dbc.min() / 10) - 10

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.vlines(frequency, floor, dbc, color="tab:blue")
    axes.plot(frequency, dbc, "o", color="tab:blue", markersize=4)
    axes.annotate(f"3rd harmonic, {dbc[2]:.1f} dBc", (frequency[2], dbc[2]),
                  xytext=(12, 6), textcoords="offset points")
    axes.set_xlim(0, FCLK / 2)
    axes.set_ylim(floor, 10)
    kilohertz(axes)
    axes.set_ylabel("Level (dBc)")
    axes.grid(True, alpha=0.3)
    save(figure, folder, "hd3_spectrum.png")


def plot_startup(time, outp, outn, folder):
    instants = adc_instants(time)
    positive, negative = spectrum.sample(time, outp, instants), spectrum.sample(time, outn, instants)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    upper.plot(instants * 1e6, (positive - negative) * 1e3, color="tab:blue")
    upper.set_ylabel("Differential (mV)")
    lower.plot(instants * 1e6, 0.5 * (positive + negative), color="tab:green")
    lower.set_ylabel("Common mode (V)")
    lower.set_xlabel("Time (us)")
    lower.set_xlim(0, instants[-1] * 1e6)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, folder, "startup.png")


def plot_noise(table, folder):
    frequency = table["frequency_hz"]
    if frequency[0] <= 0:
        raise InputError("noise frequencies must be positive for a log axis")
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for name, values in table.items():
        if name not in ("frequency_hz", "total_v_rthz"):
            axes.loglog(frequency, values * 1e9, linewidth=1, label=name.removesuffix("_v_rthz"))
    axes.loglog(frequency, table["total_v_rthz"] * 1e9, color="black", linewidth=2, label="total")
    axes.set_xlim(frequency[0], frequency[-1])
    kilohertz(axes)
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(FuncFormatter(
        lambda value, _: f"{value:g}" if f"{value:.0e}"[0] in "25" else ""))
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, folder, "noise.png")


def make_plots(folder, response=None, hd3=None, startup=None, noise=None):
    """Read every named input, then write its plot, so that a bad input writes nothing."""
    inputs = {}
    if response:
        inputs["response"] = read_table(response, ("frequency_hz", "gain_db"))
    if hd3:
        inputs["hd3"] = hd3_samples(hd3)
    if startup:
        inputs["startup"] = read_outputs(startup)
    if noise:
        inputs["noise"] = read_table(noise, ("frequency_hz", "total_v_rthz"))
    if not inputs:
        raise InputError("no input named")
    if not os.path.isdir(folder):
        raise InputError(f"missing output folder {folder}")

    if "response" in inputs:
        plot_response(inputs["response"], folder)
    if "hd3" in inputs:
        plot_hd3(inputs["hd3"], folder)
    if "startup" in inputs:
        plot_startup(*inputs["startup"], folder)
    if "noise" in inputs:
        plot_noise(inputs["noise"], folder)

# ------------------------------------------------------------------------------
# Cut copies for doc/data
# ------------------------------------------------------------------------------


def kept_rows(time, instants):
    """Rows on both sides of every instant, which is all that interpolation reads."""
    after = np.searchsorted(time, instants, side="right")
    rows = np.unique(np.concatenate([after - 1, after]))
    return rows[(rows >= 0) & (rows < time.size)]


def cut(kind, source, destination, run):
    header = f"# {os.path.basename(source)} of {run}, cut by doc/plots.py --cut {kind}"
    if kind == "response":
        read_table(source, ("frequency_hz", "gain_db"))
        with open(source) as handle:
            body = [line for line in handle if line.strip()]
        text = header + "\n" + "".join(body)
    else:
        time, outp, outn = read_outputs(source)
        instants = hd3_instants(time) if kind == "hd3" else adc_instants(time)
        with open(source) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
        if len(lines) != time.size:
            raise InputError(f"{source}: {len(lines)} lines against {time.size} rows")
        # the text of the kept rows is copied, so that the values stay exact
        rows = [" ".join(lines[row][:4]) for row in kept_rows(time, instants)]
        text = "\n".join([header + ", outp and outn on both sides of each ADC instant", *rows]) + "\n"
    with open(destination, "w") as handle:
        handle.write(text)

    # the copy must plot exactly as its source
    if kind != "response":
        copy = read_outputs(destination)
        for whole, part in zip((outp, outn), copy[1:]):
            if not np.array_equal(spectrum.sample(time, whole, instants),
                                  spectrum.sample(copy[0], part, instants)):
                raise InputError(f"{destination} samples differently from {source}")

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the recorded runs.")
    parser.add_argument("output", nargs="?", help="folder for the PNG files")
    parser.add_argument("--response", help="response.csv of a response run")
    parser.add_argument("--hd3", help="hd3.dat of an hd3 run")
    parser.add_argument("--startup", help="startup.dat of a startup run")
    parser.add_argument("--noise", help="noise CSV of the model")
    parser.add_argument("--cut", nargs=3, metavar=("KIND", "SOURCE", "DEST"))
    parser.add_argument("--run", help="the run that made SOURCE, for the header line")
    args = parser.parse_args(argv)

    try:
        if args.cut:
            kind, source, destination = args.cut
            if kind not in ("response", "hd3", "startup") or not args.run or args.output:
                parser.error("--cut takes response, hd3 or startup, a source, a destination and --run")
            cut(kind, source, destination, args.run)
        else:
            if not args.output:
                parser.error("the output folder is missing")
            make_plots(args.output, args.response, args.hd3, args.startup, args.noise)
    except (InputError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
