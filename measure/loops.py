# ==============================================================================
# loops.py  phase margin of every integrator loop in each clock phase
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.spectrum import SAMPLE_LEAD, MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
TOP = CIRCUITS / "morel_ladder.spice"
CAPACITORS = CIRCUITS / "capacitors.spice"
CAPACITOR_LOADS = CIRCUITS / "capacitor_loads.spice"
# drawn integrators, whose schematic holds no loads
NET_LOADS = {"integ3": ROOT / "measure" / "integ3_loads.spice"}
STIMULUS = ROOT / "benches" / "stimulus.spice"
ADC_LOAD = ROOT / "benches" / "adc_load.spice"

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

INTEGRATORS = ("integ1", "integ2", "integ3")
PHASES = ("p1", "p2")
MODES = ("dm", "cm")
CLOCK_NETS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
FIXED_NETS = {"vdd", "vss", "vcm", "vbcm", "vbn", "vbnc", "vbp", "vbpc", *CLOCK_NETS}
QUIET_NET = "vcm"

OTA_MODELS = ("ota_fc", "ota_ab")
CMFB_MODEL = "cmfb_sc"
SWITCH_MODEL = "tgate"
WIRE_MODELS = ("cparasitic", "cap_cmim")
QUIESCENT_DEVICES = {"ota_ab": ("xmopp", "xmopn")}

# class-AB output gates held at the quiescent level of their replica in the
# clocked run's operating point, and each replica's level before it is read
OUTPUT_GATES = {"ota_ab": {"gpp": "rp", "gpn": "rp", "gnp": "rn", "gnn": "rn"}}
REPLICA_GUESS = {"rp": "{vdd - 0.7}", "rn": "0.65"}
CMC_GUESS = "0.85"

PIN_HENRY = 1e6
CM_TOLERANCE = 10e-3
# periods of the clocked run from the running state (doc/notes/loops.md section 3)
SETTLE_PERIODS = 16
SETTLE_DRIFT = 1e-3
DRIFT_PERIODS = 5
SWEEP = "dec 40 1k 1g"
WORKERS = 2

# sweep columns: load and driver side of each output, current into each driver
QUANTITIES = ("loadp", "drivep", "loadn", "driven", "currentp", "currentn")
INJECTIONS = {
    "dm_voltage": {"vprobep": (1, 0), "vproben": (1, 180), "iprobep": (0, 0), "iproben": (0, 0)},
    "dm_current": {"vprobep": (0, 0), "vproben": (0, 0), "iprobep": (1, 0), "iproben": (1, 180)},
    "cm_voltage": {"vprobep": (1, 0), "vproben": (1, 0), "iprobep": (0, 0), "iproben": (0, 0)},
    "cm_current": {"vprobep": (0, 0), "vproben": (0, 0), "iprobep": (1, 0), "iproben": (1, 0)},
}

ERROR_PATTERN = re.compile(
    r"^.*(\berror\b|aborted|timestep too small|no such vector|"
    r"unknown subckt|could not find)", re.IGNORECASE | re.MULTILINE)
# ngspice drops an .ic on a missing node with no more than a warning
START_FAULTS = re.compile(r"^.*(IC on non-existent node|transient op started).*$", re.IGNORECASE | re.MULTILINE)
VALUE_PATTERN = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


class NetlistError(MeasureError):
    pass


class SimulationError(MeasureError):
    pass


class LoopError(MeasureError):
    pass

# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    margin_deg: float


