# ==============================================================================
# overload.py  overload of the running filter and its recovery
# ==============================================================================
"""The tones run at a corner goes on past its window: the tones stop, one
20 kHz cycle drives each input from 50 mV to vdd - 50 mV about vdd/2, and a
20 kHz tone of 0.1 V peak differential follows (benches/tones.sp).

`figures` reads that stretch of the run. recovery_periods counts the clock
periods from the overload's end until the differential output stays within
1 mV of the ideal ladder's steady response to the tone after it, and
recovery_gain_delta_db compares the 20 kHz gain of the run's last 32 periods
with that of the ideal ladder. It also gives the ideal ladder's own
recovery from the same stimulus, how far the input swung, and how far vcm,
vbcm and vbn moved at the sampling instants from the overload's start to
the run's end. A window that fails raises MeasureError.
"""

import re

import numpy as np

from measure import spectrum
from measure.spectrum import MeasureError, read_wrdata, sample, sample_times

# ------------------------------------------------------------------------------
# Schedule, in clock periods at 640 kHz
# ------------------------------------------------------------------------------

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

START_LINE = re.compile(r"^\.param overload_start *= *\S+$", re.MULTILINE)


def periods():
    """Periods from the overload's start to the end of the run."""
    return OVERLOAD_PERIODS + RECOVERY_SPAN + HOLD_PERIODS


def with_start(deck, start_period, fclk):
    """The deck with its overload starting `start_period` clock periods after t = 0."""
    text, count = START_LINE.subn(f".param overload_start = {start_period / fclk * 1e6:.9g}u", deck)
    if count != 1:
        raise MeasureError(f"the deck holds {count} overload_start lines, expected 1")
    return text

# ------------------------------------------------------------------------------
# Stimulus and the ideal ladder's answer
# ------------------------------------------------------------------------------


def input_samples(fclk, vdd, start, total, before=()):
    """Differential input at the end of p1 and p2 of each period, as the deck applies it.

    before: (frequency, differential peak) of the tones up to the overload's
    start, none for an idle filter.
    """
    period = 1.0 / fclk
    begin, end = start * period, (start + OVERLOAD_PERIODS) * period
    swing = vdd / 2 - 50e-3
    ends = np.column_stack([(np.arange(total) + 0.5) * period, (np.arange(total) + 1.0) * period])
    tones = sum((peak * np.sin(2 * np.pi * frequency * ends) for frequency, peak in before),
                np.zeros_like(ends))
    frequency, peak = TONE
    return (np.where(ends <= begin, tones, 0.0)
            + np.where((ends > begin) & (ends <= end), 2 * swing * np.sin(2 * np.pi * frequency * (ends - begin)), 0.0)
            + np.where(ends > end, peak * np.sin(2 * np.pi * frequency * (ends - end)), 0.0))


def steady_tone(model, fclk, instants, end):
    """The ideal ladder's steady output at the ADC instants for the tone that starts at `end`."""
    frequency, peak = TONE
    gain = model.response([frequency], fclk)[0]
    ends_of_p1 = instants + spectrum.SAMPLE_LEAD
    return peak * np.imag(gain * np.exp(2j * np.pi * frequency * (ends_of_p1 - end)))


def recovery_time(error, band=RECOVERY_BAND, span=RECOVERY_SPAN):
    """Periods until `error` stays within `band`; past `span`, one more than the span."""
    outside = np.flatnonzero(np.abs(error) > band)
    count = 0 if outside.size == 0 else int(outside[-1]) + 1
    return min(count, span + 1)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def recovery(bench, folder, fclk, vdd, model, start, before):
    end_period = start + OVERLOAD_PERIODS
    total = start + periods()
    end = end_period / fclk
    time, (positive, negative, _) = read_wrdata(folder / f"{bench}.dat", 3)
    instants = sample_times(fclk, end_period, total - end_period)
    differential = sample(time, positive, instants) - sample(time, negative, instants)
    steady = steady_tone(model, fclk, instants, end)
    measured = recovery_time(differential - steady)

    # the ideal ladder's own recovery from the same stimulus and running state
    ideal = model.run(input_samples(fclk, vdd, start, total, before),
                      start=model.held_states(before, fclk) if before else None)[end_period:]
    ideal_periods = recovery_time(ideal - steady)

    window = spectrum.Window(settle_periods=total - GAIN_SAMPLES, samples=GAIN_SAMPLES,
                             tones=((TONE[0], "gain_20k_db", TONE[1], 1),))
    gain = spectrum.measure(bench, str(folder), fclk, poles=model.poles(), window=window)
    ideal_gain = float(model.gain_db([TONE[0]], fclk)[0])
    return {"recovery_periods": float(measured), "recovery_ideal_periods": float(ideal_periods),
            "recovery_error_mv": 1e3 * float(np.max(np.abs(differential - steady)[measured:], initial=0.0)),
            "recovery_gain_20k_db": gain["gain_20k_db"], "recovery_gain_ideal_db": ideal_gain,
            "recovery_gain_delta_db": abs(gain["gain_20k_db"] - ideal_gain),
            "recovery_transient_mv": gain["transient_mv"], "recovery_residual_uv": gain["residual_uv"]}


def reference_steps(folder, fclk, start):
    """Largest move of vcm, vbcm and vbn from their mean before the overload, in mV."""
    time, references = read_wrdata(folder / "references.dat", 3)
    before = sample_times(fclk, start - BEFORE, BEFORE)
    during = sample_times(fclk, start, periods())
    steps = {}
    for name, values in zip(("vcm", "vbcm", "vbn"), references):
        rest = np.mean(sample(time, values, before))
        steps[f"{name}_step_mv"] = 1e3 * float(np.max(np.abs(sample(time, values, during) - rest)))
    return steps


def input_swing(folder, fclk, vdd, start):
    """Lowest and highest input of either side during the overload, from the rails, in mV."""
    time, (positive, negative) = read_wrdata(folder / "input.dat", 2)
    inside = (time >= start / fclk) & (time <= (start + OVERLOAD_PERIODS) / fclk)
    if not np.any(inside):
        raise MeasureError("the input holds no point of the overload")
    sides = np.concatenate([positive[inside], negative[inside]])
    return {"input_low_mv": 1e3 * float(np.min(sides)), "input_high_mv": 1e3 * float(vdd - np.max(sides))}


def figures(bench, folder, fclk, vdd, model, start, before=()):
    """Every figure of the overload that starts `start` periods after t = 0."""
    result = {"overload_start_us": start / fclk * 1e6}
    result.update(recovery(bench, folder, fclk, vdd, model, start, before))
    result.update(input_swing(folder, fclk, vdd, start))
    result.update(reference_steps(folder, fclk, start))
    return result
