# ==============================================================================
# integ3.py  layout of the class-AB last integrator
# ==============================================================================

import argparse
import json
import math
import os
import subprocess
import sys
from collections import defaultdict

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELLS = os.path.join(ROOT, "build", "pcells")

# ------------------------------------------------------------------------------
# Layers and via rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
NWELL, TGO, MIM = (31, 0), (44, 0), (36, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]

# cut layer, size, enclosure below, enclosure above, for each step up from METALS[k]
CUTS = [((19, 0), 0.19, 0.05, 0.05),
        ((29, 0), 0.19, 0.05, 0.05),
        ((49, 0), 0.19, 0.05, 0.05),
        ((66, 0), 0.19, 0.05, 0.05),
        ((125, 0), 0.42, 0.10, 0.42),
        ((133, 0), 0.90, 0.50, 0.50)]
MIN_WIDTH = [0.16, 0.2, 0.2, 0.2, 0.2, 1.64, 2.0]

SENSITIVE = ["sump", "sumn", "rp", "rn"]
GUARDED = SENSITIVE + ["cmc", "rtp", "rtn", "rbp", "rbn", "v3p", "v3n",
                       "l2p", "l2n", "ldap", "ldan", "ldbp", "ldbn"]
PARTNERS = {"sump": "sumn", "rp": "rn", "v3p": "v3n", "l2p": "l2n", "ldap": "ldan",
            "ldbp": "ldbn", "rtp": "rtn", "rbp": "rbn"}
PARTNERS.update({b: a for a, b in list(PARTNERS.items())})
CLOCKS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb"]
PORTS = ["vdd", "vss", "v2p", "v2n", "v3p", "v3n", "vcm", "vbcm", "vbn", "vbnc",
         "vbp", "vbpc"] + CLOCKS

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

PCELL_SCRIPT = """
import pya, json
lib = pya.Library.library_by_name("SG13_dev")
for name, params, out in json.loads(jobs):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name, "SG13_dev", params)
    holder = layout.create_cell("holder")
    holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    layout.write(out)
"""


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# Every PCell that the drawing asks for, made in one KLayout run before it
# starts, since each run spends about 3 s loading the kit. A PCell missing
# here is still made, in a run of its own, and build() names it.
PCELLS_USED = [
    ("cmim", {"l": "12.5u", "w": "12.5u"}),
    ("cmim", {"l": "12.91u", "w": "12.91u"}),
    ("cmim", {"l": "18.26u", "w": "18.26u"}),
    ("cmim", {"l": "49u", "w": "49u"}),
    ("cmim", {"l": "7.74u", "w": "32.49u"}),
    ("cmim", {"l": "8.29u", "w": "25.395u"}),
    ("nmosHV", {"l": "0.45u", "ng": "1", "w": "1.5u"}),
    ("nmosHV", {"l": "1u", "ng": "1", "w": "2u"}),
    ("nmosHV", {"l": "1u", "ng": "1", "w": "4u"}),
    ("nmosHV", {"l": "1u", "ng": "5", "w": "20u"}),
    ("nmosHV", {"l": "2u", "ng": "1", "w": "2u"}),
    ("nmosHV", {"l": "2u", "ng": "1", "w": "4u"}),
    ("nmosHV", {"l": "2u", "ng": "2", "w": "22u"}),
    ("nmosHV", {"l": "2u", "ng": "2", "w": "25u"}),
    ("nmosHV", {"l": "2u", "ng": "5", "w": "20u"}),
    ("pmosHV", {"l": "0.4u", "ng": "1", "w": "4u"}),
    ("pmosHV", {"l": "1u", "ng": "1", "w": "12u"}),
    ("pmosHV", {"l": "1u", "ng": "1", "w": "18u"}),
    ("pmosHV", {"l": "1u", "ng": "2", "w": "36u"}),
    ("pmosHV", {"l": "2u", "ng": "1", "w": "12u"}),
    ("pmosHV", {"l": "2u", "ng": "1", "w": "6u"}),
    ("rppd", {"b": "0", "l": "6u", "w": "1u"}),
]


def pcell_key(name, params):
    return name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))


def make_pcells(requests):
    """Make every PCell not yet in build/pcells, one after the other in one run."""
    os.makedirs(PCELLS, exist_ok=True)
    jobs = []
    for name, params in requests:
        out = os.path.join(PCELLS, pcell_key(name, params).replace(".", "p") + ".gds")
        if not os.path.exists(out):
            jobs.append((name, params, out))
    if not jobs:
        return
    script = os.path.join(PCELLS, "make.py")
    with open(script, "w") as handle:
        handle.write(PCELL_SCRIPT)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    subprocess.run(["klayout", "-zz", "-rd", "jobs=" + json.dumps(jobs), "-r", script],
                   check=True, env=env)


_cells = {}
# PCells that were not in PCELLS_USED
_unlisted = []