def combine(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios at one break (Middlebrook, Tian)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(voltage_run, current_run, mode):
    """Differential or common-mode loop gain from the two injection sweeps at both outputs.

    Each run maps QUANTITIES to complex arrays. The series sources sit between the
    driver and the load, and each shunt source injects unit current into the load side.
    """
    if mode not in MODES:
        raise LoopError(f"unknown loop {mode}")
    sign = -1 if mode == "dm" else 1
    load = voltage_run["loadp"] + sign * voltage_run["loadn"]
    drive = voltage_run["drivep"] + sign * voltage_run["driven"]
    if np.any(load == 0):
        raise LoopError(f"{mode} voltage injection left the load side at zero")
    into_driver = 0.5 * (current_run["currentp"] + sign * current_run["currentn"])
    if np.any(into_driver == 1):
        raise LoopError(f"{mode} current injection went wholly into the driver")
    return combine(-drive / load, into_driver / (1 - into_driver))


def phase_margin(frequency, gain):
    """Worst margin over every unity-gain crossing, phase unwrapped from the first point."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopError("loop gain has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain holds a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("loop gain frequencies do not rise")
    if np.any(gain == 0):
        raise LoopError("loop gain is zero")

    # A loop that starts above +90 degrees is read as positive feedback, whose
    # phase then lies beyond -180 degrees and gives a negative margin.
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90:
        phase -= 360
    log_frequency = np.log(frequency)
    above = level >= 0
    margins = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        share = level[k] / (level[k] - level[k + 1])
        crossover = math.exp(log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(Margin(crossover, 180.0 - abs(angle)))
    if not margins:
        raise LoopError("no unity-gain crossover in the sweep")
    return min(margins, key=lambda margin: margin.margin_deg)


def worst(margins):
    """The smaller margin of the clock phases, whatever their order."""
    margins = list(margins)
    if not margins:
        raise LoopError("no phase to compare")
    return min(margins, key=lambda margin: margin.margin_deg)

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------


def read_sweep(path):
    """Frequency and the complex QUANTITIES from a wrdata file with one scale column."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing sweep {path}")
    if not path.read_text(errors="replace").strip():
        raise SimulationError(f"empty sweep {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled sweep {path}: {error}") from error
    columns = 1 + 2 * len(QUANTITIES)
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise SimulationError(f"sweep {path} has shape {data.shape}, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"sweep {path} holds a non-finite value")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], dict(zip(QUANTITIES, values.T))


def read_values(text, names):
    """Printed `name = number` scalars of a log; every name must be there."""
    values = {match.group(1).lower(): float(match.group(2)) for match in VALUE_PATTERN.finditer(text)}
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"log lacks {', '.join(missing)}")
    return values


def check_log(text, returncode, what):
    if returncode != 0:
        raise SimulationError(f"{what}: ngspice exited with {returncode}")
    match = ERROR_PATTERN.search(text)
    if match:
        raise SimulationError(f"{what}: {match.group(0).strip()}")


def check_start(text, what):
    """A run from the running state fails on a dropped hold or a transient operating point."""
    match = START_FAULTS.search(text)
    if match:
        raise SimulationError(f"{what}: {match.group(0).strip()}")

# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: list

    @classmethod
    def parse(cls, line, where):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            raise NetlistError(f"{where}: {tokens[0]} is not a subcircuit instance")
        named = [k for k, token in enumerate(tokens) if "=" in token]
        end = named[0] if named else len(tokens)
        if end < 3:
            raise NetlistError(f"{where}: {tokens[0]} has no nodes")
        return cls(tokens[0].lower(), [t.lower() for t in tokens[1:end - 1]], tokens[end - 1].lower(),
                   tokens[end:])

    def text(self, name=None, nodes=None):
        return " ".join([name or self.name, *(nodes or self.nodes), self.model, *self.params])


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line without a line to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing {path}")
    lines = logical_lines(path.read_text())
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"{path.name}: expected one .subckt {name}, found {len(starts)}")
    ports = [token.lower() for token in lines[starts[0]].split()[2:] if "=" not in token]
    elements = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return Subckt(name, ports, elements)
        if line.startswith("."):
            raise NetlistError(f"{path.name}: unexpected {line.split()[0]} inside {name}")
        elements.append(Element.parse(line, f"{path.name} {name}"))
    raise NetlistError(f"{path.name}: .subckt {name} has no .ends")


def subckt_names(path):
    return [line.split()[1].lower() for line in logical_lines(Path(path).read_text())
            if line.lower().startswith(".subckt")]


def read_stimulus(path=STIMULUS):
    """Parameter lines and elements by name of the whole-filter stimulus."""
    params, elements = [], {}
    for line in logical_lines(Path(path).read_text()):
        if line.lower().startswith(".param"):
            params.append(line)
        elif line.startswith("."):
            raise NetlistError(f"{Path(path).name}: unexpected {line.split()[0]}")
        else:
            elements[line.split()[0].lower()] = line
    return params, elements


