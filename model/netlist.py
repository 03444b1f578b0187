# ==============================================================================
# netlist.py  switched-capacitor network of the ladder from SPICE
# ==============================================================================

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from model.circuit import Branch, Integrator, ModelError, other

# ------------------------------------------------------------------------------
# Kit and ladder conventions
# ------------------------------------------------------------------------------

MIM_AREA_F_UM2 = 1.5e-15
MIM_PERIMETER_F_UM = 0.04e-15

TRANSISTORS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RESISTORS = ("rppd", "rhigh", "rsil")
OTAS = ("ota_fc", "ota_ab")
BLOCKS = OTAS + ("cmfb_sc", "bias", "clkgen")
SWITCH_CELL = "tgate"
GROUND = ("0", "gnd")

# nmos gates, and the pmos gates of the complement
CLOCKS = {"p1": "p1", "p1e": "p1", "p2": "p2", "p2e": "p2"}
COMPLEMENTS = {"p1b": "p1", "p1eb": "p1", "p2b": "p2", "p2eb": "p2"}
CLOCK_NETS = set(CLOCKS) | set(COMPLEMENTS)

# top-level nets of morel_ladder
SIGNAL_NETS = {
    "inp": ("vin", "p"), "inn": ("vin", "n"),
    "v1p": ("v1", "p"), "v1n": ("v1", "n"),
    "v2p": ("v2", "p"), "v2n": ("v2", "n"),
    "outp": ("v3", "p"), "outn": ("v3", "n"),
}
VCM = "vcm"
TOP = "morel_ladder"
INSTANCES = (("xint1", "v1"), ("xint2", "v2"), ("xint3", "v3"))
CIRCUIT_FILES = ("morel_ladder.spice", "integ1.spice", "integ2.spice",
                 "capacitors.spice", "capacitor_loads.spice")

MATCH = 0.01

# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def number(text, where):
    # As in ngspice, only the first letter after the digits scales the value,
    # so "4.7fF" is 4.7e-15 and "1e-15F" is 1e-30.
    match = NUMBER.match(text)
    if not match:
        raise ModelError(f"{where}: cannot read {text!r} as a number")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not finite")
    return value


def tokens(text, where):
    parts, current, depth, quoted = [], [], 0, False
    for char in text:
        if quoted:
            current.append(char)
            quoted = char != "'"
            continue
        if char == "'":
            quoted = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ModelError(f"{where}: unbalanced braces")
        if char.isspace() and depth == 0:
            if current:
                parts.append("".join(current))
                current = []
            continue
        current.append(char)
    if depth or quoted:
        raise ModelError(f"{where}: unbalanced braces or quotes")
    if current:
        parts.append("".join(current))

    # join "w = 1u" into "w=1u"
    joined = []
    for part in parts:
        if joined and (part.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += part
        else:
            joined.append(part)
    return joined


def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"netlist {path} not found")
    lines = []
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip().lower()
        if not text or text.startswith("*"):
            continue
        text = re.split(r"\s[$;]|^[$;]", text, maxsplit=1)[0].strip()
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise ModelError(f"{path}:{number_}: continuation without a line")
            lines[-1][1] += " " + text[1:]
            continue
        lines.append([f"{path}:{number_}", text])
    return lines

# ------------------------------------------------------------------------------
# Subcircuit library
# ------------------------------------------------------------------------------


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    where: str = ""


def split_params(parts, where):
    positional, params = [], {}
    for part in parts:
        if part == "params:":
            continue
        if "=" in part:
            key, value = part.split("=", 1)
            if not key or not value:
                raise ModelError(f"{where}: cannot read parameter {part!r}")
            params[key] = value
        elif params:
            raise ModelError(f"{where}: {part!r} follows the parameters")
        else:
            positional.append(part)
    return positional, params


