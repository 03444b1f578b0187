# ==============================================================================
# test_loops.py  loop gain and phase margin against known loops
# ==============================================================================
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loops
from measure.spectrum import MeasureError

FREQUENCY = np.logspace(3, 9, 241)


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    crossover = brentq(lambda f: abs(two_pole(gain, first, second, f)) - 1, 1e3, 1e9)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("first, second", [
    (1e3, 30e6),      # second pole above crossover
    (30e6, 1e3),
    (1e3, 300e3),     # second pole below crossover
    (300e3, 1e3),
])
def test_two_pole_margin(first, second):
    crossover, margin = two_pole_margin(1e4, first, second)
    result = loops.phase_margin(FREQUENCY, two_pole(1e4, first, second))
    assert result.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.2)


def test_margins_differ_between_the_two_cases():
    high = loops.phase_margin(FREQUENCY, two_pole(1e4, 1e3, 30e6)).margin_deg
    low = loops.phase_margin(FREQUENCY, two_pole(1e4, 1e3, 300e3)).margin_deg
    assert high > 65 and low < 20


def test_phase_beyond_180_degrees_gives_a_negative_margin():
    gain = two_pole(1e4, 1e3, 1e6) * np.exp(-2j * np.pi * FREQUENCY * 200e-9)
    assert loops.phase_margin(FREQUENCY, gain).margin_deg < 0


def test_positive_feedback_at_low_frequency_does_not_pass():
    assert loops.phase_margin(FREQUENCY, -two_pole(1e4, 1e3, 30e6)).margin_deg < 10


@pytest.mark.parametrize("gain", [
    0.5 / (1 + 1j * FREQUENCY / 1e6),
    np.full(FREQUENCY.size, 1e3 + 0j),
])
def test_no_crossover_fails(gain):
    with pytest.raises(loops.LoopError):
        loops.phase_margin(FREQUENCY, gain)


def test_non_finite_gain_fails():
    gain = two_pole(1e4, 1e3, 30e6)
    gain[100] = np.nan
    with pytest.raises(loops.LoopError):
        loops.phase_margin(FREQUENCY, gain)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_phase_is_picked_in_either_order(order):
    margins = [loops.Margin(2e6, 71.0), loops.Margin(5e6, 58.5)]
    picked = loops.worst(margins[k] for k in order)
    assert picked.margin_deg == 58.5 and picked.crossover_hz == 5e6

# ------------------------------------------------------------------------------
# Loop gain from the two injections
# ------------------------------------------------------------------------------


def injected(conductance_dm, conductance_cm, driver, load, voltages, currents):
    """Node voltages and driver currents of a differential transconductor loop.

    Each driver pushes -(gd vd + gc vc) into its node, with vd and vc the half
    difference and the mean of the load-side voltages. The series sources sit
    between driver (o) and load (n), the shunt sources inject into the load.
    """
    result = {name: np.zeros(FREQUENCY.size, dtype=complex) for name in loops.QUANTITIES}
    for k in range(FREQUENCY.size):
        gd, gc, yo, yl = conductance_dm[k], conductance_cm[k], driver[k], load[k]
        # unknowns: vo_p, vo_n, vn_p, vn_n
        matrix = np.array([
            [-1, 0, 1, 0],
            [0, -1, 0, 1],
            [-yo, 0, -yl - gd / 2 - gc / 2, gd / 2 - gc / 2],
            [0, -yo, -gc / 2 + gd / 2, -yl - gd / 2 - gc / 2],
        ], dtype=complex)
        rhs = np.array([voltages[0], voltages[1], -currents[0], -currents[1]], dtype=complex)
        vo_p, vo_n, vn_p, vn_n = np.linalg.solve(matrix, rhs)
        result["drivep"][k], result["driven"][k] = vo_p, vo_n
        result["loadp"][k], result["loadn"][k] = vn_p, vn_n
        result["currentp"][k] = currents[0] - yl * vn_p
        result["currentn"][k] = currents[1] - yl * vn_n
    return result


def model():
    omega = 2j * np.pi * FREQUENCY
    conductance_dm = 1e-3 / (1 + FREQUENCY / 50e6 * 1j)
    conductance_cm = 0.4e-3 / (1 + FREQUENCY / 20e6 * 1j)
    driver = 1 / 5e6 + omega * 0.3e-12
    load = 1 / 20e6 + omega * 2e-12
    return conductance_dm, conductance_cm, driver, load