def stimulus_nodes(line):
    tokens = line.split()
    if tokens[0].lower().startswith("x"):
        return Element.parse(line, "stimulus").nodes
    return [token.lower() for token in tokens[1:3]]

# ------------------------------------------------------------------------------
# Integrators and their loads
# ------------------------------------------------------------------------------


@dataclass
class Integrator:
    name: str
    circuit: Subckt
    nets: dict
    ota: Element
    cmfb: Element
    integrating: list

    @property
    def inputs(self):
        return tuple(self.ota.nodes[2:4])

    @property
    def outputs(self):
        return tuple(self.ota.nodes[4:6])

    @property
    def control(self):
        return self.ota.nodes[6]

    @property
    def short(self):
        return self.name.replace("integ", "int")


def build_integrator(name, top, capacitor_models):
    circuit = read_subckt(CIRCUITS / f"{name}.spice", name)
    if name in NET_LOADS:
        loads = read_subckt(NET_LOADS[name], f"{name}_loads")
        if any(element.model != "cparasitic" for element in loads.elements):
            raise NetlistError(f"{NET_LOADS[name].name}: holds more than cparasitic loads")
        circuit.elements += loads.elements
    instances = [element for element in top.elements if element.model == name]
    if len(instances) != 1:
        raise NetlistError(f"{TOP.name}: expected one {name} instance, found {len(instances)}")
    if len(instances[0].nodes) != len(circuit.ports):
        raise NetlistError(f"{TOP.name}: {instances[0].name} has {len(instances[0].nodes)} nodes, "
                           f"{name} has {len(circuit.ports)} ports")
    nets = dict(zip(circuit.ports, instances[0].nodes))

    known = {*OTA_MODELS, CMFB_MODEL, SWITCH_MODEL, *WIRE_MODELS, *capacitor_models}
    for element in circuit.elements:
        if element.model not in known:
            raise NetlistError(f"{name}: {element.name} is a {element.model}, not wiring of the known cells")

    otas = [element for element in circuit.elements if element.model in OTA_MODELS]
    if len(otas) != 1 or len(otas[0].nodes) != 11:
        raise NetlistError(f"{name}: expected one OTA line with 11 nodes, found {len(otas)} OTA lines")
    ota = otas[0]
    inp, inn, outp, outn, cmc = ota.nodes[2:7]
    if outp not in circuit.ports or outn not in circuit.ports:
        raise NetlistError(f"{name}: OTA outputs {outp}, {outn} are not ports")

    cmfbs = [element for element in circuit.elements if element.model == CMFB_MODEL]
    if len(cmfbs) != 1 or len(cmfbs[0].nodes) != 11 or cmfbs[0].nodes[2:5] != [outp, outn, cmc]:
        raise NetlistError(f"{name}: expected one {CMFB_MODEL} on {outp}, {outn} and {cmc}")

    integrating = []
    for pair in ({inn, outp}, {inp, outn}):
        found = [element for element in circuit.elements
                 if element.model in capacitor_models and set(element.nodes[:2]) == pair]
        if len(found) != 1:
            raise NetlistError(f"{name}: expected one integrating capacitor across {sorted(pair)}, "
                               f"found {len(found)}")
        integrating.append(found[0])
    return Integrator(name, circuit, nets, ota, cmfbs[0], integrating)


def deck_net(top_net, driven):
    """Nets other than the supplies, bias, clocks and the driven outputs rest at vcm."""
    return top_net if top_net in FIXED_NETS or top_net in driven else QUIET_NET


def clock_high(phase):
    other = "p2" if phase == "p1" else "p1"
    return {phase, phase + "e", other + "b", other + "eb"}


def dut_lines(dut, probed):
    driven = {dut.nets[port] for port in dut.outputs}
    lines = []
    for element in dut.circuit.elements:
        nodes = [deck_net(dut.nets[node], driven) if node in dut.nets else node for node in element.nodes]
        if element is dut.ota and probed:
            nodes[4], nodes[5] = (f"{dut.nets[port]}_ota" for port in dut.outputs)
        lines.append(element.text(nodes=nodes))
    return lines