def pcell(library, name, **params):
    """Kit PCell as a gdstk cell, without its labels and pin shapes."""
    key = pcell_key(name, params).replace(".", "p")
    if key not in _cells:
        if (name, params) not in PCELLS_USED:
            _unlisted.append((name, params))
        make_pcells([(name, params)])
        source = gdstk.read_gds(os.path.join(PCELLS, key + ".gds"))
        found = [c for c in source.cells if c.name == name][0]
        cell = gdstk.Cell(key)
        for polygon in found.polygons:
            if polygon.datatype == 0:
                cell.add(polygon)
        library.add(cell)
        _cells[key] = cell
    return _cells[key]


def boxes(cell, layer):
    return sorted(tuple(map(tuple, p.bounding_box())) for p in cell.polygons
                  if (p.layer, p.datatype) == layer)

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("integ3", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("integ3")
        self.library.add(self.top)
        self.trunk_points = defaultdict(list)     # net: (y, metal index, x from, x to)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        x, y = grid(x), grid(y)
        self.rect(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (x, y)))

    def stack(self, x, y, low, high, pad=0.5):
        """Via stack between METALS[low] and METALS[high] centred at (x, y)."""
        for k in range(low, high):
            cut, size, below, above = CUTS[k]
            self.square(cut, x, y, size / 2)
            if k > low or pad:
                self.square(METALS[k], x, y, max(size / 2 + below, pad / 2, MIN_WIDTH[k] / 2))
            self.square(METALS[k + 1], x, y, max(size / 2 + above, pad / 2, MIN_WIDTH[k + 1] / 2))

    def label(self, layer, x, y, text):
        self.top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

DEVICE_GAP = 1.2
SWITCH_REACH = 1.4      # from a switch's active to its gate contact
TAP_HEIGHT = 0.6
ROW_BASE = 2.2          # from the row's lower edge to the active of its devices


def mos(draw, model, finger, length, fingers, x, y, drain, gate, source, switch=False,
        mirror=False):
    """One multi-finger device with its bus pads; returns terminals and right edge.

    A switch takes its source to the track on Metal5 and its gate contact
    farther out, so neither runs beside the drain stub on Metal3. A mirrored
    device has its gate contact on the left.
    """
    kind = "nmosHV" if model == "n" else "pmosHV"
    cell = pcell(draw.library, kind, w=um(finger * fingers), l=um(length), ng=str(fingers))
    reach = SWITCH_REACH if switch else 0.4
    width = max(b[1][0] for b in boxes(cell, ACTIV))
    if mirror:
        x_cell = x + reach
        draw.top.add(gdstk.Reference(cell, (x_cell + width, y), rotation=math.pi,
                                     x_reflection=True))
        strips = [x_cell + width - (b[0][0] + b[1][0]) / 2 for b in boxes(cell, M1)]
        gates = [x_cell + width - (b[0][0] + b[1][0]) / 2 for b in boxes(cell, GATPOLY)]
        x_gate, x_next = x_cell - reach, x_cell + width + DEVICE_GAP
    else:
        x_cell = x
        draw.place(cell, x_cell, y)
        strips = [x_cell + (b[0][0] + b[1][0]) / 2 for b in boxes(cell, M1)]
        gates = [x_cell + (b[0][0] + b[1][0]) / 2 for b in boxes(cell, GATPOLY)]
        x_gate, x_next = x_cell + width + reach, x_cell + width + DEVICE_GAP + reach - 0.4
    y_source, y_drain = y + 0.3, y + finger - 0.35

    # source and drain buses
    for parity, y_bus in ((0, y_source), (1, y_drain)):
        xs = [s for k, s in enumerate(strips) if k % 2 == parity]
        for xv in xs:
            draw.square(M1, xv, y_bus, 0.145)
            draw.square(CUTS[0][0], xv, y_bus, 0.095)
        draw.rect(M2, min(xs) - 0.3, y_bus - 0.15, max(xs) + 0.3, y_bus + 0.15)

    # gate bar with a contact over every finger
    y_gate = y + finger + 0.33
    ends = gates + [x_gate]
    draw.rect(GATPOLY, min(ends) - 0.2, y + finger + 0.1, max(ends) + 0.2, y + finger + 0.56)
    for xv in ends:
        draw.square(CONT, xv, y_gate, 0.08)
    draw.rect(M1, min(ends) - (0.15 if mirror else 0.13), y_gate - 0.13,
              max(ends) + (0.13 if mirror else 0.15), y_gate + 0.13)
    draw.square(CUTS[0][0], x_gate, y_gate, 0.095)
    draw.rect(M2, x_gate - 0.145, y_gate - 0.25, x_gate + 0.145, y_gate + 0.25)
    riser = 4 if switch else 2
    terminals = [(source, strips[0], y_source, 1, riser), (drain, strips[1], y_drain),
                 (gate, x_gate, y_gate)]
    return terminals, x_next


