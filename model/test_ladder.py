# ==============================================================================
# test_ladder.py  charge equations against hand-worked cases
# ==============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

import coefficients
from model import ladder
from model.circuit import Branch, Integrator, ModelError

FCLK = 640e3
SETTLE = 770e-9
FREQUENCIES = [1e3, 5e3, 20e3, 40e3, 100e3]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


def designed():
    """The three integrators of the capacitor table, as drawn in circuits/."""
    arrays = coefficients.capacitor_arrays(coefficients.design_ladder()[0])
    c = {name: array.value_ff * 1e-15 for name, array in arrays.items()}
    return [
        Integrator("integ1", "v1", c["ci1"], "p2", 0.0, (
            Branch("cin1", c["cin1"], "vin", 1, "p1", "p2"),
            Branch("c12", c["c12"], "v2", -1, "p1", "p2"),
            Branch("cd1_late", c["cd1"], "v1", -1, "p1", "p2"),
            Branch("cd1_now", c["cd1"], "v1", 1, "p2", "p2")), "ota_fc"),
        Integrator("integ2", "v2", c["ci2"], "p1", 0.0, (
            Branch("c21", c["c21"], "v1", 1, "p2", "p1"),
            Branch("c23", c["c23"], "v3", -1, "p2", "p1")), "ota_fc"),
        Integrator("integ3", "v3", c["ci3"], "p2", 0.0, (
            Branch("c32", c["c32"], "v2", 1, "p1", "p2"),
            Branch("cd3_late", c["cd3"], "v3", -1, "p1", "p2"),
            Branch("cd3_now", c["cd3"], "v3", 1, "p2", "p2")), "ota_ab"),
    ]


def otas(integrators, gain_db=None, crossover=math.inf, slew=math.inf, curvature=0.0):
    error1 = 0.0 if gain_db is None else 10 ** (-gain_db / 20)
    settling = ladder.Settling({"p1": crossover, "p2": crossover}, slew, SETTLE)
    return {integrator.name: ladder.Ota(error1, curvature * error1, settling) for integrator in integrators}


def single_pole(ci=10e-12, ca=1e-12, cd=2e-12, cp=0.0):
    return [Integrator("integ1", "v1", ci, "p2", cp, (
        Branch("input", ca, "vin", 1, "p1", "p2"),
        Branch("damping", cd, "v1", 1, "p2", "p2")), "ota_fc")]


def specification_misses(gain_5k, gain_20k, atten_40k):
    misses = []
    if abs(gain_5k) > 0.15:
        misses.append("gain_5k")
    if abs(gain_20k + 3.0) > 0.25:
        misses.append("gain_20k")
    if -atten_40k < 17:
        misses.append("atten_40k")
    return misses

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_single_pole_matches_its_transfer():
    integrators = single_pole()
    model = ladder.Ladder(integrators, otas(integrators))
    z = np.exp(2j * np.pi * np.array(FREQUENCIES) / FCLK)
    # (CI + Cd) v(n) = CI v(n-1) + Ca u
    expected = 1e-12 / np.abs(12e-12 - 10e-12 / z)
    assert np.allclose(np.abs(model.response(FREQUENCIES, FCLK)), expected, rtol=1e-12)


def test_finite_gain_of_the_single_pole_is_martin_and_sedra():
    ci, ca, cd, cp = 10e-12, 1e-12, 2e-12, 0.3e-12
    integrators = single_pole(ci, ca, cd, cp)
    model = ladder.Ladder(integrators, otas(integrators, gain_db=40))
    e1 = 0.01
    z = np.exp(2j * np.pi * np.array(FREQUENCIES) / FCLK)
    expected = ca / np.abs(ci + cd + (ci + cp + ca + cd) * e1 - (ci + (ci + cp) * e1) / z)
    assert np.allclose(np.abs(model.response(FREQUENCIES, FCLK)), expected, rtol=1e-12)


def test_designed_ladder_is_the_coefficient_script():
    integrators = designed()
    model = ladder.Ladder(integrators, otas(integrators))
    arrays = coefficients.capacitor_arrays(coefficients.design_ladder()[0])
    expected = coefficients.realized_ladder(arrays).gain_db(FREQUENCIES)
    assert np.allclose(model.gain_db(FREQUENCIES, FCLK), expected, atol=1e-9)


def test_time_domain_meets_the_phasors():
    integrators = designed()
    model = ladder.Ladder(integrators, otas(integrators, gain_db=60, crossover=2e6, slew=1e12))
    periods, window = 320, 128
    time = np.arange(periods)[:, None] / FCLK + np.array([0.5, 1.0]) / FCLK
    samples = model.run(0.1 * np.sin(2 * np.pi * 20e3 * time))[-window:]
    level = np.abs(np.fft.rfft(samples)[4]) / (window / 2) / 0.1
    assert 20 * np.log10(level) == pytest.approx(model.gain_db([20e3], FCLK)[0], abs=1e-6)