def dut_internal_nets(dut):
    return {node for element in dut.circuit.elements for node in element.nodes if node not in dut.nets}


def signal_nodes(element):
    return element.nodes[:2]


def load_lines(dut, others, phase, capacitor_models):
    """The other integrators' passive network reached from the outputs of dut in phase.

    Traversal passes through capacitors and switches that are on. Switches that
    are off are kept for their junctions, and their far side is tied to vcm, as
    are the other integrators' summing and control nodes and their other inputs.
    """
    driven = {dut.nets[port] for port in dut.outputs}
    high = clock_high(phase)
    passive_models = {SWITCH_MODEL, *WIRE_MODELS, *capacitor_models}
    lines = []
    for other in others:
        ports = {port: deck_net(net, driven) for port, net in other.nets.items()}
        stops = set(other.circuit.ports) | set(other.ota.nodes) | set(other.cmfb.nodes)
        passive = [element for element in other.circuit.elements if element.model in passive_models]

        def is_on(element):
            if element.model != SWITCH_MODEL:
                return True
            return other.nets.get(element.nodes[2]) in high

        starts = {port for port in other.circuit.ports if other.nets[port] in driven}
        visited, frontier, chosen = set(starts), list(starts), []
        while frontier:
            net = frontier.pop()
            for element in passive:
                if element in chosen or net not in signal_nodes(element):
                    continue
                chosen.append(element)
                if not is_on(element):
                    continue
                for node in signal_nodes(element):
                    if node not in visited and node not in stops:
                        visited.add(node)
                        frontier.append(node)
        if not chosen:
            continue

        # each inner net needs a path through switches that are on to a fixed net
        inner = visited - starts
        parent = {net: net for net in inner}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        anchored = set()
        for element in chosen:
            if element.model != SWITCH_MODEL or not is_on(element):
                continue
            a, b = signal_nodes(element)
            ra, rb = root(a), root(b)
            if a not in inner:
                anchored.add(rb)
            if b not in inner:
                anchored.add(ra)
            if a in inner and b in inner and ra != rb:
                parent[ra] = rb
        for element in chosen:
            for node in inner & set(element.nodes):
                if root(node) not in {root(net) for net in anchored}:
                    raise NetlistError(f"{other.name}: load net {node} has no DC path in {phase}")

        def rename(node):
            if node in ports:
                return ports[node]
            if node in inner:
                return f"{other.name}_{node}"
            return QUIET_NET

        for element in sorted(chosen, key=other.circuit.elements.index):
            lines.append(element.text(name=f"x{other.name}_{element.name[1:]}",
                                      nodes=[rename(node) for node in element.nodes]))
    return lines

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


@dataclass
class Bench:
    header: Path
    netlist: Path
    folder: Path
    fclk: float
    top: Subckt
    integrators: dict
    capacitor_models: list
    stimulus_params: list
    stimulus: dict

    def top_element(self, model):
        found = [element for element in self.top.elements if element.model == model]
        if len(found) != 1:
            raise NetlistError(f"{TOP.name}: expected one {model} instance, found {len(found)}")
        return found[0]

    def stimulus_line(self, name):
        if name not in self.stimulus:
            raise NetlistError(f"{STIMULUS.name}: no {name} line")
        return self.stimulus[name]


def drives_output(bench, dut):
    return {dut.nets[port] for port in dut.outputs} <= set(bench.top.ports)


def check_names(bench, dut, probed):
    reserved = set(bench.top.ports) | {node for element in bench.top.elements for node in element.nodes}
    for line in bench.stimulus.values():
        reserved.update(stimulus_nodes(line))
    if probed:
        reserved.update(f"{dut.nets[port]}_ota" for port in dut.outputs)
        reserved.update(("sense_half", "sense_mean", "sense_shift", "sense_pin"))
    clash = dut_internal_nets(dut) & reserved
    if clash:
        raise NetlistError(f"{dut.name}: inner nets {', '.join(sorted(clash))} clash with bench nets")