def rppd(draw, x, y, end_a, end_b):
    """rppd w=1u l=6u standing upright, with both heads brought to Metal2."""
    cell = pcell(draw.library, "rppd", w="1u", l="6u", b="0")
    draw.place(cell, x, y + 0.61)
    terminals = []
    for net, (x_pad, y_pad) in ((end_b, (0.2, 0.33)), (end_a, (0.8, 6.89))):
        draw.square(CUTS[0][0], x + x_pad, y + y_pad, 0.095)
        draw.square(M2, x + x_pad, y + y_pad, 0.25)
        terminals.append((net, x + x_pad, y + y_pad))
    return terminals, x + 1.0 + DEVICE_GAP + 0.2


def row_width(draw, model, devices, switch=False):
    width = -DEVICE_GAP
    for k, device in enumerate(devices):
        if device[0] == "r":
            width += 1.2 + DEVICE_GAP
        else:
            kind = "nmosHV" if model == "n" else "pmosHV"
            cell = pcell(draw.library, kind, w=um(device[0] * device[2]), l=um(device[1]),
                         ng=str(device[2]))
            width += max(b[1][0] for b in boxes(cell, ACTIV)) + DEVICE_GAP
            if switch:
                width += SWITCH_REACH - 0.4 + (0.4 if k % 2 == 0 else 0.0)
    return width


def mos_row(draw, y0, model, devices, well, right, lane=0, switch=False):
    """Devices side by side over a tap strip, ending at right; returns terminals and top.

    In a switch row every pair of devices on one node faces outwards, gates at
    both ends, so each node sees exactly its own two clocks and the P and N
    nodes see the same neighbours. A vss line on Metal5 rises between the two
    sources of a pair.

    A row that is not first in its band takes its tap to the spine on a Metal2
    lane above the strip, clear of the via of the row before it.
    """
    y = y0 + ROW_BASE
    left = x = right - row_width(draw, model, devices, switch)
    terminals = []
    tallest = 0.0
    for k, device in enumerate(devices):
        if device[0] == "r":
            found, x = rppd(draw, x, y, *device[1:])
            tallest = max(tallest, 7.0)
        else:
            found, x = mos(draw, model, device[0], device[1], device[2], x, y, *device[3:],
                           switch=switch, mirror=switch and k % 2 == 0)
            tallest = max(tallest, device[0])
            if switch and k % 2:
                x_shield = (terminals[-3][1] + found[0][1]) / 2
                found.append(("vss", x_shield, found[0][2], 4, 4, "shield"))
        terminals += found
    top = y + tallest + 0.8

    # tap strip under the row
    y_tap = y0 + 0.3
    draw.rect(ACTIV, left - 0.5, y_tap, right + 0.5, y_tap + TAP_HEIGHT)
    xv = left - 0.3
    while xv < right + 0.35:
        draw.square(CONT, xv, y_tap + TAP_HEIGHT / 2, 0.08)
        xv += 0.6
    draw.rect(M1, left - 0.5, y_tap + 0.15, right + 0.5, y_tap + 0.45)
    draw.rect(TGO, left - 1.0, y0, right + 1.5, top)
    if model == "n":
        draw.rect(PSD, left - 0.6, y_tap - 0.1, right + 0.6, y_tap + TAP_HEIGHT + 0.1)
    else:
        draw.rect(NWELL, left - 1.2, y0 - 0.4, right + 1.5, top)
    if lane:
        y_lane = y_tap + 0.3 + 0.9 * lane
        draw.stack(left - 0.2, y_tap + 0.3, 0, 1)
        draw.rect(M2, left - 0.35, y_tap + 0.3, left - 0.05, y_lane + 0.15)
        draw.trunk_points[well].append((y_lane, 1, left - 0.2, left - 0.2))
    else:
        draw.trunk_points[well].append((y_tap + 0.3, 0, left - 0.5, right + 0.5))
    return terminals, top

# ------------------------------------------------------------------------------
# Channels of Metal4 tracks
# ------------------------------------------------------------------------------

TRACK_PITCH = 0.7


def shielded(nets):
    """Nets in order with a vss line on both sides of every guarded one."""
    order = []
    for net in nets:
        if net in GUARDED:
            if order and order[-1] != "vss":
                order.append("vss")
            order += [net, "vss"]
        else:
            order.append(net)
    return order


def track_order(nets):
    """Clocks next to the devices, then shielded guarded nets, the rest last.

    Clock stubs stay short this way, so they never run beside a plate or
    refresh stub up through the channel.
    """
    order = [n for n in CLOCKS if n in nets] + ["vss"]
    order += shielded([n for n in GUARDED if n in nets])
    order += sorted(n for n in nets if n not in GUARDED + CLOCKS + ["vss"])
    return order


def channel_height(nets):
    return 0.7 + len(track_order(set(nets))) * TRACK_PITCH


