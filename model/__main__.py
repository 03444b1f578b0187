# ==============================================================================
# __main__.py  model bench: block runs, errors and noise
# ==============================================================================
"""`python3 -m model` simulates the OTAs and a MIM unit at the corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, reads the capacitors from the netlist,
and prints the model's gains, HD3 and in-band noise with their attribution.
It writes noise.csv into $SIGNOFF_DIR and exits non-zero, printing no figure,
when a block run or a reading fails.
"""

import csv
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import ladder
from model.blocks import run_blocks
from model.circuit import PHASES, ModelError
from model.netlist import read_ladder
from measure.loops import environment_path
from measure.spectrum import MeasureError, environment_float

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

TONES_HZ = {"gain_5k_db": 5e3, "gain_20k_db": 20e3, "atten_40k_db": 40e3}
HD3_TONE_HZ = 10e3
HD3_PEAK_V = 1.0
HD3_SETTLE_PERIODS = 256
HD3_WINDOW = 64
BAND_HZ = (1.0, 20e3)
# a half period less the non-overlap gap and the edges, 770 ns at 640 kHz
DEAD_TIME_S = 11.25e-9


@dataclass
class Result:
    figures: dict
    frequencies: np.ndarray
    densities: dict


def settling_time(fclk):
    return 0.5 / fclk - DEAD_TIME_S


def scaled(integrator, factor):
    """The integrator with every MIM capacitance at the corner's density.

    The summing-node parasitics are wiring and junctions, and stay as drawn.
    """
    branches = tuple(replace(branch, farad=factor * branch.farad) for branch in integrator.branches)
    return replace(integrator, ci=factor * integrator.ci, branches=branches)


def build(blocks, integrators, fclk):
    time_s = settling_time(fclk)
    otas = {}
    for integrator in integrators:
        figures = blocks.otas[integrator.name]
        settling = ladder.Settling(dict(figures.crossover_hz), 1e6 * figures.slew_v_us, time_s)
        otas[integrator.name] = ladder.Ota(figures.error1, figures.error3, settling)
    return ladder.Ladder(integrators, otas)


def evaluate(header, netlist, folder, fclk, temp_c):
    """Every figure of the model at one corner and temperature."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    # the netlist is read first, so that a garbled one costs no simulation
    drawn = read_ladder(netlist, CIRCUITS, 1.0)
    blocks = run_blocks(header, netlist, folder, fclk)
    integrators = [scaled(integrator, blocks.mim_scale) for integrator in drawn]
    model = build(blocks, integrators, fclk)

    figures = {}
    gains = model.gain_db(list(TONES_HZ.values()), fclk)
    for name, gain in zip(TONES_HZ, gains):
        figures[name] = float(gain)
    figures["hd3_dbc"], _ = ladder.coherent_tone(model, fclk, HD3_TONE_HZ, HD3_PEAK_V,
                                                 HD3_SETTLE_PERIODS, HD3_WINDOW)
    for integrator in integrators:
        short = integrator.name.replace("integ", "int")
        figures[f"hd3_{short}_dbc"], _ = ladder.coherent_tone(
            model, fclk, HD3_TONE_HZ, HD3_PEAK_V, HD3_SETTLE_PERIODS, HD3_WINDOW, nonlinear=[integrator.name])

    noise = {integrator.name: ladder.OtaNoise(blocks.otas[integrator.name].white_v2hz,
                                              blocks.otas[integrator.name].flicker_v2)
             for integrator in integrators}
    frequencies, densities = ladder.noise_terms(model, fclk, temp_c, noise, *BAND_HZ)
    total, parts = ladder.noise_rms(frequencies, densities)
    figures["noise_uvrms"] = 1e6 * total
    for kind in ("ktc", "ota_white", "ota_flicker"):
        figures[f"noise_{kind}_uvrms"] = 1e6 * math.sqrt(sum(
            value ** 2 for name, value in parts.items() if name.startswith(kind + "_")))
    for integrator in integrators:
        short = integrator.name.replace("integ", "int")
        figures[f"noise_{short}_uvrms"] = 1e6 * math.sqrt(sum(
            value ** 2 for name, value in parts.items() if name.endswith("_" + integrator.name)))

    for integrator in integrators:
        short = integrator.name.replace("integ", "int")
        ota = blocks.otas[integrator.name]
        figures[f"ota_{short}_gain_db"] = ota.gain_db
        figures[f"ota_{short}_slew_v_us"] = ota.slew_v_us
        for phase in PHASES:
            figures[f"fc_{short}_{phase}_mhz"] = ota.crossover_hz[phase] / 1e6
        figures[f"ota_{short}_white_nv_rthz"] = 1e9 * math.sqrt(ota.white_v2hz)
        figures[f"ci_{short}_pf"] = 1e12 * integrator.ci
    figures["mim_scale_pct"] = 100 * blocks.mim_scale
    return Result(figures, frequencies, densities)


def write_noise(path, result):
    names = sorted(result.densities)
    total = sum(result.densities[name] for name in names)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "total_v_rthz", *(f"{name}_v_rthz" for name in names)])
        for k, frequency in enumerate(result.frequencies):
            writer.writerow([f"{frequency:.6g}", f"{math.sqrt(total[k]):.6e}",
                             *(f"{math.sqrt(result.densities[name][k]):.6e}" for name in names)])


def main():
    try:
        header, netlist = environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST")
        folder = environment_path("SIGNOFF_DIR")
        fclk, temp_c = environment_float("SIGNOFF_FCLK"), environment_float("SIGNOFF_TEMP")
        result = evaluate(header, netlist, folder, fclk, temp_c)
        for name, value in result.figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
        write_noise(folder / "noise.csv", result)
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