def common_lines(bench, dut, phase, title, probed):
    check_names(bench, dut, probed)
    others = [bench.integrators[name] for name in INTEGRATORS if name != dut.name]
    wires = [element.text() for element in bench.top.elements
             if element.model == "cparasitic" and set(element.nodes) <= FIXED_NETS]
    lines = [
        title,
        f".include {bench.header}",
        f".include {bench.netlist}",
        f".include {CAPACITORS}",
        f".include {CAPACITOR_LOADS}",
        f".include {ADC_LOAD}",
        *bench.stimulus_params,
        "",
        "* supply, reference and bias",
        "vsupply vdd 0 {vdd}",
        bench.stimulus_line("vground"),
        bench.stimulus_line("vbench"),
        bench.stimulus_line("ireference"),
        bench.top_element("bias").text(),
        *wires,
        "",
        f"* {dut.name}",
        *dut_lines(dut, probed),
        "",
        f"* loads of the other integrators in {phase}",
        *load_lines(dut, others, phase, bench.capacitor_models),
    ]
    if drives_output(bench, dut):
        lines += ["", "* ADC sampling load", bench.stimulus_line("vref"), bench.stimulus_line("xadc")]
    return lines


def probe_lines(driven):
    """Series voltage and shunt current sources at each output, all idle."""
    lines = []
    for side, net in zip("pn", driven):
        lines += [f"vprobe{side} {net} {net}_ota dc 0 ac 0", f"iprobe{side} 0 {net} dc 0 ac 0"]
    return lines


def injection_lines(driven, sweep=SWEEP):
    """Control lines of the four sweeps, each written to RUN.data."""
    columns = [f"v({driven[0]})", f"v({driven[0]}_ota)", f"v({driven[1]})", f"v({driven[1]}_ota)",
               "i(vprobep)", "i(vproben)"]
    lines = ["", "save " + " ".join(columns)]
    for run, sources in INJECTIONS.items():
        lines += ["", f"* {run.replace('_', ' ')} injection"]
        for source, (magnitude, angle) in sources.items():
            lines += [f"alter @{source}[acmag]={magnitude}", f"alter @{source}[acphase]={angle}"]
        lines += [f"ac {sweep}",
                  f"wrdata {run}.data " + " ".join(f"real({c}) imag({c})" for c in columns)]
    return lines


def loop_deck(bench, dut, phase, sample):
    driven = [dut.nets[port] for port in dut.outputs]
    lines = common_lines(bench, dut, phase, f"loops {dut.name} loop gain in {phase}", True)

    high = clock_high(phase)
    lines += ["", f"* clocks held in {phase}"]
    lines += [f"v{net} {net} vss {{vdd}}" if net in high else f"v{net} {net} vss 0" for net in CLOCK_NETS]
    if drives_output(bench, dut):
        levels = {"vtrack": phase == "p1", "vtrackb": phase != "p1",
                  "vreset": phase == "p2", "vresetb": phase != "p2"}
        for name, on in levels.items():
            node = stimulus_nodes(bench.stimulus_line(name))[0]
            lines.append(f"{name} {node} vss {'{vdd}' if on else 0}")

    lines += ["", "* loop break at each OTA output", *probe_lines(driven)]

    # The summing and CMFB nodes see only capacitors and open switches, so they
    # are pinned at DC through 1 MH, which is open from well below crossover.
    lines += ["", "* DC pins"]
    for element in dut.integrating:
        a, b = (dut.nets.get(node, node) for node in element.nodes[:2])
        lines.append(f"lpin_{element.name} {a} {b} {PIN_HENRY:g}")

    # The sense capacitors are pinned as a pair, from the output common mode,
    # so that the differential output stays free at DC and takes the OTA
    # offset. The pin follows vcm - vbcm during the iterations, which keeps the
    # ota_ab balanced, and adds the deviation that the clocked run showed.
    vcm, vbcm = (deck_net(dut.nets[node], set(driven)) if node in dut.nets else node
                 for node in dut.cmfb.nodes[5:7])
    lines += [f"esensep sense_half {vbcm} {driven[0]} vss 0.5",
              f"esensen sense_mean sense_half {driven[1]} vss 0.5",
              f"esensec sense_shift sense_mean vss {vcm} 1",
              f"vsense sense_shift sense_pin dc {sample.deviation(vcm, vbcm):.6f}",
              f"lsense sense_pin {dut.control} {PIN_HENRY:g}"]

    # The clocked run's state at the end of the phase steers the ota_ab and
    # the bias generator away from their zero-current solutions.
    inputs = dut.inputs
    lines += ["", ".nodeset", *(f"+ v({net})={volts:.6f}" for net, volts in sample.state.items()),
              ".option reltol=1e-4", "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "", "op"]
    probes = {"outp": driven[0], "outn": driven[1], "inp": inputs[0], "inn": inputs[1],
              "cmc": dut.control, "vcm": "vcm", "vbcm": vbcm}
    for name, net in probes.items():
        lines.append(f"let op_{name} = v({net})")
    names = [f"op_{name}" for name in probes]
    devices = QUIESCENT_DEVICES.get(dut.ota.model)
    if devices:
        terms = " + ".join(f"abs(@n.{dut.ota.name}.{device}.nsg13_hv_pmos[ids])" for device in devices)
        lines.append(f"let op_iq = {terms}")
        names.append("op_iq")
    lines.append("print " + " ".join(names))

    lines += injection_lines(driven)
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), names