def channel(draw, y0, terminals, start_layer=1):
    """Metal3 stubs from terminals up to one Metal4 track per net."""
    order = track_order({t[0] for t in terminals})
    y_track = {}
    for k, net in enumerate(order):
        y_track.setdefault(net, y0 + 0.5 + k * TRACK_PITCH)
    y_last = y0 + 0.5 + (len(order) - 1) * TRACK_PITCH
    spans = defaultdict(list)
    for terminal in terminals:
        net, x, y = terminal[:3]
        layer = terminal[3] if len(terminal) > 3 else start_layer
        riser = terminal[4] if len(terminal) > 4 else 2
        yt = y_track[net]
        if terminal[-1] == "shield":
            draw.rect(METALS[riser], x - 0.145, y - 0.145, x + 0.145, y_last + 0.145)
            draw.stack(x, yt, 3, riser, pad=0)
            continue
        draw.stack(x, y, min(layer, riser), max(layer, riser), pad=0.4 if riser > 2 else 0)
        draw.rect(METALS[riser], x - 0.145, min(y, yt) - 0.145, x + 0.145, max(y, yt) + 0.145)
        draw.stack(x, yt, min(riser, 3), max(riser, 3), pad=0)
        spans[net].append(x)
    every = [t[1] for t in terminals]
    for k, net in enumerate(order):
        xs = spans[net] if y_track[net] == y0 + 0.5 + k * TRACK_PITCH else []
        xs = xs or every
        draw.trunk_points[net].append((y0 + 0.5 + k * TRACK_PITCH, 3, min(xs) - 0.3, max(xs) + 0.3))
    return y0 + channel_height(order)

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

UNIT = 12.5
PITCH = 16.0


def bottom_terminal(draw, net, x, y):
    """Via4 from a bottom plate's margin down to a Metal4 pad."""
    draw.square(CUTS[3][0], x, y, 0.095)
    draw.square(M4, x, y, 0.2)
    return (net, x, y, 3)


def short_dummy(draw, x, y, side):
    """Tie a dummy's top plate to its bottom plate through a TopVia1 on a tab."""
    inner, outer, via = 0.0, 1.2, 0.87
    if side in ("up", "right"):
        a, b, v = UNIT + inner, UNIT + outer, UNIT + via
        t = UNIT + 1.72
    else:
        a, b, v = -inner, -outer, -via
        t = -1.72
    if side in ("up", "down"):
        draw.rect(M5, x + 4.0, y + a, x + 8.5, y + b)
        draw.rect(TM1, x + 4.0, y + a, x + 8.5, y + t)
        draw.square(CUTS[4][0], x + 6.25, y + v, 0.21)
    else:
        draw.rect(M5, x + a, y + 4.0, x + b, y + 8.5)
        draw.rect(TM1, x + a, y + 4.0, x + t, y + 8.5)
        draw.square(CUTS[4][0], x + v, y + 6.25, 0.21)


def bridge(draw, x, y, layers):
    """Join a unit at (x, y) to the one above it.

    The TopMetal1 and Metal5 joins sit side by side, not stacked, because a
    stacked pair adds about 2 fF between the plates of every joined unit.
    """
    if M5 in layers:
        draw.rect(M5, x + 7.5, y + UNIT, x + UNIT + 0.6, y + PITCH)
    if TM1 in layers:
        draw.rect(TM1, x - 0.05, y + UNIT, x + 5.0, y + PITCH)


def cap_array(draw, x0, y0, grid, exits, per_unit):
    """Unit array in a ring of dummies; grid[row][column] is (top, bottom) or None.

    A column holds one top-plate net, joined on TopMetal1, which leaves by a
    TopMetal2 spur at the end that exits[column] names. Bottom plates leave on
    Metal4 pads, one per unit (per_unit) or one per column. The stubs of a
    column's units run down side by side, so per_unit puts a vss stub between
    every two of them.
    """
    unit = pcell(draw.library, "cmim", w="12.5u", l="12.5u")
    rows, cols = len(grid) + 2, len(grid[0]) + 2

    def slot(r, c):
        inside = 0 < r < rows - 1 and 0 < c < cols - 1
        return grid[r - 1][c - 1] if inside else None

    terminals, spurs = [], []
    for r in range(rows):
        for c in range(cols):
            x, y = x0 + c * PITCH, y0 + r * PITCH
            draw.place(unit, x, y)
            here, above, below = slot(r, c), slot(r + 1, c), slot(r - 1, c)
            ring = r in (0, rows - 1) or c in (0, cols - 1)

            # dummies: the ring shares one Metal5, spares join the ring next to them
            if ring:
                side = "down" if r == 0 else "up" if r == rows - 1 else \
                    "left" if c == 0 else "right"
                short_dummy(draw, x, y, side)
                if c in (0, cols - 1) and r < rows - 1:
                    bridge(draw, x, y, [M5])
                if r in (0, rows - 1) and c < cols - 1:
                    draw.rect(M5, x + UNIT, y - 0.6, x + PITCH, y + UNIT + 0.6)
                if r == 0 and slot(1, c) is None and 0 < c < cols - 1:
                    bridge(draw, x, y, [M5, TM1])
                continue
            if here is None:
                if above is None:
                    bridge(draw, x, y, [M5, TM1])
                continue

            top_net, bottom_net = here
            joined = [TM1] if above and above[0] == top_net else []
            if above and above[1] == bottom_net and not per_unit:
                joined.append(M5)
            bridge(draw, x, y, joined)
            if per_unit:
                xs = x + 0.7 + 1.6 * (r - 1)
                terminals.append(bottom_terminal(draw, bottom_net, xs, y - 0.3))
                terminals.append(("vss", xs + 0.8, y - 0.3, 2))
            elif M5 not in joined:
                terminals.append(bottom_terminal(draw, bottom_net, x + 1.0, y + UNIT + 0.3))
            if exits[c - 1] == "up" and TM1 not in joined:
                spurs.append((top_net, x + UNIT / 2, y + UNIT / 2))
            if exits[c - 1] == "down" and not (below and below[0] == top_net):
                spurs.append((top_net, x + UNIT / 2, y + UNIT / 2))

    terminals.append(bottom_terminal(draw, "vss", x0 + 1.0, y0 + (rows - 1) * PITCH + UNIT + 0.3))
    return terminals, spurs, x0 + (cols - 1) * PITCH + UNIT, y0 + (rows - 1) * PITCH + UNIT


