# ==============================================================================
# variants.py  decks and configurations of the runs outside CI
# ==============================================================================
"""`python3 benches/variants.py NAME` writes build/variants/NAME/, holding a
changed copy of a whole-filter bench and a configuration for `signoff sim`,
and prints the bench name. The runs are recorded in doc/open_runs.rst.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "design")]

from coefficients import FCLK
from measure import response

# ------------------------------------------------------------------------------
# Stimulus edits
# ------------------------------------------------------------------------------


def track(delay, width):
    """Move the ADC's track window: start delay and high width."""
    levels = [(r"0 \{vdd\}", "0 {vdd}"), (r"\{vdd\} 0", "{vdd} 0")]
    return [(rf"pulse\({pattern} 15n 2n 2n \{{half - 19n\}}", f"pulse({level} {delay} 2n 2n {{half - {width}}}")
            for pattern, level in levels]


def reset(delay, width):
    """Move the ADC's reset: start delay after the falling edge and high width."""
    levels = [(r"0 \{vdd\}", "0 {vdd}"), (r"\{vdd\} 0", "{vdd} 0")]
    return [(rf"pulse\({pattern} \{{half\}} 2n 2n \{{half - 2n\}}",
             f"pulse({level} {{half + {delay}}} 2n 2n {{half - {width}}}")
            for pattern, level in levels]


# Tracking past the falling edge would overlap the reset, which rises at the
# edge, so the late window also starts the reset 2 ns after tracking has ended.
ADC_EARLY = track("12n", "16n")
ADC_LATE = track("15n", "12n") + reset("9n", "11n")

# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

FINER_STEP = [(r"^tran 10n (\S+) 0 20n$", r"tran 5n \1 0 10n")]


def chain(side, sign):
    """Tone sources in series from vss to the node of one side that the tones deck gates."""
    half = sign * response.AMPLITUDE / 2
    nodes = ["vss", *(f"sin{side}{k}" for k in range(1, len(response.BINS))), f"tones{side}"]
    lines = []
    for k, index in enumerate(response.BINS):
        name = f"vin{side}" if k == 0 else f"vin{side}{k + 1}"
        source = "dc {vcm_in} sin({vcm_in}" if k == 0 else "sin(0"
        frequency = f"{{{index} * fclk / {response.SAMPLES}}}"
        lines.append(f"{name} {nodes[k + 1]} {nodes[k]} {source} {half:g} {frequency})")
    return lines


RESPONSE_SOURCES = "\n".join([
    f"* {len(response.BINS)} tones of {response.AMPLITUDE * 1e3:g} mV peak differential, "
    "up to the overload, which the run stops before", *chain("p", 1), *chain("n", -1)])
RESPONSE_STOP = (response.SETTLE_PERIODS + response.SAMPLES) / FCLK

RESPONSE = [
    (r"^morel_ladder tones: .*$", "morel_ladder response: small tones from 5 to 160 kHz at once"),
    (r"^\* tones\.sp  .*$", "* response.sp  frequency response from many small tones"),
    (r"(?s)^\* three tones .*?^vinn3 [^\n]*$", RESPONSE_SOURCES),
    (r"^tran 10n \S+ 0 20n$", f"tran 10n {RESPONSE_STOP * 1e6:g}u 0 20n"),
    (r"^wrdata tones\.dat", "wrdata response.dat"),
]

# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

RUNNING = "python3 -m measure.running {bench} --deck {deck}"

# name: bench, command, deck edits, stimulus edits
VARIANTS = {
    # full amplitude at a tenth of the tolerance, ngspice's own trtol of 7 and half the step
    "convergence_hd3": ("hd3", RUNNING, [(r"reltol=1e-4 trtol=10$", "reltol=1e-5"), *FINER_STEP], []),
    # looser and tighter truncation tolerances against the convergence run
    # (doc/simulation_time.rst sections 8 and 9)
    "trtol7_hd3": ("hd3", RUNNING, [(r"reltol=1e-4 trtol=10$", "reltol=1e-4")], []),
    "trtol14_hd3": ("hd3", RUNNING, [(r"trtol=10$", "trtol=14")], []),
    "trtol20_hd3": ("hd3", RUNNING, [(r"trtol=10$", "trtol=20")], []),
    # the trapezoidal rule at ngspice's own trtol
    "trap_hd3": ("hd3", RUNNING, [(r"method=gear reltol=1e-4 trtol=10$", "method=trap reltol=1e-4")], []),
    # ADC tracking from 12 ns after the rising edge, as soon as p2 has fallen at ss_hot
    "adc_early_tones": ("tones", RUNNING, [], ADC_EARLY),
    "adc_early_hd3": ("hd3", RUNNING, [], ADC_EARLY),
    # ADC opening 7 ns after the falling edge, before p2 rises at ff_cold. The
    # tones run stopped with "timestep too small" at a 20 ns step and runs at 10 ns.
    "adc_late_tones": ("tones", RUNNING, FINER_STEP, ADC_LATE),
    "adc_late_hd3": ("hd3", RUNNING, [], ADC_LATE),
    # the tones bench with 13 tones of 10 mV, for the transistors' frequency response
    "response": ("response", "python3 -m measure.response --deck {deck}", RESPONSE, []),
}

# benches that are a changed copy of another bench's deck
SOURCES = {"response": "tones"}

CELLS = ["bias", "clkgen", "tgate", "ota_fc", "ota_ab", "cmfb_sc"]


def quoted(names):
    return "[" + ", ".join(f'"{name}"' for name in names) + "]"


def edit(text, edits, where):
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count == 0:
            raise SystemExit(f"variants: {pattern!r} not found in {where}")
    return text


def write(name):
    bench, command, deck_edits, stimulus_edits = VARIANTS[name]
    folder = ROOT / "build" / "variants" / name
    source = SOURCES.get(bench, bench)
    deck = edit((ROOT / "benches" / f"{source}.sp").read_text(), deck_edits, f"benches/{source}.sp")
    stimulus = None
    if stimulus_edits:
        stimulus = edit((ROOT / "benches" / "stimulus.spice").read_text(), stimulus_edits,
                        "benches/stimulus.spice")
        deck = edit(deck, [(r"^\.include benches/stimulus\.spice$",
                            f".include build/variants/{name}/stimulus.spice")], f"benches/{source}.sp")

    # written only once every edit has matched
    folder.mkdir(parents=True, exist_ok=True)
    if stimulus:
        (folder / "stimulus.spice").write_text(stimulus)
    deck_path = f"build/variants/{name}/{bench}.sp"
    (folder / f"{bench}.sp").write_text(deck)
    (folder / "run.toml").write_text("\n".join([
        'include = "signoff/morel_ladder.limits.toml"',
        "",
        "[library]",
        f"cells     = {quoted(CELLS)}",
        'schematic = "circuits/{cell}.spice"',
        "",
        "[[cell]]",
        'name      = "integ3"',
        'layout    = "build/gds/integ3.gds"',
        'schematic = ["circuits/integ3.spice", "circuits/capacitors.spice"]',
        'extracted = "build/extracted/integ3_merged.spice"',
        "",
        "[[bench]]",
        f'name    = "{bench}"',
        f'command = "{command.format(bench=bench, deck=deck_path)}"',
        f"cell    = {quoted(CELLS + ['integ3'])}",
        "minutes = 300",
        ""]))
    return bench


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in VARIANTS:
        print(f"usage: python3 benches/variants.py {{{','.join(VARIANTS)}}}", file=sys.stderr)
        sys.exit(2)
    print(write(sys.argv[1]))
