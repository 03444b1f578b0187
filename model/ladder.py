# ==============================================================================
# ladder.py  charge equations of the sampled-data ladder
# ==============================================================================
"""Switched-capacitor ladder solved by charge conservation, half a clock at a time.

Every integrator obeys, at its summing node and in each half period,

    CI (vs - v) + Cp vs + sum_b Cb (vs - s_b L_b) = charge before the phase

where vs is the summing-node voltage, v the output, and L_b the left-plate
voltage of each branch on the node in that phase. The OTA sets
vs = -(e1 v + e3 v^3) + vn, so finite gain enters as in Martin and Sedra,
"Effects of the op amp finite gain and bandwidth on the performance of
switched-capacitor filters" (IEEE Trans. Circuits and Systems, 1981), and its
curvature gives the gain-induced HD3 of K. L. Lee and R. G. Meyer,
"Low-distortion switched-capacitor filter design techniques" (IEEE JSSC, 1985).
Each delivering output then settles exponentially at the loop crossover of its
phase, slew-limited at the OTA's slew rate. Signals are differential, about vcm.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from model.circuit import PHASES, ModelError, other

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ------------------------------------------------------------------------------
# Structure checks
# ------------------------------------------------------------------------------


def check_structure(integrators):
    """Raise on an LDI loop without its half delays or a damping half that adds gain.

    A branch from another integrator must sample that output in the phase in
    which it is delivered, so that each loop pairs z^-1/2 with z^+1/2. A branch
    from the integrator's own output is damping only when the z^-1 half is
    crossed and the z^0 half straight.
    """
    outputs = {integrator.output: integrator for integrator in integrators}
    if len(outputs) != len(integrators):
        raise ModelError("two integrators drive one output")
    for integrator in integrators:
        if not integrator.branches:
            raise ModelError(f"{integrator.name}: no branch")
        for branch in integrator.branches:
            if branch.source == "vin":
                continue
            if branch.source not in outputs:
                raise ModelError(f"{integrator.name}: {branch.name} reads {branch.source}, which nothing drives")
            source = outputs[branch.source]
            if source is integrator:
                own_phase = branch.sample == branch.deliver
                if (own_phase and branch.sign != 1) or (not own_phase and branch.sign != -1):
                    raise ModelError(f"{integrator.name}: damping half {branch.name} "
                                     f"({'z^0' if own_phase else 'z^-1'}, sign {branch.sign:+d}) adds gain")
            elif branch.sample != source.deliver:
                raise ModelError(f"{integrator.name}: {branch.name} samples {branch.source} in {branch.sample}, "
                                 f"while {source.name} delivers in {source.deliver}; the loop loses its half delays")

# ------------------------------------------------------------------------------
# Operating conditions of the OTAs
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Settling:
    """Crossover per phase (Hz), slew rate (V/s) and settling time (s) of one OTA."""

    crossover_hz: dict
    slew_v_s: float
    time_s: float

    def error(self, phase):
        return math.exp(-2 * math.pi * self.crossover_hz[phase] * self.time_s)

    def settle(self, phase, start, final, slewing):
        """Output at the end of a delivering phase from start towards final."""
        if math.isinf(self.crossover_hz[phase]):
            return final
        step = final - start
        tau = 1.0 / (2 * math.pi * self.crossover_hz[phase])
        if not slewing or abs(step) <= self.slew_v_s * tau:
            return final - step * math.exp(-self.time_s / tau)
        slew_time = abs(step) / self.slew_v_s - tau
        direction = math.copysign(1.0, step)
        if slew_time >= self.time_s:
            return start + direction * self.slew_v_s * self.time_s
        return final - direction * self.slew_v_s * tau * math.exp(-(self.time_s - slew_time) / tau)


def ideal_settling(time_s):
    return Settling({"p1": math.inf, "p2": math.inf}, math.inf, time_s)


def ideal_otas(integrators, fclk):
    """OTAs of infinite gain, bandwidth and slew rate for every integrator."""
    settling = ideal_settling(0.5 / fclk)
    return {integrator.name: Ota(0.0, 0.0, settling) for integrator in integrators}

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Ota:
    """The OTA as the ladder sees it: input error e1 v + e3 v^3, and its settling."""

    error1: float
    error3: float
    settling: Settling


class Ladder:
    """Integrators with their OTAs; the output is the last integrator's."""

    def __init__(self, integrators, otas, output=None, check=True):
        self.integrators = tuple(integrators)
        if check:
            check_structure(self.integrators)
        missing = [integrator.name for integrator in self.integrators if integrator.name not in otas]
        if missing:
            raise ModelError(f"no OTA figures for {', '.join(missing)}")
        self.otas = dict(otas)
        self.index = {integrator.output: k for k, integrator in enumerate(self.integrators)}
        self.output = output or self.integrators[-1].output
        if self.output not in self.index:
            raise ModelError(f"output {self.output} is no integrator's")

    @property
    def size(self):
        return len(self.integrators)

    def _column(self, source):
        """Index of a source in the unknowns, or None for the input."""
        return None if source == "vin" else self.index[source]

    # --------------------------------------------------------------------------
    # One half period, linearised
    # --------------------------------------------------------------------------

    def half_period(self, phase, linear_errors):
        """Matrices of  M x_new = N x_old + p u_new + q u_old + charge - V' vn_new + V vn_old.

        linear_errors: e1 of each integrator (e3 is left to the time-domain run).
        Rows are integrators. Returned as a dict of arrays.
        """
        n = self.size
        m_new, n_old = np.zeros((n, n)), np.zeros((n, n))
        p_new, q_old = np.zeros(n), np.zeros(n)
        charge = np.zeros((n, n))
        vn_new, vn_old = np.zeros((n, n)), np.zeros((n, n))
        for k, integrator in enumerate(self.integrators):
            e1 = linear_errors[k]
            ci, cp = integrator.ci, integrator.summing
            if integrator.deliver == phase:
                on_node = sum(branch.farad for branch in integrator.branches)
                # vs = -e1 v + vn
                m_new[k, k] += -(ci + cp + on_node) * e1 - ci
                vn_new[k, k] += ci + cp + on_node
                n_old[k, k] += -(ci + cp) * e1 - ci
                vn_old[k, k] += ci + cp
                for branch in integrator.branches:
                    column = self._column(branch.source)
                    if branch.sample == phase:
                        # -Cb s L_new on the left
                        if column is None:
                            p_new[k] += branch.farad * branch.sign
                        else:
                            m_new[k, column] -= branch.farad * branch.sign
                    else:
                        # -Cb s L_old on the right
                        if column is None:
                            q_old[k] -= branch.farad * branch.sign
                        else:
                            n_old[k, column] -= branch.farad * branch.sign
                charge[k, k] = 1.0
            else:
                m_new[k, k] += -(ci + cp) * e1 - ci
                vn_new[k, k] += ci + cp
                n_old[k, k] += -(ci + cp) * e1 - ci
                vn_old[k, k] += ci + cp
        return {"m": m_new, "n": n_old, "p": p_new, "q": q_old, "charge": charge,
                "vn_new": vn_new, "vn_old": vn_old}

    def settling_factors(self, phase):
        """Share of each output's step still missing at the end of the phase."""
        return np.array([self.otas[integrator.name].settling.error(phase)
                         if integrator.deliver == phase else 0.0 for integrator in self.integrators])

    # --------------------------------------------------------------------------
    # Steady state for one frequency
    # --------------------------------------------------------------------------

    def _steady(self, f, fclk, drive):
        """Complex states at the end of p1 and p2 for sources that vary as exp(j w t).

        drive(phase, equations) gives the source vector of the phase's equations
        for a unit phasor, referred to the end of that phase. Period n holds p1
        and then p2; the end of p2 closes the period.
        """
        n = self.size
        errors = [self.otas[integrator.name].error1 for integrator in self.integrators]
        half_delay = np.exp(-1j * math.pi * f / fclk)
        blocks = np.zeros((2 * n, 2 * n), dtype=complex)
        right = np.zeros(2 * n, dtype=complex)
        for row, phase in enumerate(PHASES):
            equations = self.half_period(phase, errors)
            keep = self.settling_factors(phase)
            solve = np.linalg.solve(equations["m"], np.eye(n))
            # x_end = (1 - eps) x_final + eps x_old, x_final = M^-1 (N x_old + b)
            to_new = (1 - keep)[:, None] * (solve @ equations["n"]) + np.diag(keep)
            source = (1 - keep) * (solve @ drive(phase, equations, half_delay))
            this, previous = row * n, (1 - row) * n
            blocks[this:this + n, this:this + n] = np.eye(n)
            # each phasor is referred to the end of its own phase, half a period apart
            blocks[this:this + n, previous:previous + n] = -to_new * half_delay
            right[this:this + n] = source
        states = np.linalg.solve(blocks, right)
        return states[:n], states[n:]

    def response(self, frequencies, fclk):
        """Output at the end of p1 (the ADC's instant) over a unit input, as complex gains."""
        out = self.index[self.output]

        def drive(phase, equations, half_delay):
            # input at the end of this phase is 1, at the end of the other half_delay
            return equations["p"] + equations["q"] * half_delay

        return np.array([self._steady(f, fclk, drive)[0][out] for f in np.atleast_1d(frequencies)])

    def gain_db(self, frequencies, fclk):
        return 20 * np.log10(np.abs(self.response(frequencies, fclk)))

    def held_states(self, tones, fclk):
        """States at the end of p2 at t = 0 in the steady state of sum a sin(2 pi f t).

        tones: pairs (frequency, peak). A run that starts from these states at
        the start of a p1 has no transient of its own, apart from what the
        transistors do otherwise than the ladder.
        """
        def drive(phase, equations, half_delay):
            return equations["p"] + equations["q"] * half_delay

        states = np.zeros(self.size)
        for frequency, peak in tones:
            states += peak * np.imag(self._steady(frequency, fclk, drive)[1])
        return states

    def poles(self):
        """Natural modes of one clock period, as seen at the end of p1, linearised."""
        errors = [self.otas[integrator.name].error1 for integrator in self.integrators]
        period = np.eye(self.size)
        for phase in ("p2", "p1"):
            equations = self.half_period(phase, errors)
            keep = self.settling_factors(phase)
            step = (1 - keep)[:, None] * np.linalg.solve(equations["m"], equations["n"]) + np.diag(keep)
            period = step @ period
        return np.linalg.eigvals(period)

    def charge_response(self, frequencies, fclk, integrator):
        """Output at the end of p1 per unit charge into one summing node, in its delivering phase."""
        k, out = self.index[integrator.output], self.index[self.output]

        def drive(phase, equations, half_delay):
            return equations["charge"][:, k] if phase == integrator.deliver else np.zeros(self.size)

        return np.array([self._steady(f, fclk, drive)[0][out] for f in np.atleast_1d(frequencies)])

    def vn_response(self, frequencies, fclk, integrator, phases):
        """Output at the end of p1 per unit OTA input voltage present at the end of `phases`.

        One phase gives the transfer of that phase's sample alone; both phases
        give that of a voltage that is the same at both ends (flicker noise).
        """
        k, out = self.index[integrator.output], self.index[self.output]

        def drive(phase, equations, half_delay):
            vector = np.zeros(self.size, dtype=complex)
            if phase in phases:
                vector -= equations["vn_new"][:, k]
            if other(phase) in phases:
                vector += equations["vn_old"][:, k] * half_delay
            return vector

        return np.array([self._steady(f, fclk, drive)[0][out] for f in np.atleast_1d(frequencies)])

    # --------------------------------------------------------------------------
    # Time domain, with the OTAs' curvature and slewing
    # --------------------------------------------------------------------------

    def run(self, inputs, nonlinear=None, tolerance=1e-15, start=None):
        """Output at the end of each p1 for input samples at the end of p1 and p2.

        inputs: array of shape (periods, 2). nonlinear: names of the integrators
        whose OTA curvature and slewing count; None counts every OTA. start:
        the states at the end of the p2 before the first period, zero if None.
        """
        inputs = np.asarray(inputs, dtype=float)
        if inputs.ndim != 2 or inputs.shape[1] != 2:
            raise ModelError("inputs must hold one sample a phase")
        names = [integrator.name for integrator in self.integrators]
        live = set(names if nonlinear is None else nonlinear)
        unknown = live - set(names)
        if unknown:
            raise ModelError(f"no integrator {', '.join(sorted(unknown))}")
        e1 = np.array([self.otas[name].error1 for name in names])
        e3 = np.array([self.otas[name].error3 if name in live else 0.0 for name in names])
        slewing = [name in live for name in names]
        equations = {phase: self.half_period(phase, np.zeros(self.size)) for phase in PHASES}

        state = np.zeros(self.size) if start is None else np.array(start, dtype=float)
        if state.shape != (self.size,):
            raise ModelError(f"start holds {state.size} states for {self.size} integrators")
        last_input = 0.0
        out = self.index[self.output]
        samples = []
        for period in inputs:
            for column, phase in enumerate(PHASES):
                state = self._half_step(phase, equations[phase], state, last_input, period[column],
                                        e1, e3, slewing, tolerance)
                last_input = period[column]
                if phase == "p1":
                    samples.append(state[out])
        return np.array(samples)

    def ring_down(self, start, band, periods=1000):
        """Periods until the output, from states `start` at zero input, stays within `band`."""
        output = self.run(np.zeros((periods, 2)), start=start)
        if abs(output[-1]) > band:
            raise ModelError(f"the output has not rung down within {periods} periods")
        outside = np.flatnonzero(np.abs(output) > band)
        return 0 if outside.size == 0 else int(outside[-1]) + 1

    def clipped_ring_down(self, limit, band, periods=1000):
        """The longest ring-down from any state that integrators clipped at +-limit can hold."""
        corners = np.array(np.meshgrid(*[(-limit, limit)] * self.size)).reshape(self.size, -1).T
        return max(self.ring_down(corner, band, periods) for corner in corners)

    def _half_step(self, phase, equations, old, u_old, u_new, e1, e3, slewing, tolerance):
        # Equations built with e1 = 0 split the summing-node terms out: the
        # vn columns carry each node's capacitance, so the OTA error enters
        # through them as vs = -(e1 v + e3 v^3).
        def summing(v):
            return -(e1 * v + e3 * v ** 3)

        right = equations["n"] @ old + equations["q"] * u_old + equations["vn_old"] @ summing(old)
        x = np.linalg.solve(equations["m"], right + equations["p"] * u_new)
        for _ in range(50):
            residual = equations["m"] @ x + equations["vn_new"] @ summing(x) - right - equations["p"] * u_new
            jacobian = equations["m"] + equations["vn_new"] @ np.diag(-(e1 + 3 * e3 * x ** 2))
            step = np.linalg.solve(jacobian, residual)
            x = x - step
            if np.max(np.abs(step)) < tolerance * max(1.0, np.max(np.abs(x))):
                break
        else:
            raise ModelError(f"charge equations of {phase} did not converge")

        result = x.copy()
        for k, integrator in enumerate(self.integrators):
            if integrator.deliver == phase:
                result[k] = self.otas[integrator.name].settling.settle(phase, old[k], x[k], slewing[k])
        return result

# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------


def coherent_tone(ladder, fclk, tone_hz, output_peak, settle_periods, window, nonlinear=None):
    """HD3 in dBc and the fundamental's amplitude from a coherent window of output samples."""
    bins = fclk / tone_hz
    if abs(bins * round(window / bins) - window) > 1e-9 or window % round(bins):
        raise ModelError(f"{tone_hz:g} Hz is not coherent in {window} samples")
    gain = abs(ladder.response([tone_hz], fclk)[0])
    amplitude = output_peak / gain
    periods = settle_periods + window
    time = np.arange(periods)[:, None] / fclk + np.array([0.5, 1.0]) / fclk
    inputs = amplitude * np.sin(2 * math.pi * tone_hz * time)
    samples = ladder.run(inputs, nonlinear=nonlinear)[-window:]
    spectrum = np.fft.rfft(samples) / (window / 2)
    cycles = int(round(window * tone_hz / fclk))
    fundamental, third = abs(spectrum[cycles]), abs(spectrum[3 * cycles])
    if fundamental == 0:
        raise ModelError("no fundamental in the window")
    return 20 * math.log10(max(third, 1e-300) / fundamental), fundamental

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def band(f_low, f_high, points=400):
    return np.geomspace(f_low, f_high, points)


def integrate(frequencies, density):
    return float(np.trapezoid(density, frequencies))