def spur(draw, x, y, y_bus):
    """TopMetal2 from a top plate to a horizontal bus."""
    draw.square(CUTS[5][0], x, y, 0.45)
    draw.square(TM1, x, y, 0.95)
    draw.rect(TM2, x - 1.0, min(y, y_bus) - 1.0, x + 1.0, max(y, y_bus) + 1.0)


def bus(draw, net, layer, y, x_from, x_to):
    draw.trunk_points[net].append((y, layer, x_from, x_to))


def single_cap(draw, x, y, w, l, top_net, bottom_net, tab=True, offset=0.7):
    """One cap_cmim with its bottom plate on a Metal4 pad under its lower edge.

    With tab, the top plate also comes down to Metal4, through a TopMetal1 tab
    and a Metal5 island below the plate; else the caller adds a spur.
    """
    cell = pcell(draw.library, "cmim", w=um(w), l=um(l))
    draw.place(cell, x, y)
    terminals = [bottom_terminal(draw, bottom_net, x + offset, y - 0.3)]
    if tab:
        xt = x + offset + 2.5
        plate = boxes(cell, TM1)[0][0][1]
        draw.rect(TM1, xt - 0.82, y + plate + 0.6, xt + 0.82, y - 2.6)
        draw.rect(M5, xt - 0.5, y - 1.3, xt + 0.5, y - 2.5)
        draw.square(CUTS[4][0], xt, y - 1.9, 0.21)
        terminals.append(bottom_terminal(draw, top_net, xt, y - 1.9))
    return terminals

# ------------------------------------------------------------------------------
# Spine of Metal5 trunks
# ------------------------------------------------------------------------------

TRUNK_PITCH = 1.0
SPINE_WIDTH = 72.0


