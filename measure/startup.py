# ==============================================================================
# startup.py  settling after power-up, then recovery from an overload
# ==============================================================================
"""`python3 -m measure.startup` runs benches/startup.sp through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST. From the ADC samples before the overload it prints
settle_us, the first instant from which every later sample has its common
mode within 20 mV of vdd/2 and its differential within 10 mV of zero. A
filter that has not settled by the overload is run again with a longer idle,
so that any settling up to the specification's 200 us is read.

After the overload it prints recovery_periods, the clock periods from the
overload's end until the differential output stays within 1 mV of the ideal
ladder's steady response to the tone that follows, and the 20 kHz gain of
the run's last 32 periods against that of the ideal ladder. It also prints
the ideal ladder's own recovery from the same stimulus, how far the input
swung, and how far vcm, vbcm and vbn moved at the sampling instants from the
overload's start to the run's end. It exits non-zero, printing no figure,
when the run, the netlist or a window fails.
"""

import re
import sys

import numpy as np

from measure import running, spectrum
from measure.loops import ROOT, Runner, SimulationError
from measure.spectrum import MeasureError, environment_float, read_wrdata, sample, sample_times
from model.circuit import ModelError

DECK = ROOT / "benches" / "startup.sp"

# ------------------------------------------------------------------------------
# Schedule, in clock periods at 640 kHz
# ------------------------------------------------------------------------------

CM_LIMIT = 20e-3
DM_LIMIT = 10e-3
SETTLED_SAMPLES = 8

# Idle to 75 us, 1.6 times the slowest start-up, and only when the filter has
# not settled by then, to 225 us, past the specification's 200 us.
IDLE_PERIODS = (48, 144)
# one 20 kHz cycle
OVERLOAD_PERIODS = 32
# The ideal ladder rings down from rail-to-rail states at 3.6 V in 91 periods,
# and the row allows 16 more, so the run covers that and a hold beyond it.
RECOVERY_SPAN = 107
HOLD_PERIODS = 8
RECOVERY_BAND = 1e-3
# the 20 kHz tone after the overload: frequency in Hz, differential peak in V
TONE = (20e3, 0.1)
GAIN_SAMPLES = 32
# the references before the overload, against which their steps count
BEFORE = 8

OVERLOAD_LINE = re.compile(r"^\.param overload_start *= *\S+$", re.MULTILINE)


class NotSettled(MeasureError):
    pass


def run_periods(idle):
    return idle + OVERLOAD_PERIODS + RECOVERY_SPAN + HOLD_PERIODS


def deck_for(idle, header, netlist, fclk):
    """The startup deck with the overload after `idle` periods and the run as long as it needs."""
    text = running.deck_text(DECK, header, netlist)
    text, count = OVERLOAD_LINE.subn(f".param overload_start = {idle / fclk * 1e6:.6g}u", text)
    if count != 1:
        raise MeasureError(f"the startup deck holds {count} overload_start lines, expected 1")
    return running.with_stop(text, run_periods(idle) / fclk)

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------


def settle_time(instants, outp, outn, vdd):
    good = (np.abs(0.5 * (outp + outn) - vdd / 2) <= CM_LIMIT) & (np.abs(outp - outn) <= DM_LIMIT)
    if not good[-1]:
        raise NotSettled("not settled before the overload")
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > good.size - SETTLED_SAMPLES:
        raise NotSettled(f"settled for fewer than {SETTLED_SAMPLES} samples before the overload")
    return float(instants[first])


def startup_figures(folder, fclk, vdd, idle):
    time, (positive, negative, _) = read_wrdata(folder / "startup.dat", 3)
    instants = sample_times(fclk, 0, idle)
    outp, outn = sample(time, positive, instants), sample(time, negative, instants)
    return {"settle_us": settle_time(instants, outp, outn, vdd) * 1e6}

# ------------------------------------------------------------------------------
# Overload and recovery
# ------------------------------------------------------------------------------


def overload_input(fclk, vdd, idle, periods):
    """Differential input at the end of p1 and p2 of each period, as the deck applies it."""
    period = 1.0 / fclk
    start, end = idle * period, (idle + OVERLOAD_PERIODS) * period
    swing = vdd / 2 - 50e-3
    ends = np.column_stack([(np.arange(periods) + 0.5) * period, (np.arange(periods) + 1.0) * period])
    frequency, peak = TONE
    overload = np.where((ends > start) & (ends <= end), 2 * swing * np.sin(2 * np.pi * frequency * (ends - start)), 0.0)
    tone = np.where(ends > end, peak * np.sin(2 * np.pi * frequency * (ends - end)), 0.0)
    return overload + tone