def test_held_states_start_the_ladder_without_a_transient():
    integrators = designed()
    model = ladder.Ladder(integrators, ladder.ideal_otas(integrators, FCLK))
    tones = [(5e3, 0.1), (20e3, 0.07), (40e3, 0.05)]
    time = np.arange(48)[:, None] / FCLK + np.array([0.5, 1.0]) / FCLK
    inputs = sum(peak * np.sin(2 * np.pi * frequency * time) for frequency, peak in tones)
    samples = model.run(inputs, start=model.held_states(tones, FCLK))
    steady = sum(peak * np.imag(model.response([frequency], FCLK)[0]
                                * np.exp(2j * np.pi * frequency * time[:, 0]))
                 for frequency, peak in tones)
    assert np.max(np.abs(samples - steady)) < 1e-12
    # from zero the same run starts with a transient of tens of mV
    assert np.max(np.abs(model.run(inputs) - steady)) > 0.01
    # half the held states, or their sign swapped, leave a transient too
    for scale in (0.5, -1.0):
        start = scale * model.held_states(tones, FCLK)
        assert np.max(np.abs(model.run(inputs, start=start) - steady)) > 1e-3


def test_poles_of_the_single_pole():
    ci, ca, cd = 10e-12, 1e-12, 2e-12
    integrators = single_pole(ci, ca, cd)
    model = ladder.Ladder(integrators, ladder.ideal_otas(integrators, FCLK))
    assert model.poles() == pytest.approx([ci / (ci + cd)], rel=1e-12)


def test_poles_of_the_designed_ladder_are_its_response():
    integrators = designed()
    model = ladder.Ladder(integrators, ladder.ideal_otas(integrators, FCLK))
    poles = model.poles()
    assert np.all(np.abs(poles) < 1)
    # the complex pair rings near 17 kHz, below the 20 kHz corner
    pair = poles[np.argmax(np.abs(poles.imag))]
    assert np.angle(pair) * FCLK / (2 * np.pi) == pytest.approx(17.26e3, rel=0.02)


def test_ring_down_of_the_single_pole():
    # a pole of 0.5 halves the output each period: 1 V is within 1 mV after 10 periods
    integrators = single_pole(ci=1e-12, cd=1e-12)
    model = ladder.Ladder(integrators, ladder.ideal_otas(integrators, FCLK))
    assert model.poles() == pytest.approx([0.5])
    assert model.ring_down([1.0], 1e-3) == 10
    assert model.ring_down([-1.0], 1e-3) == 10
    assert model.ring_down([4.0], 1e-3) == 12


def test_clipped_ring_down_of_the_designed_ladder():
    # the limit of the overload row: 91 periods from rail-to-rail states at 3.6 V
    integrators = designed()
    model = ladder.Ladder(integrators, ladder.ideal_otas(integrators, FCLK))
    assert model.clipped_ring_down(3.6, 1e-3) == 91
    assert model.clipped_ring_down(3.0, 1e-3) == 90
    assert model.clipped_ring_down(3.6, 1e-3) > model.ring_down([3.6, 3.6, 3.6], 1e-3)


def test_ring_down_that_never_ends_fails():
    integrators = designed()
    model = ladder.Ladder(integrators, ladder.ideal_otas(integrators, FCLK))
    with pytest.raises(ModelError, match="not rung down"):
        model.ring_down([1.0, 1.0, 1.0], 1e-3, periods=20)


def test_straight_otas_make_no_third_harmonic():
    integrators = designed()
    model = ladder.Ladder(integrators, otas(integrators, gain_db=70, crossover=3e6, slew=1e12))
    hd3, fundamental = ladder.coherent_tone(model, FCLK, 10e3, 1.0, 192, 64)
    assert hd3 < -160
    assert fundamental == pytest.approx(1.0, rel=1e-6)


def test_curvature_makes_a_third_harmonic_that_is_attributed():
    integrators = designed()
    model = ladder.Ladder(integrators, otas(integrators, gain_db=60, crossover=3e6, curvature=0.1))
    whole, _ = ladder.coherent_tone(model, FCLK, 10e3, 1.0, 192, 64)
    parts = [ladder.coherent_tone(model, FCLK, 10e3, 1.0, 192, 64, nonlinear=[integrator.name])[0]
             for integrator in integrators]
    assert -140 < whole < -60
    assert max(parts) < whole + 0.5
    # third harmonics of one tone add in amplitude at most
    assert 10 ** (whole / 20) <= sum(10 ** (part / 20) for part in parts) * 1.01


