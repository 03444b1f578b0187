# ==============================================================================
# coefficients.py  LDI ladder coefficients and capacitor arrays
# ==============================================================================
"""Prewarped third-order Butterworth LDI ladder, split damping, scaled and rounded.

Run as `python3 design/coefficients.py` to print the capacitor table, or with
`--write circuits/capacitors.spice` to type out the capacitor arrays.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

# ------------------------------------------------------------------------------
# Targets and process
# ------------------------------------------------------------------------------

FCLK = 640e3
F_CORNER = 20.0e3
GAIN_CORNER_DB = 20 * math.log10(math.sqrt(0.5))

C1_PROTO, L2_PROTO, C3_PROTO = 1.0, 2.0, 1.0
RS_PROTO = RL_PROTO = 1.0

MIM_AREA_FF_UM2 = 1.5
MIM_PERIMETER_FF_UM = 0.04
MIM_SIDE_MIN_UM = 7.0
MIM_SIDE_MAX_UM = 75.0
UNIT_SIDE_UM = 12.5
GRID_UM = 0.005

SMALLEST_BRANCH_PF = 0.85

# bottom-plate and wiring estimates for schematic runs
BOTTOM_PLATE_FRACTION = 0.01
TOP_WIRE_FF = 2.0
BOTTOM_WIRE_FF = 3.0


def prewarp(f_sc, fclk=FCLK):
    return fclk / math.pi * math.sin(math.pi * f_sc / fclk)


def mim_ff(width_um, length_um):
    return MIM_AREA_FF_UM2 * width_um * length_um + MIM_PERIMETER_FF_UM * 2 * (width_um + length_um)


UNIT_FF = mim_ff(UNIT_SIDE_UM, UNIT_SIDE_UM)

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------


@dataclass
class Ladder:
    """Branch ratios, each referred to the integrating capacitor it feeds.

    damping: "split" (one z^-1 and one z^0 half, wired oppositely), "z0"
    (all in the delivering phase), "z1" (all sampled in the other phase), or
    "split_same" (both halves wired alike, the fault of a copied branch).
    """

    a_in: float
    a_12: float
    d1: float
    a_21: float
    a_23: float
    a_32: float
    d3: float
    damping: str = "split"

    def states(self, f, fclk=FCLK):
        """V1, V2, V3 over the sampled input, at frequencies f (Hz)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        z = np.exp(2j * np.pi * f / fclk)
        result = np.zeros((3, f.size), dtype=complex)
        for k, zk in enumerate(z):
            left1, right1 = self._damped(zk, self.d1)
            left3, right3 = self._damped(zk, self.d3)
            # V1(n+1)(l) = V1(n)(r) + a_in u - a_12 V2(n)
            # V2(n+1)    = V2(n) + a_21 V1(n+1) - a_23 V3(n+1)
            # V3(n+1)(l) = V3(n)(r) + a_32 V2(n)
            matrix = np.array([
                [zk * left1 - right1, self.a_12, 0.0],
                [-self.a_21 * zk, zk - 1.0, self.a_23 * zk],
                [0.0, -self.a_32, zk * left3 - right3],
            ], dtype=complex)
            result[:, k] = np.linalg.solve(matrix, np.array([self.a_in, 0.0, 0.0]))
        return result

    def _damped(self, z, d):
        if self.damping == "split":
            return 1.0 + d, 1.0 - d
        if self.damping == "z0":
            return 1.0 + 2 * d, 1.0
        if self.damping == "z1":
            return 1.0, 1.0 - 2 * d
        if self.damping == "split_same":
            return 1.0 - d, 1.0 - d
        raise ValueError(f"unknown damping {self.damping!r}")

    def gain_db(self, f, fclk=FCLK):
        return 20 * np.log10(np.abs(self.states(f, fclk)[2]))

    def scaled(self, k1, k2):
        """Divide V1 by k1 and V2 by k2, keeping V3."""
        return Ladder(
            a_in=self.a_in / k1, a_12=self.a_12 * k2 / k1, d1=self.d1,
            a_21=self.a_21 * k1 / k2, a_23=self.a_23 / k2,
            a_32=self.a_32 * k2, d3=self.d3, damping=self.damping)


def ladder_from_prototype(f_ct, fclk=FCLK, damping="split"):
    """LDI mapping of the doubly terminated ladder at corner f_ct."""
    w_t = 2 * math.pi * f_ct / fclk
    # input doubled for 0 dB at DC; each damping half carries half the loss
    return Ladder(
        a_in=2 * w_t / (C1_PROTO * RS_PROTO),
        a_12=w_t / C1_PROTO,
        d1=w_t / (2 * C1_PROTO * RS_PROTO),
        a_21=w_t / L2_PROTO,
        a_23=w_t / L2_PROTO,
        a_32=w_t / C3_PROTO,
        d3=w_t / (2 * C3_PROTO * RL_PROTO),
        damping=damping)


