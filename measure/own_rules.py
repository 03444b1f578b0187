# ==============================================================================
# own_rules.py  latch-up tie reach and wide-metal spacing
# ==============================================================================
"""`python3 -m measure.own_rules GDS [--cell integ3]` measures the kit's rules
LU.b and the wide-line spacing rules on one flattened cell and prints their
violation counts as `name = number`. Every violation is listed on stderr. It
exits non-zero, printing no figure, when the GDS or the cell cannot be read or
the cell holds no N+ Activ or no metal."""

import argparse
import os
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------

# N+ is Activ not under pSD and a substrate tie is Activ under pSD, both outside
# NWell, as the kit's deck derives nactiv and ptap (nSD 7/0 plays no part). A tie
# counts only where a Cont lands on it.
ACTIV = (1, 0)
CONT  = (6, 0)
PSD   = (14, 0)
NWELL = (31, 0)
IND   = (27, 0)

LU_B_REACH = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    width: float
    run: float
    space: float
    exclude: tuple = None


# space below `space` beside a line wider than `width`, over a parallel run above `run`
WIDE_RULES = (
    WideRule("M1.e",   "Metal1",    (8, 0),   0.30,  1.0,  0.22),
    WideRule("M1.f",   "Metal1",    (8, 0),   10.0,  10.0, 0.60),
    WideRule("M2.e",   "Metal2",    (10, 0),  0.39,  1.0,  0.24),
    WideRule("M2.f",   "Metal2",    (10, 0),  10.0,  10.0, 0.60),
    WideRule("M3.e",   "Metal3",    (30, 0),  0.39,  1.0,  0.24),
    WideRule("M3.f",   "Metal3",    (30, 0),  10.0,  10.0, 0.60),
    WideRule("M4.e",   "Metal4",    (50, 0),  0.39,  1.0,  0.24),
    WideRule("M4.f",   "Metal4",    (50, 0),  10.0,  10.0, 0.60),
    WideRule("M5.e",   "Metal5",    (67, 0),  0.39,  1.0,  0.24),
    WideRule("M5.f",   "Metal5",    (67, 0),  10.0,  10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0,   50.0, 5.0, exclude=IND),
)

METALS = sorted({rule.layer for rule in WIDE_RULES})

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

PRECISION = 1e-4
GRID = 1e-3
# every limit is strict, so sizing stops half a database unit short of it
SLACK = GRID / 2
# a round sizing with 256 points a circle falls at most 1.5 nm short of 20 um
ARC_POINTS = 256


class MeasureError(Exception):
    pass


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def grow(polygons, distance, join="miter"):
    if not polygons:
        return []
    tolerance = ARC_POINTS if join == "round" else 2
    return gdstk.offset(polygons, distance, join=join, tolerance=tolerance,
                        precision=PRECISION, use_union=True)


def parents(pieces, wholes):
    """Index into the disjoint `wholes` of the one that holds each piece."""
    boxes = np.array([whole.bounding_box() for whole in wholes]).reshape(-1, 4)
    found = []
    for piece in pieces:
        (x0, y0), (x1, y1) = piece.bounding_box()
        holders = np.flatnonzero((boxes[:, 0] <= x0 + GRID) & (boxes[:, 1] <= y0 + GRID)
                                 & (boxes[:, 2] >= x1 - GRID) & (boxes[:, 3] >= y1 - GRID))
        if len(holders) > 1:
            holders = [index for index in holders if boolean([piece], [wholes[index]], "and")]
        found.append(int(holders[0]))
    return found