def sample_instants(fclk):
    """Per phase, instants DRIFT_PERIODS before and in the last period, ahead of the falling edge."""
    period = 1.0 / fclk
    return {phase: tuple((SETTLE_PERIODS - 1 - lag + edge) * period - SAMPLE_LEAD for lag in (DRIFT_PERIODS, 0))
            for phase, edge in (("p1", 0.5), ("p2", 1.0))}


def inner_nets(path, model):
    """Nets of a cell in the netlist that signoff writes, other than its ports."""
    cell = read_subckt(path, model)
    inner = []
    for element in cell.elements:
        for node in element.nodes:
            if node not in cell.ports and node not in inner:
                inner.append(node)
    return inner


def state_nets(bench, dut):
    """Nets whose clocked values seed the operating point of each loop case."""
    driven = [dut.nets[port] for port in dut.outputs]
    nets = [*driven, *dut.inputs, dut.control]
    bias = bench.top_element("bias")
    for instance, model in ((dut.ota.name, dut.ota.model), (bias.name, bias.model)):
        nets += [f"{instance}.{node}" for node in inner_nets(bench.netlist, model)]
    nets += [net for net in bias.nodes if net not in ("vdd", "vss") and net not in nets]
    for node in dut.cmfb.nodes[5:7]:
        net = deck_net(dut.nets[node], set(driven)) if node in dut.nets else node
        if net not in nets:
            nets.append(net)
    return nets


def running_state_lines(bench, dut):
    """.ic and .param lines that hold the floating nodes of the clocked run at t = 0, the end of a p2.

    The summing nodes and the outputs sit at vdd/2, cmc at vbcm and the
    class-AB output gates at their replicas' levels, which the deck reads from
    a first operating point (start_reads). The clock phases sit at their p2
    levels, and the ADC capacitors at vref.
    """
    driven = [dut.nets[port] for port in dut.outputs]
    gates = OUTPUT_GATES.get(dut.ota.model, {})
    replicas = sorted(set(gates.values()))
    lines = [".option noopiter", f".param cmc_start = {CMC_GUESS}",
             *(f".param {replica}_start = {REPLICA_GUESS[replica]}" for replica in replicas), ""]
    held = {net: "{vdd / 2}" for net in (*dut.inputs, *driven)}
    held[dut.control] = "{cmc_start}"
    held.update({f"{dut.ota.name}.{gate}": f"{{{replica}_start}}" for gate, replica in gates.items()})
    lines.append(".ic " + " ".join(f"v({net})={level}" for net, level in held.items()))
    high = clock_high("p2")
    lines.append(".ic " + " ".join(f"v({net})={{vdd}}" if net in high else f"v({net})=0" for net in CLOCK_NETS))
    if drives_output(bench, dut):
        adc = bench.stimulus_line("xadc").split()[0].lower()
        lines.append(f".ic v({adc}.adcp)={{vdd / 2}} v({adc}.adcn)={{vdd / 2}}")
    return lines