def steady_tone(model, fclk, instants, end):
    """The ideal ladder's steady output at the ADC instants for the tone that starts at `end`."""
    frequency, peak = TONE
    gain = model.response([frequency], fclk)[0]
    ends_of_p1 = instants + spectrum.SAMPLE_LEAD
    return peak * np.imag(gain * np.exp(2j * np.pi * frequency * (ends_of_p1 - end)))


def recovery_time(error, band=RECOVERY_BAND, span=RECOVERY_SPAN):
    """Periods until `error` stays within `band`; past `span`, one more than the span."""
    outside = np.flatnonzero(np.abs(error) > band)
    periods = 0 if outside.size == 0 else int(outside[-1]) + 1
    return min(periods, span + 1)


def recovery_figures(folder, fclk, vdd, model, idle):
    end_period = idle + OVERLOAD_PERIODS
    periods = run_periods(idle)
    end = end_period / fclk
    time, (positive, negative, _) = read_wrdata(folder / "startup.dat", 3)
    instants = sample_times(fclk, end_period, periods - end_period)
    differential = sample(time, positive, instants) - sample(time, negative, instants)
    steady = steady_tone(model, fclk, instants, end)
    measured = recovery_time(differential - steady)

    # the ideal ladder's own recovery from the same stimulus
    ideal = model.run(overload_input(fclk, vdd, idle, periods))[end_period:]
    ideal_periods = recovery_time(ideal - steady)

    window = spectrum.Window(settle_periods=periods - GAIN_SAMPLES, samples=GAIN_SAMPLES,
                             tones=((TONE[0], "gain_20k_db", TONE[1], 1),))
    gain = spectrum.measure("startup", str(folder), fclk, poles=model.poles(), window=window)
    ideal_gain = float(model.gain_db([TONE[0]], fclk)[0])
    return {"recovery_periods": float(measured), "recovery_ideal_periods": float(ideal_periods),
            "recovery_error_mv": 1e3 * float(np.max(np.abs(differential - steady)[measured:], initial=0.0)),
            "gain_20k_db": gain["gain_20k_db"], "gain_20k_ideal_db": ideal_gain,
            "gain_20k_delta_db": abs(gain["gain_20k_db"] - ideal_gain),
            "recovery_transient_mv": gain["transient_mv"], "recovery_residual_uv": gain["residual_uv"]}


def reference_steps(folder, fclk, idle):
    """Largest move of vcm, vbcm and vbn from their mean before the overload, in mV."""
    time, references = read_wrdata(folder / "references.dat", 3)
    before = sample_times(fclk, idle - BEFORE, BEFORE)
    during = sample_times(fclk, idle, run_periods(idle) - idle)
    figures = {}
    for name, values in zip(("vcm", "vbcm", "vbn"), references):
        rest = np.mean(sample(time, values, before))
        figures[f"{name}_step_mv"] = 1e3 * float(np.max(np.abs(sample(time, values, during) - rest)))
    return figures


def input_swing(folder, fclk, vdd, idle):
    """Lowest and highest input of either side during the overload, from the rails, in mV."""
    time, (positive, negative) = read_wrdata(folder / "input.dat", 2)
    inside = (time >= idle / fclk) & (time <= (idle + OVERLOAD_PERIODS) / fclk)
    if not np.any(inside):
        raise MeasureError("the input holds no point of the overload")
    sides = np.concatenate([positive[inside], negative[inside]])
    return {"input_low_mv": 1e3 * float(np.min(sides)), "input_high_mv": 1e3 * float(vdd - np.max(sides))}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def run(header, netlist, folder, fclk, vdd, runner=None):
    runner = runner or Runner(workers=1)
    model = running.ideal_ladder(netlist, fclk)
    for idle in IDLE_PERIODS:
        text = runner.run(folder, deck_for(idle, header, netlist, fclk))
        running.check_log(text, "startup")
        try:
            figures = startup_figures(folder, fclk, vdd, idle)
            break
        except NotSettled as error:
            if idle == IDLE_PERIODS[-1]:
                raise
            print(f"startup: {error} at {idle / fclk * 1e6:.0f} us, run again with a longer idle",
                  file=sys.stderr)
    figures["overload_start_us"] = idle / fclk * 1e6
    figures.update(recovery_figures(folder, fclk, vdd, model, idle))
    figures.update(input_swing(folder, fclk, vdd, idle))
    figures.update(reference_steps(folder, fclk, idle))
    return figures


def main():
    try:
        header, netlist, folder, fclk = running.environment()
        figures = run(header, netlist, folder / "startup", fclk, environment_float("SIGNOFF_VDD"))
    except (MeasureError, SimulationError, ModelError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    spectrum.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
