# ==============================================================================
# own_rules_cases.py  drawn cells for the own design-rule tests
# ==============================================================================
import gdstk

# layer numbers from the kit's layer map, kept apart from measure/own_rules.py
ACTIV     = (1, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
TEXT      = (63, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def write_case(path, shapes, cell_name="integ3"):
    """The shapes go into a child cell, placed once in the named top cell, so
    that every case is read through a reference."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell(f"{cell_name}_body")
    child.add(*shapes)
    top = library.new_cell(cell_name)
    top.add(gdstk.Reference(child, (50, 50)))
    library.write_gds(str(path))
    return path

# ------------------------------------------------------------------------------
# Latch-up
# ------------------------------------------------------------------------------


def tie(x, y, contacted=True):
    """1 um substrate tie with its lower left corner at (x, y)."""
    shapes = [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contacted:
        shapes += [box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58),
                   box(METAL1, x + 0.35, y + 0.35, x + 0.65, y + 0.65)]
    return shapes


def tie_pair(x, y):
    """A tie and a 1 um N+ square 5 um to its right, which passes LU.b."""
    return tie(x, y) + [box(ACTIV, x + 6, y, x + 7, y + 1)]


def n_plus_beside_tie(space):
    return tie(0, 0) + [box(ACTIV, 1 + space, 0, 3 + space, 1)]


def n_plus_strip(near_space, far_space):
    return tie(0, 0) + [box(ACTIV, 1 + near_space, 0, 1 + far_space, 1)]


def n_plus_in_nwell():
    return tie_pair(0, 0) + [box(NWELL, 100, -5, 120, 15), box(ACTIV, 105, 0, 115, 10)]


def n_plus_beside_p_plus_in_nwell(space):
    return tie(0, 0) + [box(NWELL, -1, -1, 2, 2), box(ACTIV, 1 + space, 0, 3 + space, 1)]


def n_plus_beside_bare_p_plus(space):
    return tie(0, 0, contacted=False) + [box(ACTIV, 1 + space, 0, 3 + space, 1),
                                         box(METAL1, 0, -10, 0.3, -9)]

# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------


def line_pair(layer, width, space, run, neighbour_width=0.2):
    """A line `width` wide along x and a neighbour `space` above it over `run`,
    1 um in from either end, with a tie pair well away from both."""
    return tie_pair(0, -200) + [
        box(layer, 0, 0, run + 2, width),
        box(layer, 1, width + space, 1 + run, width + space + neighbour_width),
    ]


def topmetal2_pair(space, inductor=False):
    shapes = line_pair(TOPMETAL2, 6, space, 60, neighbour_width=2)
    if inductor:
        shapes.append(box(IND, -10, -10, 80, 20))
    return shapes

# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------


def text_only():
    return [box(TEXT, 0, 0, 10, 10)]


def metal_only():
    return [box(METAL1, 0, 0, 10, 0.5)]