def spine(draw, x0, y_top):
    """Metal5 trunks between the capacitor column and the transistor column.

    Nets with lines from the capacitor side take the trunks nearest to it, so
    their Metal4 never crosses the stack of a net that only comes from the
    right. Clocks follow, and the summing and shared-plate nets come last, next
    to the input pair. Every guarded net has a vss trunk on both sides. Each
    vss line runs on to the farthest shield it can reach without meeting
    another net's Metal4, so it keeps shielding the guarded lines on their way
    across the spine. Tap strips on the right come over on Metal2. Nets in one
    place only keep their track between its ends. Partners get trunks of the
    same span, so their coupling to the shields matches.
    """
    points = draw.trunk_points
    shared = sorted(n for n, p in points.items() if len(p) > 1 or n in PORTS)
    from_left = [n for n in shared if n not in SENSITIVE + ["vss"]
                 and min(p[3] for p in points[n]) < x0]
    order = ["vss"] + shielded(from_left) + ["vss"]
    order += [n for n in CLOCKS if n in shared and n not in from_left] + ["vss"]
    order += shielded([n for n in shared if n not in CLOCKS + SENSITIVE + from_left + ["vss"]])
    order += ["vss"] + shielded([n for n in SENSITIVE if n in shared])
    order = [n for k, n in enumerate(order) if k == 0 or n != "vss" or order[k - 1] != "vss"]
    x_of = [(net, x0 + k * TRUNK_PITCH) for k, net in enumerate(order)]
    trunk = {}
    for net, x in x_of:
        trunk.setdefault(net, x)
    vss_right = max(x for net, x in x_of if net == "vss" and x < trunk[SENSITIVE[0]])
    vss_left = x_of[order.index(from_left[-1]) + 1][1] if from_left else x0
    y_low = min(p[0] for pts in points.values() for p in pts)

    # Metal4 of every other net
    blocked = []
    for net, pts in points.items():
        for y, layer, xa, xb in pts:
            if net == "vss" or net not in trunk:
                if layer == 3 and net != "vss":
                    blocked.append((xa, y - 0.15, xb, y + 0.15))
                continue
            xt = trunk[net]
            if layer == 3:
                blocked.append((min(xt, xa) - 0.15, y - 0.15, max(xt, xb) + 0.15, y + 0.15))
            if layer < 4:
                blocked.append((xt - 0.25, y - 0.25, xt + 0.25, y + 0.25))

    def clear(x_from, x_to, y):
        return all(x_to + 0.22 <= b[0] or b[2] + 0.22 <= x_from or
                   y + 0.47 <= b[1] or b[3] + 0.47 <= y for b in blocked)

    def vss_trunk(y, layer, xa, xb):
        shields = [x for net, x in x_of if net == "vss"]
        if layer != 3:
            return vss_right if xa > x0 else x0
        if xa > x0:
            fits = [x for x in shields if x < xa and clear(x - 0.25, xa, y)]
            return min(fits) if fits else max(x for x in shields if x < xa)
        fits = [x for x in shields if x <= vss_left and clear(xb, x + 0.25, y)]
        return max(fits) if fits else x0

    for net, pts in points.items():
        for y, layer, xa, xb in pts:
            width = max(0.3, MIN_WIDTH[layer])
            draw.rect(METALS[layer], xa, y - width / 2, xb, y + width / 2)
        if net not in trunk:
            continue
        for y, layer, xa, xb in pts:
            xt = vss_trunk(y, layer, xa, xb) if net == "vss" else trunk[net]
            width = max(0.3, MIN_WIDTH[layer])
            if xa > xt and layer == 0:
                draw.stack(xa + 0.3, y, 0, 1)
                layer, xa = 1, xa + 0.3
            if xa > xt:
                draw.rect(METALS[layer], xt - width / 2, y - width / 2, xa, y + width / 2)
            else:
                draw.rect(METALS[layer], xb, y - width / 2, xt + width / 2, y + width / 2)
            if layer < 4:
                draw.stack(xt, y, layer, 4)
            elif layer > 4:
                draw.stack(xt, y, 4, layer)
        ys = [p[0] for p in pts]
        if PARTNERS.get(net) in trunk:
            ys += [p[0] for p in points[PARTNERS[net]]]
        draw.rect(M5, xt - 0.25, min(ys) - 0.3, xt + 0.25, max(ys) + 0.3)
        if net in PORTS:
            draw.label(M5, xt, max(ys), net)

    # vss shields run the whole height and meet on Metal4 above the spine
    shields = [x for net, x in x_of if net == "vss"]
    for x in shields:
        draw.rect(M5, x - 0.25, y_low - 0.3, x + 0.25, y_top + 2.3)
        draw.stack(x, y_top + 2.0, 3, 4)
    draw.rect(M4, shields[0], y_top + 1.85, shields[-1], y_top + 2.15)
    return x_of[-1][1] + 1.0

# ------------------------------------------------------------------------------
# Netlist of the drawn devices
# ------------------------------------------------------------------------------

P_SIDE = {"ci3": ("sump", "v3p"), "c32": ("rp", "l2p"), "da": ("rp", "ldap"), "db": ("rp", "ldbp")}
N_SIDE = {"ci3": ("sumn", "v3n"), "c32": ("rn", "l2n"), "da": ("rn", "ldan"), "db": ("rn", "ldbn")}
EXTRA = {"c32": (25.395, 8.290), "da": (32.490, 7.740), "db": (32.490, 7.740)}

# a, b, en, enb of every transmission gate; summing-node ones first, next to
# the input pair, then the common-mode refresh ones
TGATES = [
    ("rp", "sump", "p2e", "p2eb"), ("rp", "vcm", "p1e", "p1eb"),
    ("rn", "vcm", "p1e", "p1eb"), ("rn", "sumn", "p2e", "p2eb"),
    ("rtp", "cmc", "p2", "p2b"), ("rtp", "vbcm", "p1", "p1b"),
    ("rbp", "v3p", "p2", "p2b"), ("rbp", "vcm", "p1", "p1b"),
    ("rbn", "vcm", "p1", "p1b"), ("rbn", "v3n", "p2", "p2b"),
    ("rtn", "vbcm", "p1", "p1b"), ("rtn", "cmc", "p2", "p2b"),
    ("l2p", "v2p", "p1", "p1b"), ("l2p", "vcm", "p2", "p2b"),
    ("ldap", "v3n", "p1", "p1b"), ("ldap", "vcm", "p2", "p2b"),
    ("ldbp", "vcm", "p1", "p1b"), ("ldbp", "v3p", "p2", "p2b"),
    ("l2n", "v2n", "p1", "p1b"), ("l2n", "vcm", "p2", "p2b"),
    ("ldan", "v3p", "p1", "p1b"), ("ldan", "vcm", "p2", "p2b"),
    ("ldbn", "vcm", "p1", "p1b"), ("ldbn", "v3n", "p2", "p2b"),
]


def pattern(order, units):
    """Expand a string such as 'ABBA' with units {'A': device, ...}."""
    return [units[key] for key in order]


# finger width, length, fingers per unit, drain, gate, source
OUT_N = {"A": (11, 2, 2, "v3p", "gnp", "vss"), "B": (11, 2, 2, "v3n", "gnn", "vss")}
OUT_P = {"A": (18, 1, 2, "v3p", "gpp", "vdd"), "B": (18, 1, 2, "v3n", "gpn", "vdd")}
LOOP_N = {"F": (11, 2, 2, "gpp", "abn", "gnp"), "G": (11, 2, 2, "gpn", "abn", "gnn"),
          "R": (11, 2, 2, "abn", "abn", "ota_rn"), "S": (11, 2, 2, "ota_rn", "ota_rn", "vss")}