def start_reads(dut, vbcm):
    """Control lines that read the held levels from a first operating point and reset the deck with them."""
    reads = {"cmc_start": vbcm}
    gates = OUTPUT_GATES.get(dut.ota.model, {})
    reads.update({f"{replica}_start": f"{dut.ota.name}.{replica}" for replica in sorted(set(gates.values()))})
    lines = ["tran 1n 1n"]
    for name, net in reads.items():
        lines += [f"let {name}_read = v({net})[0]", f"alterparam {name} = $&{name}_read"]
    return lines + ["reset"]


def clocked_deck(bench, dut):
    driven = [dut.nets[port] for port in dut.outputs]
    lines = common_lines(bench, dut, "p2", f"loops {dut.name} clocked common mode", False)
    lines += ["", "* clock as in the whole-filter stimulus", bench.stimulus_line("vclock"),
              bench.stimulus_line("rclock")]
    if drives_output(bench, dut):
        lines += [bench.stimulus_line(name) for name in ("vtrack", "vtrackb", "vreset", "vresetb")]
    lines += [bench.top_element("clkgen").text()]

    # The summing and CMFB nodes have no DC path of their own, so the run
    # starts from the running state, as the whole-filter benches do: the
    # supply is up, and the operating point holds the floating nodes where the
    # design keeps them and releases them at t = 0.
    vbcm = deck_net(dut.nets[dut.cmfb.nodes[6]], set(driven)) if dut.cmfb.nodes[6] in dut.nets else dut.cmfb.nodes[6]
    lines += ["", "* running state at t = 0", *running_state_lines(bench, dut)]
    stop = SETTLE_PERIODS / bench.fclk + 20e-9
    nets = state_nets(bench, dut)
    # gear at trtol 20, which moves no state by more than 0.06 mV; the
    # trapezoidal rule stopped at ff_cold (doc/notes/loops.md section 3)
    lines += ["", ".option method=gear reltol=1e-4 trtol=20", "", ".control", "set num_threads=1", "",
              "* levels of the running state from a first operating point", *start_reads(dut, vbcm), "",
              "save " + " ".join(f"v({net})" for net in nets),
              f"tran 2n {stop:.6g} 0 10n",
              f"wrdata clocked.data v({driven[0]}) v({driven[1]}) v({dut.control})"]
    names = []
    for phase, (_, instant) in sample_instants(bench.fclk).items():
        for k, net in enumerate(nets):
            names.append(f"state_{phase}_{k}")
            lines.append(f"meas tran {names[-1]} find v({net}) at={instant:.9g}")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), nets, names

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def spiceinit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {pdk / model}.osdi" for model in models),
                      f"setcs sourcepath = ( $sourcepath '{ROOT}' )", ""])


