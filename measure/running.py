# ==============================================================================
# running.py  whole-filter benches started from the running state
# ==============================================================================
"""`python3 -m measure.running BENCH` runs one whole-filter bench through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and prints its figures. The run starts
from the filter's running state: the supply is up, the floating summing,
CMFB and ADC nodes sit where the design holds them (benches/running_state.spice),
and the integrator outputs sit at the steady state of the bench's stimulus in
the ladder of the netlist's own capacitors, with ideal OTAs. What the
transistors do otherwise decays in the ladder's natural modes, which the
window's fit takes out. At a corner the tones run goes on past its window
into an overload and the filter's recovery (measure/overload.py), whose
failure is reported without losing the tones' figures. In a mismatch sample
($SIGNOFF_SEED set) a bench with a sample window runs only as long as that
window and prints only its figures. It exits non-zero, printing no figure,
when the netlist, the run or the window fails.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import overload, parallel, spectrum
from measure.loops import ROOT, VALUE_PATTERN, Runner, SimulationError, check_start, environment_path
from measure.spectrum import MeasureError
from model import ladder
from model.circuit import ModelError
from model.netlist import read_ladder

CIRCUITS = ROOT / "circuits"

# output nets of each integrator in the benches, positive side first
OUTPUTS = (("xdut.v1p", "xdut.v1n"), ("xdut.v2p", "xdut.v2n"), ("outp", "outn"))

# the bench's transient, apart from the first operating point's tran 1n 1n
TRAN_LINE = re.compile(r"^(tran \S+ )(\S+)( 0 \S+(?: uic)?)$", re.MULTILINE)


@dataclass(frozen=True)
class Bench:
    deck: str
    # (frequency in Hz, differential input peak in V) of the stimulus at t = 0
    tones: tuple
    # figures from the spectrum windows, or only those that the deck prints
    spectrum: bool = True
    # an overload and the recovery from it after the window, at a corner
    overload: bool = False


BENCHES = {
    "tones": Bench("benches/tones.sp", tuple((frequency, peak) for frequency, _, peak, _ in spectrum.TONES),
                   overload=True),
    "hd3": Bench("benches/hd3.sp", ((10e3, 1.0),)),
    "agreement": Bench("benches/agreement.sp", ((20e3, 0.1),)),
    "supply": Bench("benches/supply.sp", (), spectrum=False),
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck_text(path, header, netlist, extra=()):
    """The bench deck with the corner's header, the cells and `extra` after its title line."""
    if not path.is_file():
        raise MeasureError(f"missing deck {path}")
    lines = path.read_text().splitlines()
    body = [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") else line
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *body, ""])


def ideal_ladder(netlist, fclk):
    integrators = read_ladder(netlist, CIRCUITS, 1.0)
    return ladder.Ladder(integrators, ladder.ideal_otas(integrators, fclk))


def state_lines(states):
    """.ic lines that put each integrator output at its state, about vdd/2."""
    if len(states) != len(OUTPUTS):
        raise MeasureError(f"{len(states)} states for {len(OUTPUTS)} integrators")
    lines = ["* integrator outputs at the steady state of the stimulus"]
    for (positive, negative), state in zip(OUTPUTS, states):
        half = 0.5 * float(state)
        lines.append(f".ic v({positive})={{vdd / 2 + {half:.9g}}} v({negative})={{vdd / 2 - {half:.9g}}}")
    return lines


def with_stop(deck, stop):
    """The deck with its bench transient stopped at `stop` s."""
    text, count = TRAN_LINE.subn(lambda match: f"{match.group(1)}{stop * 1e6:.9g}u{match.group(3)}", deck)
    if count != 1:
        raise MeasureError(f"the deck holds {count} bench transients, expected 1")
    return text


def in_sample():
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def corner_netlist(netlist, folder):
    """The cells that a run simulates: at a corner with identical parallel
    transistors merged (measure/parallel.py), in a mismatch sample as given."""
    if in_sample():
        return netlist
    path, saved = parallel.write(netlist, folder)
    print(f"running: {saved} parallel transistors simulated within their sets", file=sys.stderr)
    return path


# a dropped hold or a transient operating point fails the run
check_log = check_start

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


def environment():
    """Header, cell netlist, run folder and clock that sign-off gives a command bench."""
    return (environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
            environment_path("SIGNOFF_DIR"), spectrum.environment_float("SIGNOFF_FCLK"))


def run(name, header, netlist, folder, fclk, runner=None, deck=None, vdd=None):
    """Run bench `name` from the running state and return its figures.

    deck: another deck for the bench's stimulus and window, such as a run
    outside CI at a tighter tolerance. vdd: the corner's supply, which an
    overload needs.
    """
    bench = BENCHES[name]
    model = ideal_ladder(netlist, fclk)
    states = model.held_states(bench.tones, fclk)
    deck = deck_text(Path(deck) if deck else ROOT / bench.deck, header, corner_netlist(netlist, folder / name),
                     state_lines(states))
    window = spectrum.SAMPLE_WINDOWS.get(name) if in_sample() else None
    if bench.overload:
        # the overload starts as the window of a corner run ends
        start = spectrum.WINDOWS[name].periods
        deck = overload.with_start(deck, start, fclk)
    if window:
        print(f"running: mismatch sample, {name} runs {window.periods} periods for "
              f"{', '.join(window.printed)} alone", file=sys.stderr)
        deck = with_stop(deck, window.periods / fclk)
    elif bench.overload:
        if vdd is None:
            raise MeasureError(f"{name}: the overload needs the corner's supply")
        deck = with_stop(deck, (start + overload.periods()) / fclk)
    text = (runner or Runner(workers=1)).run(folder / name, deck)
    check_log(text, name)
    if not bench.spectrum:
        figures = {key: float(value) for key, value in VALUE_PATTERN.findall(text)}
        if not figures:
            raise MeasureError(f"{name}: the deck printed no figure")
        return figures
    figures = spectrum.bench_figures(name, str(folder / name), fclk, model.poles(), window)
    if bench.overload and not window:
        try:
            figures.update(overload.figures(name, folder / name, fclk, vdd, model, start, bench.tones))
        except MeasureError as error:
            print(f"running: overload {error}", file=sys.stderr)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    deck = None
    if len(argv) == 3 and argv[1] == "--deck":
        argv, deck = argv[:1], argv[2]
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.running {{{','.join(BENCHES)}}} [--deck PATH]", file=sys.stderr)
        return 2
    try:
        vdd = spectrum.environment_float("SIGNOFF_VDD") if BENCHES[argv[0]].overload else None
        figures = run(argv[0], *environment(), deck=deck, vdd=vdd)
    except (MeasureError, SimulationError, ModelError) as error:
        print(f"running: {error}", file=sys.stderr)
        return 1
    spectrum.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