def read_library(paths, library=None):
    """Subcircuits of the files in order; as in ngspice, the first definition is kept."""
    library = {} if library is None else library
    for path in paths:
        current = None
        for where, text in logical_lines(path):
            parts = tokens(text, where)
            head = parts[0]

            # cards
            if head.startswith("."):
                if head == ".subckt":
                    if current is not None:
                        raise ModelError(f"{where}: .subckt inside {current.name}")
                    if len(parts) < 2:
                        raise ModelError(f"{where}: .subckt without a name")
                    ports, _ = split_params(parts[2:], where)
                    current = Subckt(parts[1], ports, where=where)
                elif head == ".ends":
                    if current is None or (len(parts) > 1 and parts[1] != current.name):
                        raise ModelError(f"{where}: .ends without its .subckt")
                    library.setdefault(current.name, current)
                    current = None
                elif head == ".end" and current is None:
                    continue
                else:
                    raise ModelError(f"{where}: cannot read card {text!r}")
                continue

            # elements
            if current is None:
                raise ModelError(f"{where}: element outside a subcircuit: {text!r}")
            letter = head[0]
            if letter == "x":
                positional, params = split_params(parts[1:], where)
                if len(positional) < 2:
                    raise ModelError(f"{where}: cannot read instance {text!r}")
                element = Element(head, positional[:-1], positional[-1], params, where)
            elif letter in "cr":
                positional, params = split_params(parts[1:], where)
                if len(positional) != 3 or (letter == "c" and params):
                    raise ModelError(f"{where}: cannot read element {text!r}")
                element = Element(head, positional[:2], "", {"value": positional[2]}, where)
            else:
                raise ModelError(f"{where}: cannot read element {text!r}")
            current.elements.append(element)
        if current is not None:
            raise ModelError(f"{path}: {current.name} has no .ends")
    return library

# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------


@dataclass
class Device:
    kind: str                    # mim, load, mos, switch, block, resistor
    nets: tuple
    where: str
    farad: float = 0.0
    model: str = ""
    phase: str = ""
    ports: dict = field(default_factory=dict)


def mim_farad(element):
    for key in ("w", "l"):
        if key not in element.params:
            raise ModelError(f"{element.where}: cap_cmim without {key}")
    width = number(element.params["w"], element.where) * 1e6
    length = number(element.params["l"], element.where) * 1e6
    multiple = number(element.params.get("m", "1"), element.where)
    if width <= 0 or length <= 0 or multiple <= 0:
        raise ModelError(f"{element.where}: cap_cmim of {width} x {length} um")
    return multiple * (MIM_AREA_F_UM2 * width * length
                       + MIM_PERIMETER_F_UM * 2 * (width + length))


def clocked(polarity, gate):
    if polarity == "n":
        return CLOCKS.get(gate, "")
    return COMPLEMENTS.get(gate, "")


def expect_nodes(element, count, library=None):
    if library is not None:
        if element.model not in library:
            raise ModelError(f"{element.where}: subcircuit {element.model} is not defined")
        count = len(library[element.model].ports)
    if len(element.nodes) != count:
        raise ModelError(f"{element.where}: {element.model} takes {count} nodes, "
                         f"{element.name} has {len(element.nodes)}")


def flatten(library, subckt, mapping, prefix, devices, depth=0):
    if depth > 20:
        raise ModelError(f"{subckt.where}: subcircuits nest too deep at {prefix}")

    def net(name):
        if name in mapping:
            return mapping[name]
        return "0" if name in GROUND else prefix + name

    for element in subckt.elements:
        where = f"{element.where} ({prefix}{element.name})"
        nets = tuple(net(node) for node in element.nodes)
        model = element.model

        letter = element.name[0]

        if letter == "c":
            value = number(element.params["value"], element.where)
            devices.append(Device("load", nets, where, farad=value))
        elif letter == "r":
            devices.append(Device("resistor", nets, where))
        elif model == "cap_cmim":
            expect_nodes(element, 2)
            devices.append(Device("mim", nets, where, farad=mim_farad(element), model=model))
        elif model == "cparasitic":
            expect_nodes(element, 2)
            if "c" not in element.params:
                raise ModelError(f"{element.where}: cparasitic without c")
            value = number(element.params["c"], element.where)
            value *= number(element.params.get("m", "1"), element.where)
            devices.append(Device("load", nets, where, farad=value, model=model))
        elif model in TRANSISTORS:
            expect_nodes(element, 4)
            drain, gate, source, _ = nets
            phase = clocked(TRANSISTORS[model], gate)
            devices.append(Device("mos", (drain, source), where, model=model, phase=phase,
                                  ports={"gate": gate}))
        elif model in RESISTORS:
            expect_nodes(element, 3)
            devices.append(Device("resistor", nets[:2], where, model=model))
        elif model == SWITCH_CELL:
            expect_nodes(element, 6, library)
            a, b, enable, enable_bar = nets[:4]
            phase = CLOCKS.get(enable, "")
            if phase and COMPLEMENTS.get(enable_bar) != phase:
                phase = ""
            devices.append(Device("switch", (a, b), where, model=model, phase=phase))
        elif model in BLOCKS:
            expect_nodes(element, 0, library)
            ports = dict(zip(library[model].ports, nets))
            devices.append(Device("block", nets, where, model=model, ports=ports))
        elif model in library:
            child = library[model]
            expect_nodes(element, 0, library)
            child_map = dict(zip(child.ports, nets))
            flatten(library, child, child_map, f"{prefix}{element.name}.", devices, depth + 1)
        else:
            raise ModelError(f"{element.where}: subcircuit {model} is not defined")
    return devices