class Runner:
    def __init__(self, workers=WORKERS):
        self.slots = threading.Semaphore(workers)

    def run(self, folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(deck)
        log = folder / "run.log"
        with self.slots, open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        check_log(text, result.returncode, folder.name)
        return text


@dataclass
class Case:
    values: dict
    margins: dict


def loop_case(bench, runner, dut, phase, sample):
    deck, names = loop_deck(bench, dut, phase, sample)
    folder = bench.folder / f"{dut.name}_{phase}"
    text = runner.run(folder, deck)
    if re.search(r"transient op started", text, re.IGNORECASE):
        raise SimulationError(f"{folder.name}: no operating point, only a transient one")
    values = read_values(text, names)
    margins = {}
    for mode in MODES:
        frequency, voltage_run = read_sweep(folder / f"{mode}_voltage.data")
        current_frequency, current_run = read_sweep(folder / f"{mode}_current.data")
        if not np.array_equal(frequency, current_frequency):
            raise SimulationError(f"{folder.name}: {mode} sweeps differ in frequency")
        try:
            margins[mode] = phase_margin(frequency, loop_gain(voltage_run, current_run, mode))
        except LoopError as error:
            raise LoopError(f"{dut.name} {mode} in {phase}: {error}") from error
    return Case(values, margins)


@dataclass
class Sample:
    common: float
    sense: float
    state: dict

    def deviation(self, vcm, vbcm):
        """Settled sense-capacitor voltage less the refresh level vcm - vbcm."""
        return self.sense - (self.state[vcm] - self.state[vbcm])


def clocked_samples(bench, runner, dut):
    folder = bench.folder / f"{dut.name}_clocked"
    deck, nets, names = clocked_deck(bench, dut)
    text = runner.run(folder, deck)
    check_start(text, folder.name)
    values = read_values(text, names)
    time, (positive, negative, control) = read_wrdata(folder / "clocked.data", 3)
    samples = {}
    for phase, instants in sample_instants(bench.fclk).items():
        common = np.interp(instants, time, 0.5 * (positive + negative))
        if abs(common[1] - common[0]) > SETTLE_DRIFT:
            raise LoopError(f"{dut.name}: clocked common mode still moves {1e3 * (common[1] - common[0]):.2f} mV "
                            f"over the last {DRIFT_PERIODS} periods in {phase}")
        sense = float(np.interp(instants[1], time, 0.5 * (positive + negative) - control))
        state = {net: values[f"state_{phase}_{k}"] for k, net in enumerate(nets)}
        samples[phase] = Sample(float(common[1]), sense, state)
    return samples


def measure_integrator(bench, runner, dut, pool):
    samples = clocked_samples(bench, runner, dut)
    late = pool.submit(loop_case, bench, runner, dut, "p1", samples["p1"])
    cases = {"p2": loop_case(bench, runner, dut, "p2", samples["p2"])}
    cases["p1"] = late.result()

    figures = {}
    for phase in PHASES:
        values = cases[phase].values
        common = 0.5 * (values["op_outp"] + values["op_outn"])
        clocked, sense = samples[phase].common, samples[phase].sense
        if abs(common - clocked) > CM_TOLERANCE:
            raise LoopError(f"{dut.name} in {phase}: operating-point common mode {common:.4f} V is "
                            f"{1e3 * (common - clocked):.1f} mV from the clocked run's {clocked:.4f} V")
        figures[f"ocm_{dut.short}_{phase}_mv"] = 1e3 * (common - clocked)
        figures[f"sense_{dut.short}_{phase}_mv"] = 1e3 * (sense - (values["op_vcm"] - values["op_vbcm"]))
        for mode in MODES:
            margin = cases[phase].margins[mode]
            figures[f"pm_{dut.short}_{mode}_{phase}_deg"] = margin.margin_deg
            figures[f"fc_{dut.short}_{mode}_{phase}_mhz"] = margin.crossover_hz / 1e6
    for mode in MODES:
        figures[f"pm_{dut.short}_{mode}_deg"] = worst(cases[phase].margins[mode] for phase in PHASES).margin_deg
    if "op_iq" in cases["p1"].values:
        figures[f"iq_{dut.short}_ua"] = 1e6 * cases["p1"].values["op_iq"]
    return figures


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise MeasureError(f"{name} names a missing file {path}")
    return path


def open_bench():
    header, netlist = environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    try:
        fclk = float(os.environ.get("SIGNOFF_FCLK", ""))
    except ValueError as error:
        raise MeasureError("SIGNOFF_FCLK is not a number") from error
    top = read_subckt(TOP, "morel_ladder")
    capacitor_models = subckt_names(CAPACITORS) + subckt_names(CAPACITOR_LOADS)
    integrators = {name: build_integrator(name, top, capacitor_models) for name in INTEGRATORS}
    params, stimulus = read_stimulus()
    return Bench(header, netlist, folder, fclk, top, integrators, capacitor_models, params, stimulus)


def measured_integrators(header):
    """Every integrator at a corner; in a mismatch sample only the class-AB one,
    because its loop is the only one that a row judges over mismatch."""
    if "_mismatch" in header.read_text():
        return ("integ3",)
    return INTEGRATORS


def main():
    try:
        bench = open_bench()
        runner = Runner()
        figures = {}
        names = measured_integrators(bench.header)
        with ThreadPoolExecutor(max_workers=2 * len(names)) as pool:
            jobs = [pool.submit(measure_integrator, bench, runner, bench.integrators[name], pool)
                    for name in names]
            for job in jobs:
                figures.update(job.result())
    except MeasureError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