def test_slewing_makes_a_third_harmonic():
    integrators = designed()
    fast = ladder.Ladder(integrators, otas(integrators, crossover=2e6, slew=1e12))
    slow = ladder.Ladder(integrators, otas(integrators, crossover=2e6, slew=0.25e6))
    assert ladder.coherent_tone(slow, FCLK, 10e3, 1.0, 192, 64)[0] > \
        ladder.coherent_tone(fast, FCLK, 10e3, 1.0, 192, 64)[0] + 20

# ------------------------------------------------------------------------------
# Slips that must fail
# ------------------------------------------------------------------------------


def swapped_loop():
    """integ2 sampling and delivering in the phases of integ1 and integ3."""
    integrators = designed()
    integ2 = integrators[1]
    branches = tuple(replace(branch, sample="p1", deliver="p2") for branch in integ2.branches)
    integrators[1] = replace(integ2, deliver="p2", branches=branches)
    return integrators


def reversed_damping():
    """integ3's z^0 damping half wired crossed, like its z^-1 half."""
    integrators = designed()
    integ3 = integrators[2]
    branches = tuple(replace(branch, sign=-1) if branch.name == "cd3_now" else branch
                     for branch in integ3.branches)
    integrators[2] = replace(integ3, branches=branches)
    return integrators


@pytest.mark.parametrize("case", [swapped_loop, reversed_damping])
def test_slip_is_refused(case):
    integrators = case()
    with pytest.raises(ModelError):
        ladder.Ladder(integrators, otas(integrators))


@pytest.mark.parametrize("case", [swapped_loop, reversed_damping])
def test_slip_misses_the_specification(case):
    integrators = case()
    model = ladder.Ladder(integrators, otas(integrators), check=False)
    gains = model.gain_db([5e3, 20e3, 40e3], FCLK)
    assert specification_misses(*gains)
    good = ladder.Ladder(designed(), otas(designed())).gain_db([5e3, 20e3, 40e3], FCLK)
    assert not specification_misses(*good)


def test_missing_ota_figures_are_refused():
    integrators = designed()
    figures = otas(integrators)
    del figures["integ2"]
    with pytest.raises(ModelError):
        ladder.Ladder(integrators, figures)

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def test_white_ota_noise_is_folded_as_worked_by_hand():
    """A damped integrator with no input: its held output is the OTA noise of p1.

    In p2, (CI + Cd)(vn - v) = CI (vn' - v'); in p1, vn - v holds. The charge
    on CI therefore decays to zero, and the output at the end of p1 is that
    phase's noise sample, of variance S (pi/2) fc, white over 0 to fs/2. In a
    20 kHz band: S (pi/2) fc / 16. Integrating S to 20 kHz alone would read a
    factor pi fc / fs (9.8 here) lower in power.
    """
    ci, cd, fc, density = 10e-12, 2e-12, 2e6, (20e-9) ** 2
    integrators = [Integrator("integ1", "v1", ci, "p2", 0.0,
                              (Branch("damping", cd, "v1", 1, "p2", "p2"),), "ota_fc")]
    model = ladder.Ladder(integrators, otas(integrators, crossover=fc))
    frequencies, terms = ladder.noise_terms(model, FCLK, 27, {"integ1": ladder.OtaNoise(density, 0.0)},
                                            1.0, 20e3, points=2000)
    white = math.sqrt(ladder.integrate(frequencies, terms["ota_white_integ1"]))
    by_hand = math.sqrt(density * math.pi / 2 * fc * 20e3 / (FCLK / 2))
    assert white == pytest.approx(by_hand, rel=1e-3)
    unfolded = math.sqrt(density * 20e3)
    assert (white / unfolded) ** 2 > 9


def test_ktc_of_the_designed_ladder_is_near_the_budget():
    integrators = designed()
    model = ladder.Ladder(integrators, otas(integrators, crossover=3e6))
    silent = {integrator.name: ladder.OtaNoise(0.0, 0.0) for integrator in integrators}
    frequencies, terms = ladder.noise_terms(model, FCLK, 125, silent, 1.0, 20e3)
    total, _ = ladder.noise_rms(frequencies, terms)
    # 4 k T / C a branch, 1/16 in band, each branch's own transfer: about 57 uVrms
    assert 50e-6 < total < 65e-6
    low_mim = [replace(integrator, ci=0.9 * integrator.ci,
                       branches=tuple(replace(branch, farad=0.9 * branch.farad) for branch in integrator.branches))
               for integrator in integrators]
    low = ladder.Ladder(low_mim, otas(low_mim, crossover=3e6))
    frequencies, terms = ladder.noise_terms(low, FCLK, 125, silent, 1.0, 20e3)
    assert ladder.noise_rms(frequencies, terms)[0] == pytest.approx(total / math.sqrt(0.9), rel=1e-6)
