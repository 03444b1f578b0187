# ==============================================================================
# startup.py  settling after power-up, then recovery from an overload
# ==============================================================================
"""`python3 -m measure.startup` runs benches/startup.sp through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST. From the ADC samples before the overload it prints
settle_us, the first instant from which every later sample has its common
mode within 20 mV of vdd/2 and its differential within 10 mV of zero. From
the window after the overload it prints the 20 kHz gain against that of the
ladder of the netlist's capacitors with ideal OTAs, and it prints how far the
input swung and how far vcm, vbcm and vbn moved at the sampling instants from
the overload's start to the window's end. It exits non-zero, printing no
figure, when the run, the netlist or a window fails.
"""

import sys

import numpy as np

from measure import running, spectrum
from measure.loops import ROOT, Runner, SimulationError
from measure.spectrum import MeasureError, environment_float, read_wrdata, sample, sample_times
from model.circuit import ModelError

DECK = ROOT / "benches" / "startup.sp"

CM_LIMIT = 20e-3
DM_LIMIT = 10e-3
SETTLED_SAMPLES = 8

# periods at 640 kHz: idle to 75 us, one 20 kHz cycle to 125 us, the window
# 32 periods after it. The ladder still rings there with about 0.1 V in its
# natural modes, which is its linear answer to the overload and which the fit
# takes out, so the recovery is judged by the gain and the fit's residual.
OVERLOAD_START = 48
OVERLOAD_END = 80
RECOVERY = spectrum.Window(settle_periods=OVERLOAD_END + 32, samples=32,
                           tones=((20e3, "gain_20k_db", 0.1, 1),), transient_limit=0.5)
# the references before the overload, against which their steps count
BEFORE = 8


def settle_time(instants, outp, outn, vdd):
    good = (np.abs(0.5 * (outp + outn) - vdd / 2) <= CM_LIMIT) & (np.abs(outp - outn) <= DM_LIMIT)
    if not good[-1]:
        raise MeasureError("not settled before the overload")
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > good.size - SETTLED_SAMPLES:
        raise MeasureError(f"settled for fewer than {SETTLED_SAMPLES} samples before the overload")
    return float(instants[first])


def startup_figures(folder, fclk, vdd):
    time, (positive, negative, _) = read_wrdata(folder / "startup.dat", 3)
    instants = sample_times(fclk, 0, OVERLOAD_START)
    outp, outn = sample(time, positive, instants), sample(time, negative, instants)
    return {"settle_us": settle_time(instants, outp, outn, vdd) * 1e6}


def reference_steps(folder, fclk):
    """Largest move of vcm, vbcm and vbn from their mean before the overload, in mV."""
    time, references = read_wrdata(folder / "references.dat", 3)
    before = sample_times(fclk, OVERLOAD_START - BEFORE, BEFORE)
    during = sample_times(fclk, OVERLOAD_START, RECOVERY.settle_periods + RECOVERY.samples - OVERLOAD_START)
    figures = {}
    for name, values in zip(("vcm", "vbcm", "vbn"), references):
        rest = np.mean(sample(time, values, before))
        figures[f"{name}_step_mv"] = 1e3 * float(np.max(np.abs(sample(time, values, during) - rest)))
    return figures


def input_swing(folder, fclk, vdd):
    """Lowest and highest input of either side during the overload, from the rails, in mV."""
    time, (positive, negative) = read_wrdata(folder / "input.dat", 2)
    inside = (time >= OVERLOAD_START / fclk) & (time <= OVERLOAD_END / fclk)
    if not np.any(inside):
        raise MeasureError("the input holds no point of the overload")
    sides = np.concatenate([positive[inside], negative[inside]])
    return {"input_low_mv": 1e3 * float(np.min(sides)), "input_high_mv": 1e3 * float(vdd - np.max(sides))}


def recovery_figures(folder, fclk, model):
    measured = spectrum.measure("startup", str(folder), fclk, poles=model.poles(), window=RECOVERY)
    ideal = float(model.gain_db([20e3], fclk)[0])
    return {"gain_20k_db": measured["gain_20k_db"], "gain_20k_ideal_db": ideal,
            "gain_20k_delta_db": abs(measured["gain_20k_db"] - ideal),
            "recovery_transient_mv": measured["transient_mv"],
            "recovery_residual_uv": measured["residual_uv"]}


def main():
    try:
        header, netlist, folder, fclk = running.environment()
        folder = folder / "startup"
        vdd = environment_float("SIGNOFF_VDD")
        model = running.ideal_ladder(netlist, fclk)
        text = Runner(workers=1).run(folder, running.deck_text(DECK, header, netlist))
        running.check_log(text, "startup")
        figures = startup_figures(folder, fclk, vdd)
        figures.update(recovery_figures(folder, fclk, model))
        figures.update(input_swing(folder, fclk, vdd))
        figures.update(reference_steps(folder, fclk))
    except (MeasureError, SimulationError, ModelError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    spectrum.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
