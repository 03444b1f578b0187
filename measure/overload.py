# ==============================================================================
# overload.py  gain after an overload against the same corner's tones
# ==============================================================================
"""`python3 -m measure.overload` runs benches/overload.sp and benches/tones.sp
side by side through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, measures both with
measure.spectrum, and prints the 20 kHz gains and their difference. It exits
non-zero, printing no figure, when either run or either window fails.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure import spectrum
from measure.loops import ROOT, Runner, SimulationError, environment_path
from measure.spectrum import MeasureError

DECKS = {"tones": ROOT / "benches" / "tones.sp", "overload": ROOT / "benches" / "overload.sp"}


def deck_text(path, header, netlist):
    """The bench deck with the corner's header and the cells after its title line."""
    if not path.is_file():
        raise MeasureError(f"missing deck {path}")
    lines = path.read_text().splitlines()
    body = [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") else line
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_bench(runner, folder, name, header, netlist):
    runner.run(folder / name, deck_text(DECKS[name], header, netlist))
    return name


def main():
    try:
        header, netlist = environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST")
        folder = environment_path("SIGNOFF_DIR")
        fclk = spectrum.environment_float("SIGNOFF_FCLK")
        runner = Runner(workers=2)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_bench, runner, folder, name, header, netlist) for name in DECKS]
            for job in jobs:
                job.result()
        reference = spectrum.measure("tones", str(folder / "tones"), fclk)
        recovered = spectrum.measure("overload", str(folder / "overload"), fclk)
    except (MeasureError, SimulationError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    figures = {
        "gain_20k_db": recovered["gain_20k_db"],
        "gain_20k_reference_db": reference["gain_20k_db"],
        "gain_20k_delta_db": abs(recovered["gain_20k_db"] - reference["gain_20k_db"]),
        "gain_5k_db": recovered["gain_5k_db"],
        "cm_error_mv": recovered["cm_error_mv"],
        "residual_uv": recovered["residual_uv"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