def fit_corner(f_sc=F_CORNER, fclk=FCLK, target_db=GAIN_CORNER_DB):
    """Scale the corner so that the exact sampled-data gain at f_sc is target_db."""
    low, high = 0.8 * f_sc, 1.2 * f_sc
    for _ in range(80):
        middle = 0.5 * (low + high)
        if ladder_from_prototype(middle, fclk).gain_db(f_sc, fclk)[0] < target_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def peaks(ladder, fclk=FCLK, points=4000):
    f = np.linspace(10.0, fclk / 2, points)
    return np.abs(ladder.states(f, fclk)).max(axis=1)


def design_ladder(fclk=FCLK):
    f_ct = fit_corner(fclk=fclk)
    raw = ladder_from_prototype(f_ct, fclk)
    peak = peaks(raw, fclk)
    return raw.scaled(peak[0] / peak[2], peak[1] / peak[2]), f_ct, peak

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------


@dataclass
class Array:
    """Whole units plus, for the non-integer part, one rectangle of one to two units.

    The rectangle keeps the unit's perimeter-to-area ratio, so that edge and
    fringe variation scale it as they scale a unit (McCreary, 1981).
    """

    name: str
    target_ff: float
    units: int = 0
    extra_w_um: float = 0.0
    extra_l_um: float = 0.0
    value_ff: float = field(init=False, default=0.0)

    def __post_init__(self):
        self.units = int(self.target_ff // UNIT_FF)
        remainder = self.target_ff - self.units * UNIT_FF
        if remainder < 1e-3 * UNIT_FF or self.units == 0:
            self.extra_w_um = self.extra_l_um = 0.0
        else:
            self.units -= 1
            self.extra_w_um, self.extra_l_um = _rectangle(remainder + UNIT_FF)
        self.value_ff = self.units * UNIT_FF + (
            mim_ff(self.extra_w_um, self.extra_l_um) if self.extra_w_um else 0.0)

    @property
    def error(self):
        return self.value_ff / self.target_ff - 1.0


def _rectangle(c_ff):
    """Long and short side of the cell of c_ff with the unit's perimeter-to-area ratio.

    With 2 / w + 2 / l = 4 / s (s the unit side) the capacitance is the area
    times one constant, and w + l = 2 area / s with w l = area gives the sides.
    """
    s = UNIT_SIDE_UM
    per_area = MIM_AREA_FF_UM2 + MIM_PERIMETER_FF_UM * 4 / s
    area = c_ff / per_area
    half_sum = area / s
    root = math.sqrt(max(half_sum * half_sum - area, 0.0))
    short = round((half_sum - root) / GRID_UM) * GRID_UM
    # the long side on grid closest to the capacitance, the short side kept
    long = (c_ff - 2 * MIM_PERIMETER_FF_UM * short) / (MIM_AREA_FF_UM2 * short + 2 * MIM_PERIMETER_FF_UM)
    long = round(long / GRID_UM) * GRID_UM
    if not (MIM_SIDE_MIN_UM <= short <= long <= MIM_SIDE_MAX_UM):
        raise ValueError(f"non-unit cell {long:.3f} x {short:.3f} um out of range")
    return long, short


def capacitor_arrays(ladder):
    """Integrating capacitors in whole units, the smallest branch at least SMALLEST_BRANCH_PF."""
    groups = {
        1: {"cin1": ladder.a_in, "c12": ladder.a_12, "cd1": ladder.d1},
        2: {"c21": ladder.a_21, "c23": ladder.a_23},
        3: {"c32": ladder.a_32, "cd3": ladder.d3},
    }
    arrays = {}
    for index, branches in groups.items():
        units = math.ceil(SMALLEST_BRANCH_PF * 1e3 / min(branches.values()) / UNIT_FF)
        ci = Array(f"ci{index}", units * UNIT_FF)
        arrays[ci.name] = ci
        for name, ratio in branches.items():
            arrays[name] = Array(name, ratio * ci.value_ff)
    return arrays


def realized_ladder(arrays, damping="split"):
    value = {name: array.value_ff for name, array in arrays.items()}
    return Ladder(
        a_in=value["cin1"] / value["ci1"], a_12=value["c12"] / value["ci1"],
        d1=value["cd1"] / value["ci1"], a_21=value["c21"] / value["ci2"],
        a_23=value["c23"] / value["ci2"], a_32=value["c32"] / value["ci3"],
        d3=value["cd3"] / value["ci3"], damping=damping)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def spice(arrays):
    side = f"{UNIT_SIDE_UM:g}u"
    lines = [
        "* " + "=" * 78,
        "* capacitors.spice  cap_cmim unit arrays of the ladder",
        "* " + "=" * 78,
        "* Generated by design/coefficients.py --write; edit the script, not this file.",
        f"* Unit cell {UNIT_SIDE_UM:g} x {UNIT_SIDE_UM:g} um ({UNIT_FF:.2f} fF). Ports: top plate,",
        "* bottom plate, substrate. The arrays carry no estimated loads, which",
        "* capacitor_loads.spice adds for the integrators that are not drawn.",
        "",
    ]
    for array in arrays.values():
        lines.append(f"* {array.name}  {array.value_ff:8.2f} fF  ({array.units} units"
                     + (f" + {array.extra_w_um:.3f} x {array.extra_l_um:.3f} um cell"
                        if array.extra_w_um else "") + ")")
        lines.append(f".subckt {array.name} top bot sub")
        for k in range(array.units):
            lines.append(f"xu{k} top bot cap_cmim w={side} l={side}")
        if array.extra_w_um:
            lines.append(f"xextra top bot cap_cmim w={array.extra_w_um:.3f}u l={array.extra_l_um:.3f}u")
        lines.append(f".ends {array.name}")
        lines.append("")
    return "\n".join(lines)


def spice_estimates(arrays):
    lines = [
        "* " + "=" * 78,
        "* capacitor_loads.spice  arrays with estimated wiring loads",
        "* " + "=" * 78,
        "* Generated by design/coefficients.py --write-loads; edit the script, not this file.",
        "* For the integrators that are not drawn: bottom plate 1% of the array plus",
        "* 3 fF of wire, top plate 2 fF of wire.",
        "",
    ]
    for array in arrays.values():
        bottom_ff = BOTTOM_PLATE_FRACTION * array.value_ff + BOTTOM_WIRE_FF
        lines.append(f".subckt {array.name}_est top bot sub")
        lines.append(f"xa top bot sub {array.name}")
        lines.append(f"xpbot bot sub cparasitic c={bottom_ff:.2f}f")
        lines.append(f"xptop top sub cparasitic c={TOP_WIRE_FF:.2f}f")
        lines.append(f".ends {array.name}_est")
        lines.append("")
    return "\n".join(lines)


def table(ladder, arrays, f_ct, peak):
    realized = realized_ladder(arrays)
    rows = [
        f"prewarped corner    {prewarp(F_CORNER):10.1f} Hz",
        f"fitted corner       {f_ct:10.1f} Hz",
        f"peaks before scale  V1 {peak[0] / peak[2]:.3f}  V2 {peak[1] / peak[2]:.3f}  V3 1.000",
        f"gain at 5 kHz       {realized.gain_db(5e3)[0]:10.4f} dB",
        f"gain at 20 kHz      {realized.gain_db(20e3)[0]:10.4f} dB",
        f"gain at 40 kHz      {realized.gain_db(40e3)[0]:10.4f} dB",
        "",
        "array    ratio     target fF   value fF   units  extra w x l um    error",
    ]
    ratios = {"cin1": ladder.a_in, "c12": ladder.a_12, "cd1": ladder.d1, "c21": ladder.a_21,
              "c23": ladder.a_23, "c32": ladder.a_32, "cd3": ladder.d3}
    for name, array in arrays.items():
        ratio = ratios.get(name, 1.0)
        rows.append(f"{name:6s} {ratio:8.4f} {array.target_ff:11.2f} {array.value_ff:10.2f} "
                    f"{array.units:6d} {array.extra_w_um:7.3f} x {array.extra_l_um:6.3f} {array.error * 100:7.3f}%")
    # each damping array is placed twice a side, once for each half
    per_side = sum(a.value_ff for a in arrays.values()) + arrays["cd1"].value_ff + arrays["cd3"].value_ff
    rows.append(f"MIM, both sides     {2 * per_side / 1e3:10.1f} pF")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", help="write the capacitor arrays to this SPICE file")
    parser.add_argument("--write-loads", help="write the arrays with estimated loads to this SPICE file")
    args = parser.parse_args(argv)
    ladder, f_ct, peak = design_ladder()
    arrays = capacitor_arrays(ladder)
    print(table(ladder, arrays, f_ct, peak))
    if args.write:
        with open(args.write, "w") as handle:
            handle.write(spice(arrays) + "\n")
    if args.write_loads:
        with open(args.write_loads, "w") as handle:
            handle.write(spice_estimates(arrays) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