@pytest.mark.parametrize("mode, signs", [("dm", (1, -1)), ("cm", (1, 1))])
def test_loop_gain_of_a_known_transconductor_loop(mode, signs):
    conductance_dm, conductance_cm, driver, load = model()
    voltage_run = injected(conductance_dm, conductance_cm, driver, load, signs, (0, 0))
    current_run = injected(conductance_dm, conductance_cm, driver, load, (0, 0), signs)
    expected = (conductance_dm if mode == "dm" else conductance_cm) / (driver + load)
    result = loops.loop_gain(voltage_run, current_run, mode)
    np.testing.assert_allclose(result, expected, rtol=1e-9)


def test_voltage_ratio_alone_is_not_the_loop_gain():
    conductance_dm, conductance_cm, driver, load = model()
    voltage_run = injected(conductance_dm, conductance_cm, driver, load, (1, -1), (0, 0))
    expected = conductance_dm / (driver + load)
    voltage_ratio = -(voltage_run["drivep"] - voltage_run["driven"]) / (
        voltage_run["loadp"] - voltage_run["loadn"])
    assert np.max(np.abs(voltage_ratio / expected - 1)) > 0.1


def test_unknown_loop_fails():
    conductance_dm, conductance_cm, driver, load = model()
    run = injected(conductance_dm, conductance_cm, driver, load, (1, 1), (0, 0))
    with pytest.raises(loops.LoopError):
        loops.loop_gain(run, run, "xm")

# ------------------------------------------------------------------------------
# Single-stage circuit in ngspice
# ------------------------------------------------------------------------------

STAGE = {"gd": 1e-3, "gc": 0.3e-3, "ro": 10e6, "co": 0.2e-12, "cl": 2e-12, "cf": 1e-12,
         "cin": 1e-12, "rin": 1e12}