# ------------------------------------------------------------------------------
# Network of one integrator
# ------------------------------------------------------------------------------


@dataclass
class Side:
    summing: str
    ci: float
    load: float
    deliver: str
    branches: list


class Network:
    def __init__(self, name, devices):
        self.name = name
        self.by_net = defaultdict(list)
        self.switches = {}
        for device in devices:
            if device.kind == "mim" and device.nets[0] == device.nets[1]:
                continue
            if device.kind == "mos" and not device.phase and device.ports["gate"] in CLOCK_NETS:
                device.kind = "switch"
            if device.kind in ("switch", "mos") and device.phase:
                self._add_switch(device)
                continue
            for net in set(device.nets):
                self.by_net[net].append(device)
        for switch in self.switches.values():
            for net in switch.nets:
                self.by_net[net].append(switch)

    def _add_switch(self, device):
        # parallel devices on one pair of nets, as the two halves of a tgate, act as one switch
        key = frozenset(device.nets)
        if len(key) != 2:
            raise ModelError(f"{self.name}: switch shorted on itself at {device.where}")
        known = self.switches.get(key)
        if known is None:
            self.switches[key] = Device("switch", tuple(sorted(key)), device.where, phase=device.phase)
        elif known.phase != device.phase:
            raise ModelError(f"{self.name}: {device.where} conducts in {device.phase}, "
                             f"its parallel switch at {known.where} in {known.phase}")

    def fail(self, message):
        raise ModelError(f"{self.name}: {message}")

    def local(self, net):
        return net.split(".")[-1]

    def internal(self, net):
        return net not in SIGNAL_NETS and net != VCM and "." in net

    def switches_on(self, net):
        return [device for device in self.by_net[net] if device.kind == "switch"]

    def partner(self, device, net):
        first, second = device.nets[:2]
        return second if first == net else first

    def reset_phases(self, net):
        return [switch.phase for switch in self.switches_on(net)
                if self.partner(switch, net) == VCM and switch.phase]

    def foreign(self, net, allowed):
        for device in self.by_net[net]:
            if device.kind in allowed:
                continue
            what = device.model or device.kind
            self.fail(f"{what} at {device.where} on {self.local(net)} fits no pattern")

    # summing node and its side

    def summing_node(self, output):
        candidates = {}
        for device in self.by_net[output]:
            if device.kind != "mim":
                continue
            net = self.partner(device, output)
            if not self.internal(net):
                continue
            for switch in self.switches_on(net):
                plate = self.partner(switch, net)
                if switch.phase and self.internal(plate) and other(switch.phase) in self.reset_phases(plate):
                    candidates[net] = device.where
        if len(candidates) != 1:
            seen = sorted({self.local(self.partner(device, output)) for device in self.by_net[output]
                           if device.kind == "mim"})
            found = ", ".join(self.local(net) for net in candidates) or "none"
            self.fail(f"expected one summing node with its integrating capacitor on {output}, "
                      f"found {found} among the cap_cmim plates {', '.join(seen) or 'none'} "
                      f"(a summing node is switched to a right plate that is reset to {VCM} "
                      f"in the other phase)")
        return next(iter(candidates))

    def side(self, output, polarity, mim_scale):
        summing = self.summing_node(output)
        self.foreign(summing, ("mim", "load", "switch", "block"))

        # integrating capacitor and summing-node load
        # A wiring capacitance from the summing node to the output is part of CI,
        # and one from a right plate to a left plate part of that branch.
        ci = load = ci_wire = 0.0
        for device in self.by_net[summing]:
            partner = self.partner(device, summing) if len(device.nets) == 2 else None
            if device.kind == "mim":
                if partner != output:
                    self.fail(f"cap_cmim at {device.where} joins {self.local(summing)} "
                              f"to {self.local(partner)}, not to {output}")
                ci += device.farad
            elif device.kind == "load" and partner == output:
                ci_wire += device.farad
            elif device.kind == "load" and partner != summing:
                load += device.farad
            elif device.kind == "block" and device.model not in OTAS:
                self.fail(f"{device.model} at {device.where} on the summing node")

        # right plates
        plates = {}
        for switch in self.switches_on(summing):
            plate = self.partner(switch, summing)
            if not switch.phase:
                self.fail(f"switch at {switch.where} on {self.local(summing)} has no clock phase")
            if not self.internal(plate):
                self.fail(f"switch at {switch.where} joins {self.local(summing)} to {plate}")
            resets = self.reset_phases(plate)
            if resets != [other(switch.phase)] or len(self.switches_on(plate)) != 2:
                self.fail(f"right plate {self.local(plate)} must be switched to "
                          f"{self.local(summing)} in {switch.phase} and to {VCM} "
                          f"in {other(switch.phase)}, and nowhere else")
            plates[plate] = switch.phase
        if not plates:
            self.fail(f"no switch on the summing node {self.local(summing)}")
        if len(set(plates.values())) != 1:
            self.fail(f"right plates of {self.local(summing)} deliver in both phases")
        deliver = next(iter(plates.values()))

        # left plates and branches
        groups, wires = {}, {}
        for plate in plates:
            self.foreign(plate, ("mim", "load", "switch"))
            for device in self.by_net[plate]:
                if device.kind == "load" and len(device.nets) == 2:
                    partner = self.partner(device, plate)
                    wires[partner] = wires.get(partner, 0.0) + device.farad
                if device.kind != "mim":
                    continue
                left = self.partner(device, plate)
                if not self.internal(left) or left in plates or left == summing:
                    self.fail(f"cap_cmim at {device.where} joins right plate "
                              f"{self.local(plate)} to {self.local(left)}")
                groups.setdefault(left, [plate, 0.0])
                if groups[left][0] != plate:
                    self.fail(f"left plate {self.local(left)} has capacitors to two right plates")
                groups[left][1] += device.farad
        branches = [self.branch(left, plate, farad * mim_scale + wires.get(left, 0.0), polarity, deliver)
                    for left, (plate, farad) in sorted(groups.items())]
        if not branches:
            self.fail(f"no branch capacitor on the right plates of {self.local(summing)}")
        return Side(summing, ci * mim_scale + ci_wire, load, deliver, branches)

    def branch(self, left, plate, farad, polarity, deliver):
        self.foreign(left, ("mim", "load", "switch"))
        name = self.local(left)
        for device in self.by_net[left]:
            if device.kind == "mim" and self.partner(device, left) != plate:
                self.fail(f"cap_cmim at {device.where} on left plate {name} fits no pattern")

        signal, resets = None, []
        for switch in self.switches_on(left):
            partner = self.partner(switch, left)
            if not switch.phase:
                self.fail(f"switch at {switch.where} on {name} has no clock phase")
            if partner == VCM:
                resets.append(switch.phase)
            elif partner in SIGNAL_NETS and signal is None:
                signal = (partner, switch.phase, switch.where)
            else:
                self.fail(f"switch at {switch.where} joins left plate {name} to {self.local(partner)}")
        if signal is None:
            self.fail(f"left plate {name} is never switched to a signal")
        net, sample, _ = signal
        if resets != [other(sample)]:
            self.fail(f"left plate {name} samples {net} in {sample} and has no "
                      f"{VCM} reset in {other(sample)}")
        source, side = SIGNAL_NETS[net]
        sign = 1 if side == polarity else -1
        return Branch(name, farad, source, sign, sample, deliver)

    # OTA on the summing nodes

    def ota(self, positive, negative, outputs):
        otas = [device for nets in self.by_net.values() for device in nets
                if device.kind == "block" and device.model in OTAS]
        otas = list({id(device): device for device in otas}.values())
        if not otas:
            return None
        if len(otas) != 1:
            self.fail(f"{len(otas)} OTAs, expected one")
        ports = otas[0].ports
        wanted = {"inn": positive, "inp": negative, "outp": outputs[0], "outn": outputs[1]}
        for port, net in wanted.items():
            if ports.get(port) != net:
                self.fail(f"OTA {otas[0].model} has {port} on {self.local(ports.get(port, '?'))}, "
                          f"expected {self.local(net)}")
        return otas[0].model


