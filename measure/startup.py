# ==============================================================================
# startup.py  settling after power-up
# ==============================================================================
"""`python3 -m measure.startup` runs benches/startup.sp through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST. From the ADC samples of the run it prints settle_us,
the first instant from which every later sample has its common mode within
20 mV of vdd/2 and its differential within 10 mV of zero. A filter that has
not settled by the run's end is run again for longer, so that any settling
up to the specification's 200 us is read. It exits non-zero, printing no
figure, when the run, the netlist or the window fails.
"""

import sys

import numpy as np

from measure import running, spectrum
from measure.loops import Runner, SimulationError
from measure.spectrum import MeasureError, environment_float, read_wrdata, sample, sample_times
from model.circuit import ModelError

# ------------------------------------------------------------------------------
# Schedule, in clock periods at 640 kHz
# ------------------------------------------------------------------------------

CM_LIMIT = 20e-3
DM_LIMIT = 10e-3
SETTLED_SAMPLES = 8

# To 60.9 us, 1.28 times the slowest start-up of 47.7 us (ss_cold), and only
# when the filter has not settled by then, to 225 us, past the
# specification's 200 us.
RUN_PERIODS = (39, 144)


class NotSettled(MeasureError):
    pass


def deck_for(periods, header, netlist, fclk):
    """The startup deck, run for `periods` clock periods."""
    return running.with_stop(running.deck_text(running.ROOT / "benches" / "startup.sp", header, netlist),
                             periods / fclk)

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------


def settle_time(instants, outp, outn, vdd):
    good = (np.abs(0.5 * (outp + outn) - vdd / 2) <= CM_LIMIT) & (np.abs(outp - outn) <= DM_LIMIT)
    if not good[-1]:
        raise NotSettled("not settled by the end of the run")
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > good.size - SETTLED_SAMPLES:
        raise NotSettled(f"settled for fewer than {SETTLED_SAMPLES} samples before the end of the run")
    return float(instants[first])


def startup_figures(folder, fclk, vdd, periods):
    time, (positive, negative, _) = read_wrdata(folder / "startup.dat", 3)
    instants = sample_times(fclk, 0, periods)
    outp, outn = sample(time, positive, instants), sample(time, negative, instants)
    return {"settle_us": settle_time(instants, outp, outn, vdd) * 1e6}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def run(header, netlist, folder, fclk, vdd, runner=None):
    runner = runner or Runner(workers=1)
    netlist = running.corner_netlist(netlist, folder)
    for periods in RUN_PERIODS:
        text = runner.run(folder, deck_for(periods, header, netlist, fclk))
        running.check_log(text, "startup")
        try:
            figures = startup_figures(folder, fclk, vdd, periods)
            break
        except NotSettled as error:
            if periods == RUN_PERIODS[-1]:
                raise
            print(f"startup: {error} at {periods / fclk * 1e6:.0f} us, run again for longer",
                  file=sys.stderr)
    figures["run_us"] = periods / fclk * 1e6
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