def stage_deck():
    s = STAGE
    lines = ["single-stage differential loop",
             f"gdp outp_ota 0 sp sn {s['gd'] / 2:g}", f"gdn outn_ota 0 sn sp {s['gd'] / 2:g}",
             f"gcp1 outp_ota 0 sp 0 {s['gc'] / 2:g}", f"gcp2 outp_ota 0 sn 0 {s['gc'] / 2:g}",
             f"gcn1 outn_ota 0 sp 0 {s['gc'] / 2:g}", f"gcn2 outn_ota 0 sn 0 {s['gc'] / 2:g}"]
    for side in "pn":
        lines += [f"ro{side} out{side}_ota 0 {s['ro']:g}", f"co{side} out{side}_ota 0 {s['co']:g}",
                  f"cl{side} out{side} 0 {s['cl']:g}", f"cf{side} out{side} s{side} {s['cf']:g}",
                  f"cin{side} s{side} 0 {s['cin']:g}", f"rin{side} s{side} 0 {s['rin']:g}"]
    lines += loops.probe_lines(("outp", "outn"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += loops.injection_lines(("outp", "outn"), "dec 20 1k 1g")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stage_loop_gain(frequency, mode):
    s = STAGE
    omega = 2j * np.pi * frequency
    feedback, ground = omega * s["cf"], omega * s["cin"] + 1 / s["rin"]
    node = 1 / s["ro"] + omega * (s["co"] + s["cl"]) + feedback * ground / (feedback + ground)
    return s["gd" if mode == "dm" else "gc"] * feedback / (feedback + ground) / node


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("mode", loops.MODES)
def test_single_stage_circuit_in_ngspice(tmp_path, mode):
    (tmp_path / "stage.sp").write_text(stage_deck())
    subprocess.run(["ngspice", "-b", "stage.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, voltage_run = loops.read_sweep(tmp_path / f"{mode}_voltage.data")
    _, current_run = loops.read_sweep(tmp_path / f"{mode}_current.data")
    measured = loops.loop_gain(voltage_run, current_run, mode)
    expected = stage_loop_gain(frequency, mode)
    np.testing.assert_allclose(measured, expected, rtol=1e-4)
    result = loops.phase_margin(frequency, measured)
    assert result.margin_deg == pytest.approx(loops.phase_margin(frequency, expected).margin_deg, abs=0.05)
    assert 80 < result.margin_deg < 95

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------


def write_sweep(path, rows=5, columns=13):
    data = np.column_stack([np.logspace(3, 6, rows)] + [np.ones(rows)] * (columns - 1))
    header = " ".join(["frequency"] + [f"c{k}" for k in range(columns - 1)])
    np.savetxt(path, data, header=header, comments="")


def test_sweep_is_read(tmp_path):
    write_sweep(tmp_path / "run.data")
    frequency, values = loops.read_sweep(tmp_path / "run.data")
    assert frequency.size == 5 and set(values) == set(loops.QUANTITIES)
    assert values["loadp"][0] == 1 + 1j


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        loops.read_sweep(tmp_path / "absent.data")


@pytest.mark.parametrize("text", [
    "",
    "frequency a b\n1e3 1 2\n1e4 x 3\n",
    "frequency a b\n1e3 1 2\n1e4 2 3\n",
    "frequency\n" + "1e3 " + " ".join(["nan"] * 12) + "\n1e4 " + " ".join(["1"] * 12) + "\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "run.data").write_text(text)
    with pytest.raises(MeasureError):
        loops.read_sweep(tmp_path / "run.data")


def test_truncated_sweep_fails(tmp_path):
    write_sweep(tmp_path / "run.data", columns=11)
    with pytest.raises(MeasureError):
        loops.read_sweep(tmp_path / "run.data")


def test_values_are_read_and_a_missing_one_fails():
    text = "op_outp = 1.6511e+00\nop_cmc = 8.2e-01\n"
    assert loops.read_values(text, ["op_outp"])["op_cmc"] == pytest.approx(0.82)
    with pytest.raises(MeasureError):
        loops.read_values(text, ["op_outp", "op_iq"])


@pytest.mark.parametrize("text, code", [
    ("Error: unknown subckt: xota\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("ac simulation(s) aborted\n", 0),
    ("No. of Data Rows : 241\n", 1),
])
def test_failed_simulation_is_caught(text, code):
    with pytest.raises(MeasureError):
        loops.check_log(text, code, "case")


def test_clean_log_passes():
    loops.check_log("Warning: redefinition of .subckt tgate, ignored\nNo. of Data Rows : 241\n", 0, "case")


@pytest.mark.parametrize("line", [
    "Warning : IC on non-existent node - xota.gpp, ignored",
    "Note: Starting transient op started",
])
def test_dropped_hold_or_transient_operating_point_fails_the_clocked_run(line):
    with pytest.raises(loops.SimulationError):
        loops.check_start(f"Circuit: x\n{line}\nDone\n", "integ3_clocked")
    loops.check_start("Circuit: x\nDone\n", "integ3_clocked")

# ------------------------------------------------------------------------------
# Integrator text
# ------------------------------------------------------------------------------


def edited_integrator(tmp_path, monkeypatch, old, new):
    text = (loops.CIRCUITS / "integ1.spice").read_text()
    assert old in text
    (tmp_path / "integ1.spice").write_text(text.replace(old, new))
    monkeypatch.setattr(loops, "CIRCUITS", tmp_path)
    top = loops.read_subckt(loops.TOP, "morel_ladder")
    return loops.build_integrator("integ1", top, loops.subckt_names(loops.CAPACITORS) + loops.subckt_names(loops.CAPACITOR_LOADS))


def test_project_integrators_have_the_expected_form():
    top = loops.read_subckt(loops.TOP, "morel_ladder")
    models = loops.subckt_names(loops.CAPACITORS) + loops.subckt_names(loops.CAPACITOR_LOADS)
    for name in loops.INTEGRATORS:
        integrator = loops.build_integrator(name, top, models)
        assert len(integrator.integrating) == 2


def test_drawn_integrator_takes_its_net_loads(tmp_path, monkeypatch):
    top = loops.read_subckt(loops.TOP, "morel_ladder")
    models = loops.subckt_names(loops.CAPACITORS) + loops.subckt_names(loops.CAPACITOR_LOADS)
    integrator = loops.build_integrator("integ3", top, models)
    loads = {e.nodes[0]: e.params for e in integrator.circuit.elements if e.model == "cparasitic"}
    assert loads["sump"] == ["c=258f"] and loads["cmc"] == ["c=169f"]

    bad = tmp_path / "integ3_loads.spice"
    bad.write_text(".subckt integ3_loads\nxr sump vss rppd w=1u l=1u\n.ends integ3_loads\n")
    monkeypatch.setitem(loops.NET_LOADS, "integ3", bad)
    with pytest.raises(loops.NetlistError, match="more than cparasitic"):
        loops.build_integrator("integ3", top, models)


@pytest.mark.parametrize("old, new", [
    ("xota  vdd vss sumn sump v1p v1n cmc vbn vbnc vbp vbpc ota_fc\n", ""),
    ("xcmfb vdd vss v1p v1n cmc", "xcmfb vdd vss v1p v1n cmx"),
    ("xcip sump v1p vss ci1_est\n", ""),
    ("xwsp sump vss cparasitic c=5f", "rwsp sump vss 1k"),
    (".ends integ1", ""),
])
def test_integrator_of_unexpected_form_fails(tmp_path, monkeypatch, old, new):
    with pytest.raises(loops.NetlistError):
        edited_integrator(tmp_path, monkeypatch, old, new)


def test_mismatch_sample_measures_the_class_ab_integrator_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOShv.lib mos_ss_mismatch\n.option seed=2\n")
    assert loops.measured_integrators(header) == ("integ3",)
    header.write_text(".lib cornerMOShv.lib mos_ss\n.option seed=1\n")
    assert loops.measured_integrators(header) == ("integ1", "integ2", "integ3")


def test_cmfb_reference_reaches_the_deck_as_vbcm():
    # a reference mapped to the quiet net would regulate every output to vbn's level above vcm
    top = loops.read_subckt(loops.TOP, "morel_ladder")
    models = loops.subckt_names(loops.CAPACITORS) + loops.subckt_names(loops.CAPACITOR_LOADS)
    for name in loops.INTEGRATORS:
        integrator = loops.build_integrator(name, top, models)
        line = next(text for text in loops.dut_lines(integrator, False) if " cmfb_sc" in text)
        assert line.split()[7] == "vbcm", line


# ------------------------------------------------------------------------------
# Clocked deck
# ------------------------------------------------------------------------------


def schematic_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((loops.CIRCUITS / f"{cell}.spice").read_text()
                               for cell in ("bias", "ota_fc", "ota_ab")))
    top = loops.read_subckt(loops.TOP, "morel_ladder")
    models = loops.subckt_names(loops.CAPACITORS) + loops.subckt_names(loops.CAPACITOR_LOADS)
    integrators = {name: loops.build_integrator(name, top, models) for name in loops.INTEGRATORS}
    params, stimulus = loops.read_stimulus()
    return loops.Bench(tmp_path / "header.spice", netlist, tmp_path, 640e3, top, integrators, models,
                       params, stimulus)


def ic_levels(deck):
    levels = {}
    for line in deck.splitlines():
        if line.startswith(".ic "):
            levels.update(re.findall(r"v\((\S+?)\)=(\{[^}]*\}|\S+)", line))
    return levels


@pytest.mark.parametrize("name", loops.INTEGRATORS)
def test_clocked_deck_starts_from_the_running_state(tmp_path, name):
    bench = schematic_bench(tmp_path)
    dut = bench.integrators[name]
    deck, nets, names = loops.clocked_deck(bench, dut)
    lines = deck.splitlines()
    assert "vsupply vdd 0 {vdd}" in lines and ".option noopiter" in lines
    assert not any(" uic" in line for line in lines)

    levels = ic_levels(deck)
    outputs = [dut.nets[port] for port in dut.outputs]
    for net in (*dut.inputs, *outputs):
        assert levels.pop(net) == "{vdd / 2}", net
    assert levels.pop(dut.control) == "{cmc_start}"
    for net in loops.CLOCK_NETS:
        assert levels.pop(net) == ("{vdd}" if net in loops.clock_high("p2") else "0"), net
    reads = {"cmc_start": "vbcm"}
    if name == "integ3":
        # class-AB gates at their replicas, ADC capacitors at vref
        for gate, replica in (("gpp", "rp"), ("gpn", "rp"), ("gnp", "rn"), ("gnn", "rn")):
            assert levels.pop(f"xota.{gate}") == f"{{{replica}_start}}"
            reads[f"{replica}_start"] = f"xota.{replica}"
        assert levels.pop("xadc.adcp") == levels.pop("xadc.adcn") == "{vdd / 2}"
    assert not levels

    # each held level is read from a first operating point before the clocked run
    first, reset, run = lines.index("tran 1n 1n"), lines.index("reset"), lines.index(
        next(line for line in lines if line.startswith("tran 2n")))
    assert first < reset < run
    for param, net in reads.items():
        assert f"let {param}_read = v({net})[0]" in lines[first:reset]
        assert f"alterparam {param} = $&{param}_read" in lines[first:reset]
        assert any(line.startswith(f".param {param} = ") for line in lines)
    assert float(lines[run].split()[2]) == pytest.approx(loops.SETTLE_PERIODS / 640e3 + 20e-9)
    assert len(names) == 2 * len(nets)