def compare(name, positive, negative):
    def differ(first, second):
        return abs(second - first) / first

    if differ(positive.ci, negative.ci) > MATCH:
        raise ModelError(f"{name}: integrating capacitors differ by "
                         f"{differ(positive.ci, negative.ci) * 100:.2f}% "
                         f"({positive.ci * 1e15:.2f} and {negative.ci * 1e15:.2f} fF)")
    if positive.deliver != negative.deliver:
        raise ModelError(f"{name}: sides deliver in {positive.deliver} and {negative.deliver}")

    def keyed(side):
        table = defaultdict(list)
        for branch in side.branches:
            table[(branch.source, branch.sign, branch.sample)].append(branch)
        return {key: sorted(group, key=lambda branch: branch.farad) for key, group in table.items()}

    first, second = keyed(positive), keyed(negative)
    if set(first) != set(second) or any(len(first[key]) != len(second[key]) for key in first):
        raise ModelError(f"{name}: branches differ between the sides: "
                         f"{sorted(describe(positive))} and {sorted(describe(negative))}")
    for key in first:
        for one, two in zip(first[key], second[key]):
            if differ(one.farad, two.farad) > MATCH:
                raise ModelError(f"{name}: branch {one.name} and its negative side {two.name} "
                                 f"differ by {differ(one.farad, two.farad) * 100:.2f}% "
                                 f"({one.farad * 1e15:.2f} and {two.farad * 1e15:.2f} fF)")