def box_text(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
    x1, y1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------


def read_layers(path, cell_name):
    """Merged polygons of every layer the rules use, from the flattened cell."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing GDS {path}")
    try:
        library = gdstk.read_gds(path)
    except (OSError, RuntimeError) as error:
        raise MeasureError(f"unreadable GDS {path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise MeasureError(f"cell {cell_name} not in {path}")

    shapes = {}
    for polygon in cells[cell_name].flatten().get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    wanted = {ACTIV, CONT, PSD, NWELL, IND, *METALS}
    return {layer: boolean(shapes.get(layer, []), [], "or") for layer in wanted}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------


def n_plus_and_ties(layers):
    substrate = boolean(layers[ACTIV], layers[NWELL], "not")
    n_plus = boolean(substrate, layers[PSD], "not")
    p_plus = boolean(substrate, layers[PSD], "and")
    contacted = set(parents(boolean(p_plus, layers[CONT], "and"), p_plus))
    return n_plus, [p_plus[index] for index in sorted(contacted)]


def lu_b_violations(n_plus, ties):
    # Every part of an area must lie within reach, not just its nearest corner. The
    # kit's deck only flags areas that no sized tie touches, so this check is stricter.
    beyond = boolean(n_plus, grow(ties, LU_B_REACH, join="round"), "not")
    areas = {}
    for piece, index in zip(beyond, parents(beyond, n_plus)):
        areas.setdefault(index, []).append(piece)
    return [f"Activ 1/0 LU.b: N+ area {box_text([n_plus[index]])} reaches {box_text(pieces)}, "
            f"farther than {LU_B_REACH:g} um from a substrate tie"
            for index, pieces in sorted(areas.items())]

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------


def wide_space_violations(layers, rule):
    metal = layers[rule.layer]
    lines = boolean(metal, layers[rule.exclude], "not") if rule.exclude else metal

    # wide part: opening by half the width, a line of exactly that width drops out
    half = rule.width / 2 + SLACK
    wide = grow(grow(lines, -half), half)
    if not wide:
        return []

    # gaps below the space: closing the metal fills exactly those
    reach = rule.space / 2 - SLACK
    gaps = boolean(grow(grow(metal, reach), -reach), metal, "not")

    # parallel run: length of the strip where a gap meets the wide part
    strips = boolean(gaps, grow(wide, GRID), "and")
    runs = {}
    for strip, index in zip(strips, parents(strips, gaps)):
        (x0, y0), (x1, y1) = strip.bounding_box()
        runs[index] = max(runs.get(index, 0.0), x1 - x0, y1 - y0)
    return [f"{rule.layer_name} {rule.layer[0]}/{rule.layer[1]} {rule.name}: "
            f"space below {rule.space:g} um beside a line wider than {rule.width:g} um, "
            f"run {run:.3f} um, at {box_text([gaps[index]])}"
            for index, run in sorted(runs.items()) if run > rule.run + SLACK]

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def measure(path, cell_name):
    """Figures and the violation lines behind them."""
    layers = read_layers(path, cell_name)
    n_plus, ties = n_plus_and_ties(layers)
    if not n_plus:
        raise MeasureError(f"cell {cell_name} holds no N+ Activ outside NWell")
    if not any(layers[layer] for layer in METALS):
        raise MeasureError(f"cell {cell_name} holds no Metal1 to Metal5 or TopMetal2")

    lu_b = lu_b_violations(n_plus, ties)
    wide = [line for rule in WIDE_RULES for line in wide_space_violations(layers, rule)]
    figures = {
        "own_rules_lub_violations":        len(lu_b),
        "own_rules_wide_space_violations": len(wide),
        "own_rules_violations":            len(lu_b) + len(wide),
    }
    return figures, lu_b + wide


def subckt_ports(path, cell_name):
    """Ports of .subckt cell_name in a SPICE netlist, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell_name:
            return [token for token in tokens[2:] if "=" not in token]
    raise MeasureError(f"netlist {path} holds no .subckt {cell_name}")


def unlabelled_ports(path, cell_name, netlist):
    """Ports of the cell's netlist with no label in the drawn top cell."""
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise MeasureError(f"{path} holds no cell {cell_name}")
    texts = {label.text for label in cells[cell_name].labels}
    return [port for port in subckt_ports(netlist, cell_name) if port not in texts]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.own_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="integ3")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose ports must be labelled in the top cell")
    arguments = parser.parse_args(argv)
    try:
        figures, violations = measure(arguments.gds, arguments.cell)
        if arguments.netlist:
            missing = unlabelled_ports(arguments.gds, arguments.cell, arguments.netlist)
            violations += [f"port {port} has no label in the top cell" for port in missing]
            figures["own_rules_unlabelled_ports"] = len(missing)
            figures["own_rules_violations"] += len(missing)
    except MeasureError as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 1
    for line in violations:
        print(f"own_rules: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