LOOP_P = {"F": (18, 1, 2, "gpp", "abp", "gnp"), "G": (18, 1, 2, "gpn", "abp", "gnn"),
          "R": (18, 1, 2, "abp", "abp", "ota_rp"), "S": (18, 1, 2, "ota_rp", "ota_rp", "vdd"),
          "C": (12, 1, 1, "gpp", "vbpc", "ftp"), "D": (12, 1, 1, "gpn", "vbpc", "ftn")}
INPUT = {"A": (12.5, 2, 2, "ftp", "sumn", "tail"), "B": (12.5, 2, 2, "ftn", "sump", "tail")}
MIRROR = {"A": (2, 2, 1, "fbp", "cmd", "vss"), "B": (2, 2, 1, "fbn", "cmd", "vss"),
          "D": (2, 2, 1, "cmk", "cmd", "vss"),
          "K": (4, 1, 1, "gnp", "vbnc", "fbp"), "L": (4, 1, 1, "gnn", "vbnc", "fbn")}
SOURCES = {"A": (6, 2, 1, "ftp", "vbp", "vdd"), "B": (6, 2, 1, "ftn", "vbp", "vdd")}

ROWS = {
    "switch_n": ("n", "vss", [(1.5, 0.45, 1, a, en, b) for a, b, en, enb in TGATES]),
    "switch_p": ("p", "vdd", [(4, 0.4, 1, a, enb, b) for a, b, en, enb in TGATES]),
    "input":    ("n", "vss", [(4, 2, 5, "tails", "vbn", "vss"),
                             (4, 1, 5, "tail", "vbnc", "tails")] + pattern("ABBA", INPUT)),
    "mirror":   ("n", "vss", pattern("ABBAABDBAABBA", MIRROR) + pattern("KLLK", MIRROR) + [
        (2, 1, 1, "cmd", "vbnc", "cmk"), (4, 1, 1, "abp", "vbnc", "rps"),
        (4, 2, 1, "rps", "vbn", "vss"),
        ("r", "zpp", "gpp"), ("r", "znp", "gnp"), ("r", "zpn", "gpn"), ("r", "znn", "gnn")]),
    "loop_n":   ("n", "vss", pattern("FGRSSRGF", LOOP_N)),
    "out_n":    ("n", "vss", pattern("ABBA" * 5 + "AB", OUT_N)),
    "out_p":    ("p", "vdd", pattern("ABBA" * 5 + "AB", OUT_P)),
    "loop_p":   ("p", "vdd", pattern("FGRSSRGF", LOOP_P) + pattern("CDDC", LOOP_P)),
    "sources":  ("p", "vdd", pattern("ABBA" * 4 + "AB", SOURCES) + [
        (12, 2, 1, "cms", "vbp", "vdd"), (12, 2, 1, "rns", "vbp", "vdd"),
        (12, 1, 1, "abn", "vbpc", "rns")]),
    "control":  ("p", "cms", [(18, 1, 1, "cmd", "cmc", "cms"), (18, 1, 2, "vss", "vbn", "cms")]),
}

# rows side by side in each band, bottom band first
BANDS = [["out_n"], ["out_p", "control"], ["loop_n", "mirror"], ["loop_p", "sources"],
         ["switch_n", "input"], ["switch_p"]]
ROW_GAP = 8.0
ALIGN = {"switch_p": "switch_n"}       # both halves of every gate in one column

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------


def ci3_grid():
    """Columns P N N P P N N P; the spares give both sides one centroid."""
    sides = "PNNPPNNP"
    spares = {(0, "b"), (3, "b"), (4, "t"), (1, "t"), (1, "b"), (5, "b")}
    grid = []
    for r in range(10):
        row = []
        for c, side in enumerate(sides):
            spare = (c, "b") in spares and r == 0 or (c, "t") in spares and r == 9
            row.append(None if spare else (P_SIDE if side == "P" else N_SIDE)["ci3"])
        grid.append(row)
    return grid, ["up" if s == "P" else "down" for s in sides]


def input_grid():
    """C32 and both CD3 halves; da and db share one centroid on each side."""
    p_cols = [["-", "da", "db", "c32", "c32", "c32"], ["da", "db", "c32", "c32", "c32", "c32"]]
    columns = [(p_cols[0], P_SIDE), (p_cols[0], N_SIDE), (p_cols[1], N_SIDE), (p_cols[1], P_SIDE)]
    grid = [[None if col[r] == "-" else side[col[r]] for col, side in columns] for r in range(6)]
    return grid, ["up", "down", "down", "up"]


