# ==============================================================================
# blocks.py  OTA, MIM and noise-model runs at one corner
# ==============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from measure.loops import (CAPACITORS, CAPACITOR_LOADS, CIRCUITS, INTEGRATORS, PHASES, Element, Runner, SimulationError,
                           logical_lines, measure_integrator, open_bench, read_values)
from measure.spectrum import MeasureError
from model.circuit import ModelError, Ota

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

WORKERS = 2
BOLTZMANN = 1.380649e-23

# static error, differential output swept in two halves from zero
SWEEP_LIMIT_V = 1.2
SWEEP_STEP_V = 0.02
FIT_LIMIT_V = 1.0
FIT_MIN_POINTS = 8
SWING_GAIN_DB = 60.0

# input-referred noise, dec 20 puts 10 Hz, 100 Hz and 1 MHz on the grid
NOISE_SWEEP = "dec 20 1 100meg"
# The slew step's first time point stopped with "timestep too small" in the
# bias at tt and 125 C with the first set, and at ss and 125 C with the
# second. Each set is tried in turn, and the slew rate, read from 10% to 90%
# of the step, does not depend on them. At tt and -40 C, which no row uses,
# none of them finds an operating point.
SLEW_OPTIONS = ("method=gear reltol=1e-4", "method=gear reltol=1e-4 gmin=1e-10", "reltol=1e-3")

# input error per volt of output below which the sweep cannot resolve the gain
RESOLVED_ERROR = 1e-6
WHITE_HZ = 1e6
WHITE_SPAN_HZ = (300e3, 3e6)
WHITE_AGREEMENT = 0.3
FLICKER_BAND_HZ = (10.0, 100.0)

# large step on the input capacitors, rising then falling
STEP_V = 2.0
EDGE_S = 2e-9
RISE_AT_S = 200e-9
FALL_AT_S = 3.2e-6
STOP_S = 6.2e-6
TRAN_STEP_S = 0.5e-9
SLEW_WINDOW_S = 5e-9
STEP_TOLERANCE = 0.2
BIAS_GUESS = "v(vbnc)=1.3 v(vbp)={vdd-0.95}"

# unit MIM cell, 1.5 fF/um2 over 156.25 um2 and 0.04 fF/um over 50 um
MIM_HZ = 1e6
MIM_NOMINAL_F = 1.5e-15 * 156.25 + 0.04e-15 * 50

# noise of the switches and resistors against 4kTR and kT/C
TGATE_LEVELS_V = (0.9, 1.65, 2.4)
TGATE_LOAD_F = 1e-12
CHECK_HZ = 1e3
CHECK_TOLERANCE = 0.2
TGATE_SWEEP = "dec 10 1 100g"
RESISTOR_SWEEP = "dec 10 1 1meg"
KIT_RESISTORS = ("rsil", "rhigh", "rppd")


@dataclass(frozen=True)
class Loads:
    feedback: str
    source: str
    load: str
    summing: str
    ratio: float


# each side between nodes {a} and {b}, ratio the input over the feedback capacitance
LOADS = {
    "ota_fc": Loads("{a} {b} cap_cmim w=73u l=73u", "{a} {b} cap_cmim w=36.5u l=36.5u",
                    "{a} {b} cap_cmim w=44.6u l=44.6u", "{a} {b} cparasitic c=5f", 2.0 / 8.0),
    "ota_ab": Loads("{a} {b} vss ci3_est", "{a} {b} cap_cmim w=44.6u l=44.6u",
                    "{a} {b} cap_cmim w=44.6u l=44.6u", "{a} {b} cparasitic c=5f", 3.0 / 8.75),
}

