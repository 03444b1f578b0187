# ==============================================================================
# agreement.py  model against one whole-filter transient at 20 kHz
# ==============================================================================
"""`python3 -m model.agreement` runs one small 20 kHz tone through the whole
filter from its running state (measure.running) and the model at the same
corner, side by side, and prints both 20 kHz gains and the absolute
difference. It exits non-zero, printing no figure, when either fails.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure import running
from measure.loops import SimulationError
from measure.spectrum import MeasureError, environment_float
from model.__main__ import evaluate
from model.circuit import ModelError


def figures(model_db, transistor_db):
    """The absolute difference, so that a model above or below fails alike."""
    return {
        "gain_20k_model_db": model_db,
        "gain_20k_transistor_db": transistor_db,
        "gain_20k_delta_db": abs(model_db - transistor_db),
    }


def main():
    try:
        header, netlist, folder, fclk = running.environment()
        temp_c = environment_float("SIGNOFF_TEMP")
        with ThreadPoolExecutor(max_workers=2) as pool:
            run = pool.submit(running.run, "agreement", header, netlist, folder, fclk)
            model = evaluate(header, netlist, folder / "model", fclk, temp_c)
            measured = run.result()
    except (ModelError, MeasureError, SimulationError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    result = figures(model.figures["gain_20k_db"], measured["gain_20k_db"])
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