def odd_caps(draw, x, y_low, y_high, y_rn, y_rp):
    """Non-unit parts of C32 and CD3, n side stacked up from y_low, p side down from y_high.

    The bottom-plate stubs run down 3.6 um apart, wide enough that they need
    no shield between them.
    """
    terminals, right = [], x
    for k, name in enumerate(("c32", "da", "db")):
        w, l = EXTRA[name]
        for side, y, y_bus, offset in ((N_SIDE, y_low + k * 13.0, y_rn, 0.7 + 3.6 * k),
                                       (P_SIDE, y_high - l - k * 13.0, y_rp, 11.5 + 3.6 * k)):
            top_net, bottom_net = side[name]
            terminals += single_cap(draw, x, y, w, l, top_net, bottom_net, False, offset)
            spur(draw, x + min(w / 2, 10.0), y + l / 2, y_bus)
        right = max(right, x + w)
    return terminals, right


def band(draw, y0, names, x_left, placed):
    """Rows of one band side by side from x_left; returns terminals and top."""
    terminals, top, x = [], y0, x_left
    for lane, name in enumerate(names):
        model, well, devices = ROWS[name]
        switch = name.startswith("switch")
        width = row_width(draw, model, devices, switch)
        right = placed[ALIGN[name]] if name in ALIGN else x + width
        found, row_top = mos_row(draw, y0, model, devices, well, right, lane, switch)
        placed[name] = right
        terminals += found
        top = max(top, row_top)
        x = right + ROW_GAP
    return terminals, top


def build(out):
    make_pcells(PCELLS_USED)
    draw = Drawing()

    # transistor bands right of the spine
    grid, exits = ci3_grid()
    right = (len(grid[0]) + 1) * PITCH + UNIT
    x_spine = right + 5.0
    x_right = x_spine + SPINE_WIDTH
    placed = {}
    y = 0.0
    for names in BANDS:
        terminals, top = band(draw, y + 1.0, names, x_right, placed)
        y = channel(draw, top + 1.0, terminals)

    # Integrating capacitors, lower left. Their channel must sit above the
    # switch channels, because its lines cross the spine where the refresh
    # and output lines from the right end at their trunks.
    y_array = max(5.0, y - (len(grid) + 1) * PITCH - UNIT - 1.0)
    terminals, spurs, right, top = cap_array(draw, 0.0, y_array, grid, exits, per_unit=False)
    y_sump, y_sumn = top + 4.0, y_array - 4.0
    for net, x, ys in spurs:
        spur(draw, x, ys, y_sumn if net == "sumn" else y_sump)
    bus(draw, "sumn", 6, y_sumn, 0.0, right)
    bus(draw, "sump", 6, y_sump, 0.0, right)
    y_channel = top + 2.5

    # Miller and common-mode capacitors, terminals down in the channel of CI3
    sense, refresh = 18.26, 12.91
    caps = [(("v3p", "zpp"), 0.6, 0, 49.0), (("v3p", "znp"), 56.6, 0, 49.0),
            (("v3n", "zpn"), 0.6, 1, 49.0), (("v3n", "znn"), 56.6, 1, 49.0),
            (("cmc", "v3p"), right - 2 * sense - 6.0, 0, sense),
            (("cmc", "v3n"), right - sense, 0, sense),
            (("rtp", "rbp"), right - 2 * sense - 6.0, 1, refresh),
            (("rtn", "rbn"), right - sense, 1, refresh)]
    nets = {t[0] for t in terminals} | {n for c in caps for n in c[0]}
    y_caps = y_channel + channel_height(nets) + 3.0
    for (top_net, bottom_net), x, level, size in caps:
        step = 58.0 if size > sense else sense + 8.0
        terminals += single_cap(draw, x, y_caps + level * step, size, size, top_net, bottom_net,
                                offset=0.7 + 6.0 * level)
    channel(draw, y_channel, terminals)
    y_left = y_caps + 58.0 + 49.0

    # input capacitors with their odd cells beside them, terminals down in a channel below
    grid, exits = input_grid()
    bottoms = ["vss"] + [side[name][1] for side in (P_SIDE, N_SIDE) for name in EXTRA]
    y_rn = y + channel_height(bottoms) + 2.0
    found, spurs, right, top = cap_array(draw, x_right, y_rn + 4.0, grid, exits, per_unit=True)
    y_rp = top + 4.0
    terminals, x_odd = odd_caps(draw, right + 5.0, y_rn + 4.0, top, y_rn, y_rp)
    for net, xs, ys in spurs:
        spur(draw, xs, ys, y_rp if net == "rp" else y_rn)
    bus(draw, "rn", 6, y_rn, x_right, x_odd)
    bus(draw, "rp", 6, y_rp, x_right, x_odd)
    channel(draw, y, found + terminals)
    y = y_rp + 2.0

    x_end = spine(draw, x_spine, max(y, y_left) + 2.0)
    assert x_end < x_right, f"spine ends at {x_end:.1f}, past the rows at {x_right:.1f}"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    draw.library.write_gds(out)
    for name, params in _unlisted:
        print(f"integ3: PCell {pcell_key(name, params)} is not in PCELLS_USED and was made on its own",
              file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Draw integ3 into a GDS file.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "integ3.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