@dataclass(frozen=True)
class OtaNoise:
    """Input-referred differential density: white (V^2/Hz) plus flicker_v2 / f."""

    white_v2hz: float
    flicker_v2: float


def noise_terms(ladder, fclk, temp_c, ota_noise, f_low, f_high, points=400):
    """Output noise density (V^2/Hz) against frequency for each source, as a dict.

    Folded kT/C: each branch holds 4 k T C of differential charge variance a
    period, sampled in two phases, white over 0 to fs/2. OTA white noise is
    sampled with a variance of S (pi/2) fc in each phase, fc the loop crossover
    of that phase, and spread over 0 to fs/2. OTA flicker noise is taken in band
    without folding. The figures are estimates: ngspice has no periodic noise
    analysis.
    """
    frequencies = band(f_low, f_high, points)
    kelvin = temp_c + KELVIN
    nyquist = fclk / 2
    terms = {}
    for integrator in ladder.integrators:
        short = integrator.name
        ota = ladder.otas[short]
        transfer = np.abs(ladder.charge_response(frequencies, fclk, integrator)) ** 2
        branch_farad = sum(branch.farad for branch in integrator.branches)
        terms[f"ktc_{short}"] = 4 * BOLTZMANN * kelvin * branch_farad / nyquist * transfer
        density = ota_noise[short]
        white = np.zeros_like(frequencies)
        for phase in PHASES:
            variance = density.white_v2hz * math.pi / 2 * ota.settling.crossover_hz[phase]
            gain = np.abs(ladder.vn_response(frequencies, fclk, integrator, (phase,))) ** 2
            white += variance / nyquist * gain
        terms[f"ota_white_{short}"] = white
        held = np.abs(ladder.vn_response(frequencies, fclk, integrator, PHASES)) ** 2
        terms[f"ota_flicker_{short}"] = density.flicker_v2 / frequencies * held
    return frequencies, terms


def noise_rms(frequencies, terms):
    """Total and per-source in-band RMS (V)."""
    parts = {name: math.sqrt(integrate(frequencies, density)) for name, density in terms.items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts


def with_settling(ota, time_s):
    return replace(ota, settling=replace(ota.settling, time_s=time_s))
