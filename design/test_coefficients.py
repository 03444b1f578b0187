# ==============================================================================
# test_coefficients.py  ladder coefficients against known figures
# ==============================================================================
import math

import pytest

import coefficients as c


def test_prewarp_of_the_corner():
    assert c.prewarp(20e3) == pytest.approx(19968, abs=1)


def test_damping_in_its_own_phase_lowers_the_corner():
    ladder = c.ladder_from_prototype(c.prewarp(20e3), damping="z0")
    assert ladder.gain_db(20e3)[0] == pytest.approx(-3.42, abs=0.02)


def test_damping_in_the_other_phase_misses_attenuation():
    ladder = c.ladder_from_prototype(c.prewarp(20e3), damping="z1")
    assert ladder.gain_db(20e3)[0] == pytest.approx(-2.56, abs=0.02)
    assert -ladder.gain_db(40e3)[0] == pytest.approx(16.4, abs=0.05)


def test_split_damping_before_the_fit():
    ladder = c.ladder_from_prototype(c.prewarp(20e3), damping="split")
    assert ladder.gain_db(20e3)[0] == pytest.approx(-2.95, abs=0.01)


def test_fitted_split_damping_meets_the_corner():
    ladder, _, _ = c.design_ladder()
    assert ladder.gain_db(20e3)[0] == pytest.approx(-3.01, abs=0.02)
    assert abs(ladder.gain_db(5e3)[0]) < 0.01
    assert -ladder.gain_db(40e3)[0] > 17.0


def test_reversed_damping_half_leaves_the_filter_undamped():
    ladder, _, _ = c.design_ladder()
    ladder.damping = "split_same"
    assert ladder.gain_db(1e3)[0] > 20.0


def test_scaling_keeps_the_output_and_levels_the_peaks():
    raw = c.ladder_from_prototype(c.prewarp(20e3))
    ladder, _, peak = c.design_ladder()
    assert peak[0] / peak[2] == pytest.approx(1.59, abs=0.01)
    assert peak[1] / peak[2] == pytest.approx(1.16, abs=0.01)
    scaled_peaks = c.peaks(ladder)
    assert scaled_peaks == pytest.approx([scaled_peaks[2]] * 3, rel=2e-3)
    assert raw.gain_db(5e3)[0] == pytest.approx(c.ladder_from_prototype(
        c.prewarp(20e3)).scaled(1.3, 0.7).gain_db(5e3)[0], abs=1e-9)


def test_rounded_arrays_hold_the_ratios():
    ladder, _, _ = c.design_ladder()
    arrays = c.capacitor_arrays(ladder)
    for array in arrays.values():
        assert abs(array.error) < 1e-3
        assert 200 <= c.UNIT_FF <= 300
    assert min(arrays[n].value_ff for n in ("cd1", "c23", "cd3")) >= 850
    realized = c.realized_ladder(arrays)
    assert realized.gain_db(20e3)[0] == pytest.approx(-3.01, abs=0.02)


def test_non_unit_cell_out_of_range_fails():
    # three units cannot keep the unit's perimeter-to-area ratio under 75 um
    with pytest.raises(ValueError):
        c._rectangle(3.2 * c.UNIT_FF)
    assert math.isclose(c.mim_ff(10, 10), 151.6)


def test_non_unit_cells_keep_the_unit_perimeter_to_area_ratio():
    unit_ratio = 4 / c.UNIT_SIDE_UM
    ladder, _, _ = c.design_ladder()
    cells = [a for a in c.capacitor_arrays(ladder).values() if a.extra_w_um]
    assert {a.name for a in cells} >= {"c32", "cd3"}
    for array in cells:
        w, l = array.extra_w_um, array.extra_l_um
        ratio = 2 * (w + l) / (w * l)
        assert ratio == pytest.approx(unit_ratio, rel=2e-3), array.name
        area_units = w * l / c.UNIT_SIDE_UM ** 2
        assert 1.0 <= area_units <= 2.0, array.name
        assert w != pytest.approx(l, rel=0.05), f"{array.name} is square"


def test_rectangle_of_one_and_a_half_units():
    w, l = c._rectangle(1.5 * c.UNIT_FF)
    assert c.mim_ff(w, l) == pytest.approx(1.5 * c.UNIT_FF, rel=1e-3)
    assert 2 / w + 2 / l == pytest.approx(4 / c.UNIT_SIDE_UM, rel=2e-3)