def describe(side):
    return [f"{branch.source}{branch.sign:+d}{branch.sample}" for branch in side.branches]

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------


def schematic_ota(circuits_dir, name):
    """OTA cell of the schematic that an extracted integrator was drawn from."""
    library = read_library([Path(circuits_dir) / f"{name}.spice"])
    if name not in library:
        raise ModelError(f"{circuits_dir}/{name}.spice does not define {name}")
    cells = {element.model for element in library[name].elements if element.model in OTAS}
    if len(cells) != 1:
        raise ModelError(f"{circuits_dir}/{name}.spice holds OTAs {sorted(cells)}, expected one")
    return cells.pop(), library[name]


def read_integrator(library, instance, output, circuits_dir, mim_scale):
    subckt = library[instance.model]
    mapping = dict(zip(subckt.ports, instance.nodes))
    devices = flatten(library, subckt, mapping, f"{instance.name}.", [])
    network = Network(subckt.name, devices)

    nets = [net for net, (signal, _) in SIGNAL_NETS.items() if signal == output]
    positive = network.side(nets[0], "p", mim_scale)
    negative = network.side(nets[1], "n", mim_scale)
    if positive.summing == negative.summing:
        network.fail(f"both outputs integrate on {network.local(positive.summing)}")
    compare(subckt.name, positive, negative)

    # An extracted integrator has its OTA flattened, so the cell is taken from
    # the schematic it was drawn from, whose OTA must sit on the same summing nodes.
    ota = network.ota(positive.summing, negative.summing, nets)
    if ota is None:
        ota, schematic = schematic_ota(circuits_dir, subckt.name)
        if ota not in library:
            network.fail(f"subcircuit {ota} is not defined")
        element = next(e for e in schematic.elements if e.model == ota)
        ports = dict(zip(library[ota].ports, element.nodes))
        found = {ports.get("inn"), ports.get("inp")}
        drawn = {network.local(positive.summing), network.local(negative.summing)}
        if found != drawn:
            network.fail(f"schematic OTA inputs {sorted(found)} are not the summing "
                         f"nodes {sorted(drawn)} of the netlist read")

    return Integrator(subckt.name, output, positive.ci, positive.deliver, positive.load,
                      tuple(positive.branches), ota)


def read_ladder(cells_path, circuits_dir, mim_scale=1.0):
    """Integrators integ1, integ2, integ3 of the ladder, the cells file ahead of circuits/."""
    if not (isinstance(mim_scale, (int, float)) and math.isfinite(mim_scale) and mim_scale > 0):
        raise ModelError(f"mim_scale must be a positive number, not {mim_scale!r}")
    circuits_dir = Path(circuits_dir)
    library = read_library([cells_path] + [circuits_dir / name for name in CIRCUIT_FILES])
    if TOP not in library:
        raise ModelError(f"subcircuit {TOP} is not defined")

    instances = {element.name: element for element in library[TOP].elements}
    integrators = []
    for name, output in INSTANCES:
        if name not in instances:
            raise ModelError(f"{TOP} has no instance {name}")
        instance = instances[name]
        if instance.model not in library:
            raise ModelError(f"{instance.where}: subcircuit {instance.model} is not defined")
        expect_nodes(instance, 0, library)
        integrators.append(read_integrator(library, instance, output, circuits_dir, mim_scale))
    return tuple(integrators)