KLU_PATTERN = re.compile(r"using klu", re.IGNORECASE)
TEMP_PATTERN = re.compile(r"^\s*\.temp\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                          re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Blocks:
    otas: dict
    noise_spectra: dict
    mim_scale: float
    noise_check: dict

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


def read_log(folder, names, noise=False):
    """Printed scalars of a deck's run.log, every one present and finite."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ModelError(f"missing log {path}")
    text = path.read_text(errors="replace")
    if noise and KLU_PATTERN.search(text):
        raise ModelError(f"{path}: ran under KLU, whose noise analysis is not trusted")
    if re.search(r"transient op started", text, re.IGNORECASE):
        raise ModelError(f"{path}: no operating point, only a transient one")
    values = read_values(text, [name.lower() for name in names])
    bad = [name for name in names if not math.isfinite(values[name.lower()])]
    if bad:
        raise ModelError(f"{path}: {', '.join(bad)} not finite")
    return {name: values[name.lower()] for name in names}


def read_columns(path, count):
    """The value columns of a wrdata file that holds `count` vectors, each after its scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing data {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"garbled data {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ModelError(f"data {path} has shape {data.shape}, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"data {path} holds a non-finite value")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def header_temperature(header):
    """The .temp of the corner's header, in C."""
    path = Path(header)
    if not path.is_file():
        raise ModelError(f"missing header {path}")
    found = TEMP_PATTERN.findall(path.read_text())
    if len(found) != 1:
        raise ModelError(f"{path.name}: expected one .temp line, found {len(found)}")
    return float(found[0])


def log_interp(frequency, values, at):
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if at < frequency[0] or at > frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(values <= 0):
        raise ModelError("density is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))

# ------------------------------------------------------------------------------
# Static error, swing, noise and slew rate
# ------------------------------------------------------------------------------


def fit_error(vo, vid, limit=FIT_LIMIT_V):
    """e0, error1, e2 and error3 of vid = e0 + error1 vo + e2 vo^2 + error3 vo^3 over |vo| <= limit."""
    vo, vid = np.asarray(vo, float), np.asarray(vid, float)
    if vo.shape != vid.shape:
        raise ModelError("output and input sweeps differ in length")
    if not (np.all(np.isfinite(vo)) and np.all(np.isfinite(vid))):
        raise ModelError("error sweep holds a non-finite value")
    inside = np.abs(vo) <= limit + 1e-9
    if np.count_nonzero(inside) < FIT_MIN_POINTS:
        raise ModelError(f"{np.count_nonzero(inside)} points within +-{limit:g} V, "
                         f"the fit needs {FIT_MIN_POINTS}")
    if np.ptp(vo[inside]) < limit:
        raise ModelError(f"the sweep spans {np.ptp(vo[inside]):.3f} V of the fit's +-{limit:g} V")
    coefficients = np.polynomial.polynomial.polyfit(vo[inside], vid[inside], 3)
    # Beyond 120 dB the input error is below ngspice's vntol of 1 uV over the
    # 1 V span, and its fitted slope is noise of either sign. The model then
    # takes 120 dB, which is the gain the sweep can show.
    if coefficients[1] < -RESOLVED_ERROR:
        raise ModelError(f"error1 = {coefficients[1]:.3e}, the OTA's gain is reversed")
    coefficients[1] = max(coefficients[1], RESOLVED_ERROR)
    return tuple(float(value) for value in coefficients)


def swing(vo, vid, gain_db=SWING_GAIN_DB):
    """Largest |vo| reached from zero on both sides with the slope at or above gain_db."""
    vo, vid = np.asarray(vo, float), np.asarray(vid, float)
    order = np.argsort(vo)
    vo, vid = vo[order], vid[order]
    if vo.size < 3 or np.any(np.diff(vo) <= 0):
        raise ModelError("swing sweep needs three or more distinct output levels")
    slope = np.gradient(vid, vo)
    # a gain beyond the sweep's resolution leaves a slope of noise of either sign
    good = np.abs(slope) <= 10 ** (-gain_db / 20)
    centre = int(np.argmin(np.abs(vo)))
    if not good[centre]:
        raise ModelError(f"gain at {vo[centre]:.3f} V is below {gain_db:g} dB")
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < vo.size - 1 and good[high + 1]:
        high += 1
    return float(min(-vo[low], vo[high]))


def noise_figures(frequency, density):
    """White density (V^2/Hz) and flicker coefficient (V^2) of an input-referred spectrum."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("noise spectrum needs two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("noise spectrum holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies do not rise")
    if np.any(density <= 0):
        raise ModelError("noise density is not positive")

    # Flicker noise is read where white noise is negligible, and its tail is
    # taken off the floor, which still carries it at 300 kHz.
    band = (frequency >= FLICKER_BAND_HZ[0] * (1 - 1e-9)) & (frequency <= FLICKER_BAND_HZ[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise ModelError(f"{np.count_nonzero(band)} points in the flicker band")
    floor = log_interp(frequency, density, WHITE_HZ)
    flicker = float(np.median((density[band] - floor) * frequency[band]))
    if not flicker > 0:
        raise ModelError(f"flicker coefficient {flicker:.3e} is not positive")
    white = floor - flicker / WHITE_HZ
    low, high = (log_interp(frequency, density, at) - flicker / at for at in WHITE_SPAN_HZ)
    if not white > 0 or max(low, high) > (1 + WHITE_AGREEMENT) * min(low, high):
        raise ModelError(f"density less flicker at {WHITE_SPAN_HZ[0]:g} Hz ({low:.3e}) and {WHITE_SPAN_HZ[1]:g} Hz "
                         f"({high:.3e}) differ by more than {100 * WHITE_AGREEMENT:.0f}%, no white floor")
    return white, flicker


def slew_rate(time, vo, steps, window=SLEW_WINDOW_S):
    """Largest |dvo/dt| in V/us within 10% to 90% of each step, the smaller over the steps.

    Each step is (edge start, edge end, next edge), and it runs from the level at
    the edge's start to the level at the next edge. The feedthrough of the edge
    throws the output away from its final level, and the recovery from it is
    faster than slewing (85 V/us for 5 ns in ota_ab at tt), so the band leaves it out.
    """
    time, vo = np.asarray(time, float), np.asarray(vo, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ModelError("slew waveform needs rising time")
    grid = np.arange(time[0], time[-1], TRAN_STEP_S)
    level = np.interp(grid, time, vo)
    span = max(1, int(round(window / TRAN_STEP_S)))
    rate = (level[span:] - level[:-span]) / (span * TRAN_STEP_S)
    rates = []
    for start, end, stop in steps:
        before, final = np.interp([start, stop], time, vo)
        low, high = sorted((before + 0.1 * (final - before), before + 0.9 * (final - before)))
        inside = ((grid[:-span] >= end) & (grid[span:] <= stop)
                  & (level[:-span] >= low) & (level[:-span] <= high)
                  & (level[span:] >= low) & (level[span:] <= high))
        if not np.any(inside):
            raise ModelError(f"no slew window within 10% to 90% of the step at {start * 1e9:.0f} ns")
        rates.append(float(np.max(np.abs(rate[inside]))) / 1e6)
    return min(rates)

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}",
            f".include {CAPACITORS}", f".include {CAPACITOR_LOADS}", ""]


def error_deck(model, header, netlist):
    """The OTA with its output held by a DC loop, for the error sweep and the noise."""
    lines = deck_head(f"model blocks {model} gain sweep and noise", header, netlist) + [
        "vdd      vdd  0 {vdd}",
        "vss      vss  0 0",
        "vddg     vdd  vddg 0",
        "iiref    0    iref {iref}",
        "xbias    vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias",
        f"xdut     vddg vss inp inn outp outn cmc vbn vbnc vbp vbpc {model}",
        "",
        "* lfbp and lfbn close the differential loop at DC only, and vsweep sets the",
        "* differential output. rsensep, rsensen and ebattery stand for the settled",
        "* CMFB, cmc = vbcm + (output common mode - vcm).",
        "vsweep   sweep 0 dc 0",
        "lfbp     outp setp 1e12",
        "esetp    setp inn sweep 0 0.5",
        "lfbn     outn setn 1e12",
        "esetn    setn inp sweep 0 -0.5",
        "vind     drvp drvn dc 0 ac 1",
        "rdrvp    drvp vcm 1e9",
        "rdrvn    drvn vcm 1e9",
        "cdrvp    drvp inp 1u",
        "cdrvn    drvn inn 1u",
        "rsensep  outp cms 1e10",
        "rsensen  outn cms 1e10",
        "ebattery cmc cms vbcm vcm 1",
        "",
        "* bias guesses keep the operating point off the generator's zero-current state",
        f".nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}} {BIAS_GUESS}",
        "",
        "* the noise analysis is wrong under KLU",
        ".option sparse",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* operating point",
        "op",
        "let op_idd_ua = 1e6 * i(vddg)",
        "let op_ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))",
        "print op_idd_ua op_ocm_mv",
        "",
        "* input-referred noise, which refuses to run under a save list",
        f"noise v(outp, outn) vind {NOISE_SWEEP}",
        "setplot previous",
        "wrdata noise.data inoise_spectrum",
        "",
        "* The halves start from the balanced point. The tolerances stay at their",
        "* defaults, because at reltol 1e-6 the ota_ab's first point found no",
        "* operating point, and error1 and error3 agree with it within 0.4%.",
        f"dc vsweep 0 {SWEEP_LIMIT_V:g} {SWEEP_STEP_V:g}",
        "wrdata sweep_up.data v(inp)-v(inn) v(outp)-v(outn)",
        f"dc vsweep 0 {-SWEEP_LIMIT_V:g} {-SWEEP_STEP_V:g}",
        "wrdata sweep_down.data v(inp)-v(inn) v(outp)-v(outn)",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def slew_deck(model, header, netlist, options=SLEW_OPTIONS[0]):
    """The OTA in capacitive feedback under its integrator's loads, CMFB held in p1."""
    loads = LOADS[model]

    def pair(template, name, a, b):
        return [f"x{name}p " + template.format(a=a[0], b=b[0]), f"x{name}n " + template.format(a=a[1], b=b[1])]

    lines = deck_head(f"model blocks {model} slew rate", header, netlist) + [
        "vdd      vdd  0 {vdd}",
        "vss      vss  0 0",
        "",
        "* reference pin as in the whole-filter stimulus: an ideal source into",
        "* the bias diode alone stopped the first time step at 125 C",
        "vbench   benchsupply 0 {vdd}",
        "iiref    benchsupply iref {iref}",
        "rref     benchsupply iref 100meg",
        "cref     iref vss 2p",
        "xbias    vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias",
        f"xdut     vdd vss sp sn outp outn cmc vbn vbnc vbp vbpc {model}",
        "",
        "* CMFB held in p1",
        "vp1      p1  0 {vdd}",
        "vp1b     p1b 0 0",
        "vp2      p2  0 0",
        "vp2b     p2b 0 {vdd}",
        "xcmfb    vdd vss outp outn cmc vcm vbcm p1 p1b p2 p2b cmfb_sc",
        "",
        "* feedback, input and load capacitors",
        *pair(loads.feedback, "cf", ("sn", "sp"), ("outp", "outn")),
        *pair(loads.source, "cs", ("sp", "sn"), ("stepp", "stepn")),
        *pair(loads.summing, "cp", ("sp", "sn"), ("vss", "vss")),
        *pair(loads.load, "cl", ("outp", "outn"), ("vss", "vss")),
        "",
        "* The summing nodes and cmc are pinned at DC through 1 MH, whose current",
        "* moves by about 1 pA in the run. With 1 TH the first time step failed at",
        "* ss and 125 C. The pin of cmc senses the outputs through a behavioural",
        "* source, because sense inductors on the outputs left the ota_ab without",
        "* an operating point.",
        "lfp      outp sn 1e6",
        "lfn      outn sp 1e6",
        "bsense   cms 0 v=0.5*(v(outp)+v(outn))",
        "ebattery cmpin vbcm cms vcm 1",
        "lcm      cmpin cmc 1e6",
        "",
        "* differential step on the input capacitors",
        f"vstep    step 0 pwl(0 0 {RISE_AT_S:g} 0 {RISE_AT_S + EDGE_S:g} {STEP_V:g} "
        f"{FALL_AT_S:g} {STEP_V:g} {FALL_AT_S + EDGE_S:g} 0)",
        "estepp   stepp vcm step 0 0.5",
        "estepn   stepn vcm step 0 -0.5",
        "",
        "* bias guesses keep the operating point off the generator's zero-current state",
        f".nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}} {BIAS_GUESS}",
        "",
        f".option {options}",
        ".control",
        "set num_threads=1",
        "op",
        "let op_ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))",
        "print op_ocm_mv",
        f"tran {TRAN_STEP_S:g} {STOP_S:g} 0 {TRAN_STEP_S:g}",
        "wrdata slew.data v(outp)-v(outn)",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def kit_resistors(paths):
    """Distinct kit resistor geometries, as (model, parameter text), in the given netlists."""
    found = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"missing netlist {path}")
        for line in logical_lines(path.read_text()):
            if not line.lower().startswith("x"):
                continue
            tokens = line.split()
            named = [k for k, token in enumerate(tokens) if "=" in token]
            end = named[0] if named else len(tokens)
            if end < 2 or tokens[end - 1].lower() not in KIT_RESISTORS:
                continue
            element = Element.parse(line, path.name)
            if len(element.nodes) != 3:
                raise ModelError(f"{path.name}: {element.name} is a {element.model} without three nodes")
            params = {}
            for token in element.params:
                name, _, value = token.partition("=")
                if not value or "{" in value or "'" in value:
                    raise ModelError(f"{path.name}: {element.name} has parameter {token}, not a number")
                params[name.lower()] = value.lower()
            geometry = (element.model, " ".join(f"{name}={params[name]}" for name in sorted(params)))
            if geometry not in found:
                found.append(geometry)
    return found


def check_names(resistors):
    names = {}
    for model, params in resistors:
        label = "_".join([model, *(token.replace("=", "") for token in params.split())])
        names[label] = (model, params)
    return names


def passive_deck(header, netlist, resistors):
    """Unit MIM cell, the switch at three levels into 1 pF, and each resistor."""
    lines = deck_head("model blocks MIM density and device noise", header, netlist) + [
        "vdd   vdd  0 {vdd}",
        "vss   vss  0 0",
        "",
        "* unit MIM cell",
        "vmim  mim 0 dc 0 ac 1",
        "xmim  mim 0 cap_cmim w=12.5u l=12.5u",
        "",
        "* switches on, far side on 1 pF",
    ]
    probes = []
    for k, level in enumerate(TGATE_LEVELS_V):
        lines += [f"vlev{k} tga{k} 0 dc {level:g}",
                  f"xtg{k} tga{k} tgb{k} vdd vss vdd vss tgate",
                  f"ctg{k} tgb{k} 0 {TGATE_LOAD_F:g}",
                  f"iinj{k} 0 tgb{k} dc 0 ac 0"]
        probes.append((f"tgate_{level:.2f}v", f"tgb{k}", f"iinj{k}", TGATE_SWEEP))

    # Each resistor carries no current, so that it makes thermal noise alone,
    # and sits at mid-supply over its substrate.
    lines += ["", "* resistors without current, at mid-supply"]
    for k, (label, (model, params)) in enumerate(check_names(resistors).items()):
        lines += [f"vres{k} rb{k} 0 dc {{vdd/2}}",
                  f"xres{k} ra{k} rb{k} vss {model} {params}",
                  f"iinr{k} 0 ra{k} dc 0 ac 0"]
        probes.append((label, f"ra{k}", f"iinr{k}", RESISTOR_SWEEP))
    lines += ["vsrc  rsb 0 dc {vdd/2}", "rsrc  rsa rsb {rsrc}", "iins  0 rsa dc 0 ac 0"]
    probes.append(("rsrc", "rsa", "iins", RESISTOR_SWEEP))

    lines += ["", "* the noise analysis is wrong under KLU", ".option sparse", "",
              ".control", "set num_threads=1", "", "op",
              f"ac lin 1 {MIM_HZ:g} {MIM_HZ:g}",
              f"let mim_ff = 1e15 * mag(i(vmim)) / (2 * pi * {MIM_HZ:g})",
              "print mim_ff", "alter @vmim[acmag]=0"]
    names = ["mim_ff"]
    for k, (label, node, source, sweep) in enumerate(probes):
        lines += ["", f"* {label}",
                  f"alter @{source}[acmag]=1",
                  f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}",
                  f"let r_{k} = real(v({node}))",
                  f"print r_{k}",
                  f"alter @{source}[acmag]=0",
                  f"noise v({node}) {source} {sweep}",
                  f"let total_{k} = onoise_total",
                  f"print total_{k}",
                  "setplot previous",
                  f"wrdata noise_{k}.data onoise_spectrum"]
        names += [f"r_{k}", f"total_{k}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), [probe[0] for probe in probes], names

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def run_error(runner, folder, model, header, netlist):
    """error1, error3, swing and the input-referred noise spectrum."""
    folder = Path(folder) / model
    runner.run(folder, error_deck(model, header, netlist))
    read_log(folder, ["op_idd_ua", "op_ocm_mv"], noise=True)

    _, (vid_up, vo_up) = read_columns(folder / "sweep_up.data", 2)
    _, (vid_down, vo_down) = read_columns(folder / "sweep_down.data", 2)
    vo = np.concatenate([vo_down[::-1], vo_up[1:]])
    vid = np.concatenate([vid_down[::-1], vid_up[1:]])
    if np.any(np.abs(np.diff(vo) - SWEEP_STEP_V) > 0.1 * SWEEP_STEP_V):
        raise ModelError(f"{model}: the DC loop did not hold the output at the swept levels")
    _, error1, _, error3 = fit_error(vo, vid)

    frequency, (amplitude,) = read_columns(folder / "noise.data", 1)
    density = amplitude ** 2
    white, flicker = noise_figures(frequency, density)
    return {"error1": error1, "error3": error3, "swing_v": swing(vo, vid), "white_v2hz": white,
            "flicker_v2": flicker, "frequency": frequency, "density": density}


def run_slew(runner, folder, model, header, netlist):
    folder = Path(folder) / f"{model}_slew"
    for options in SLEW_OPTIONS:
        try:
            runner.run(folder, slew_deck(model, header, netlist, options))
            read_log(folder, ["op_ocm_mv"])
            break
        except (SimulationError, ModelError):
            log = (folder / "run.log").read_text(errors="replace").lower()
            stalled = "timestep too small" in log or "transient op started" in log
            if not stalled or options == SLEW_OPTIONS[-1]:
                raise
    time, (output,) = read_columns(folder / "slew.data", 1)

    # the output must settle at the capacitor ratio, or the OTA did not work
    before, high, low = (float(np.interp(at, time, output)) for at in (RISE_AT_S, FALL_AT_S, STOP_S))
    expected = STEP_V * LOADS[model].ratio
    if abs(high - before - expected) > STEP_TOLERANCE * abs(expected) or \
            abs(low - before) > STEP_TOLERANCE * abs(expected):
        raise ModelError(f"{model}: the step moved the output {high - before:.3f} V and back to "
                         f"{low - before:.3f} V, expected {expected:.3f} V and 0")
    return slew_rate(time, output, [(RISE_AT_S, RISE_AT_S + EDGE_S, FALL_AT_S),
                                    (FALL_AT_S, FALL_AT_S + EDGE_S, STOP_S)])


def noise_ratios(labels, values, spectra, temp_c, tolerance=CHECK_TOLERANCE):
    """Low-frequency density over 4kTR, and for the switches the total over kT/C."""
    kelvin = temp_c + 273.15
    ratios = {}
    for k, label in enumerate(labels):
        resistance = values[f"r_{k}"]
        if not (math.isfinite(resistance) and resistance > 0):
            raise ModelError(f"{label}: resistance {resistance!r} from the AC run")
        frequency, density = spectra[k]
        if not (np.all(np.isfinite(density)) and np.all(density > 0)):
            raise ModelError(f"{label}: output noise is negative, zero or not finite")
        ratios[label] = log_interp(frequency, density, CHECK_HZ) / (4 * BOLTZMANN * kelvin * resistance)
        if label.startswith("tgate"):
            total = values[f"total_{k}"]
            ratios[label + "_ktc"] = total ** 2 / (BOLTZMANN * kelvin / TGATE_LOAD_F)
    failed = [f"{label} {ratio:.3f}" for label, ratio in ratios.items()
              if not (math.isfinite(ratio) and abs(ratio - 1) <= tolerance)]
    if failed:
        raise ModelError(f"noise against 4kTR or kT/C off by more than {100 * tolerance:.0f}%: "
                         + ", ".join(failed))
    return ratios


def run_passives(runner, folder, header, netlist, temp_c):
    folder = Path(folder) / "passives"
    resistors = kit_resistors([netlist, *sorted(CIRCUITS.glob("*.spice"))])
    deck, labels, names = passive_deck(header, netlist, resistors)
    runner.run(folder, deck)
    values = read_log(folder, names, noise=True)
    spectra = []
    for k in range(len(labels)):
        frequency, (amplitude,) = read_columns(folder / f"noise_{k}.data", 1)
        spectra.append((frequency, amplitude ** 2))
    mim_scale = values["mim_ff"] * 1e-15 / MIM_NOMINAL_F
    if not mim_scale > 0:
        raise ModelError(f"MIM unit reads {values['mim_ff']:.3f} fF")
    return mim_scale, noise_ratios(labels, values, spectra, temp_c)


def run_blocks(header, netlist, folder, fclk, runner=None):
    """OTA records by integrator, OTA noise spectra, MIM density and device noise check."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    if not netlist.is_file():
        raise ModelError(f"missing netlist {netlist}")
    temp_c = header_temperature(header)
    runner = runner or Runner(workers=WORKERS)

    # open_bench() reads the corner from the environment, and the arguments win
    bench = replace(open_bench(), header=header, netlist=netlist, folder=folder / "loops", fclk=fclk)
    models = sorted({bench.integrators[name].ota.model for name in INTEGRATORS})
    if set(models) - set(LOADS):
        raise ModelError(f"no step loads for {', '.join(sorted(set(models) - set(LOADS)))}")

    # each integrator holds one thread and submits one loop case
    with ThreadPoolExecutor(max_workers=2 * len(INTEGRATORS) + 1 + 2 * len(models)) as pool:
        passives = pool.submit(run_passives, runner, folder, header, netlist, temp_c)
        errors = {model: pool.submit(run_error, runner, folder, model, header, netlist) for model in models}
        slews = {model: pool.submit(run_slew, runner, folder, model, header, netlist) for model in models}
        loops = {name: pool.submit(measure_integrator, bench, runner, bench.integrators[name], pool)
                 for name in INTEGRATORS}
        mim_scale, noise_check = passives.result()
        figures = {model: job.result() for model, job in errors.items()}
        slew = {model: job.result() for model, job in slews.items()}
        crossings = {name: job.result() for name, job in loops.items()}

    records = {}
    for name in INTEGRATORS:
        model = bench.integrators[name].ota.model
        short = bench.integrators[name].short
        try:
            crossover = {phase: 1e6 * crossings[name][f"fc_{short}_dm_{phase}_mhz"] for phase in PHASES}
        except KeyError as error:
            raise MeasureError(f"{name}: loops gave no crossover {error}") from error
        ota = figures[model]
        records[name] = Ota(name, ota["error1"], ota["error3"], crossover, slew[model],
                            ota["white_v2hz"], ota["flicker_v2"], ota["swing_v"])
    spectra = {model: (figures[model]["frequency"], figures[model]["density"]) for model in models}
    return Blocks(records, spectra, mim_scale, noise_check)
