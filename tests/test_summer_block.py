"""Known-answer cases for the summer measurement helpers."""

import numpy as np
import pytest

from rxlane import spice
from rxlane.blocks import summer


# code levels

def test_code_levels_known_answers():
    assert summer.code_levels(0) == [0, 0, 0, 0, 0, 0]
    assert summer.code_levels(24) == [0, 1, 1, 0, 0, 0]
    assert summer.code_levels(-5) == [1, 0, 0, 1, 0, 1]
    assert summer.code_levels(31) == [0, 1, 1, 1, 1, 1]
    assert summer.code_levels(-31) == [1, 1, 1, 1, 1, 1]


def test_code_levels_sign_is_not_twos_complement():
    # -1 is sign 1 with magnitude 1, never 111111
    assert summer.code_levels(-1) == [1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [32, -32, 100, 2.5, "3", True, None])
def test_code_levels_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        summer.code_levels(code)


def test_code_alters_drive_vdd_levels():
    lines = summer.code_alters([-3, 0, 0, 0, 0], 1.2)
    assert "alter vc0s dc = 1.2" in lines
    assert "alter vc0m1 dc = 1.2" in lines
    assert "alter vc0m0 dc = 1.2" in lines
    assert "alter vc0m4 dc = 0.0" in lines
    assert len(lines) == 30


# tap weights

def linear_curve(top=1.5, bottom=-1.5):
    return np.where(summer.CODES >= 0, summer.CODES / 31 * top, summer.CODES / -31 * bottom)


def test_weights_copy_the_curve_to_equal_taps():
    curve = linear_curve()
    weights = summer.weights_from(curve, [1.5] * 5, [-1.5] * 5)
    assert weights.shape == (5, 63)
    assert weights[3, 62] == pytest.approx(1.5)
    assert weights[0, 0] == pytest.approx(-1.5)
    assert weights[4, 31 + 16] == pytest.approx(1.5 * 16 / 31)


def test_weights_scale_each_tap_and_sign_on_its_own():
    curve = linear_curve(1.5, -1.2)
    weights = summer.weights_from(curve, [1.5, 1.5, 3.0, 1.5, 0.75], [-1.2, -1.2, -1.2, -2.4, -1.2])
    assert weights[2, 62] == pytest.approx(3.0)
    assert weights[2, 0] == pytest.approx(-1.2)
    assert weights[3, 0] == pytest.approx(-2.4)
    assert weights[3, 62] == pytest.approx(1.5)
    assert weights[4, 31 + 10] == pytest.approx(0.75 * 10 / 31)
    assert weights[1, 31] == 0


def test_weights_keep_the_code_order():
    # a curve that rises with the code stays rising, never mirrored
    weights = summer.weights_from(linear_curve(), [1.5] * 5, [-1.5] * 5)
    assert np.all(np.diff(weights, axis=1) > 0)


def test_weights_reject_a_short_curve():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(linear_curve()[:-1], [1.5] * 5, [-1.5] * 5)


def test_weights_reject_a_missing_tap():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(linear_curve(), [1.5] * 4, [-1.5] * 5)


def test_weights_reject_a_swapped_sign():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(-linear_curve(), [1.5] * 5, [-1.5] * 5)
    with pytest.raises(spice.SimulationError):
        summer.weights_from(linear_curve(), [1.5, 1.5, -1.5, 1.5, 1.5], [-1.5] * 5)


def test_weights_reject_a_value_that_is_not_a_number():
    curve = linear_curve()
    curve[5] = np.nan
    with pytest.raises(spice.SimulationError):
        summer.weights_from(curve, [1.5] * 5, [-1.5] * 5)


def test_dc_gain_known_answer():
    # +-10 mV on each side is a 40 mV differential swing in all
    assert summer.dc_gain(0.03, -0.03, 0.01) == pytest.approx(1.5)
    assert summer.dc_gain(-0.03, 0.03, 0.01) == pytest.approx(-1.5)


def test_dc_gain_rejects_a_zero_step():
    with pytest.raises(ValueError):
        summer.dc_gain(0.03, -0.03, 0)


def test_gain_points_cover_the_curve_and_every_other_tap():
    points = summer.gain_points()
    curve = [code for label, tap, code in points if label.startswith("curve")]
    assert curve == list(summer.CODES)
    assert ("plus_0", 0, 31) in points and ("minus_4", 4, -31) in points
    assert not any(label.endswith(f"_{summer.CURVE_TAP}") for label, _, _ in points if not label.startswith("curve"))


def test_step_alters_drive_both_sides_in_antiphase():
    assert summer.step_alters(2, 1) == [f"alter vx2p dc = {summer.INPUT_CM + summer.INPUT_STEP}",
                                        f"alter vx2n dc = {summer.INPUT_CM - summer.INPUT_STEP}"]


def test_ratio_rejects_a_dead_input():
    data = np.array([[1e7, 1.0, 0.0, 1e7, 1.0, 0.0], [2e7, 1.0, 0.0, 2e7, 0.0, 0.0]])
    with pytest.raises(spice.SimulationError):
        summer.ratio(data)


# input load

def test_input_cap_known_answer():
    # 100 fF at 1 GHz draws j * 2 pi * 1e9 * 100e-15 A per volt
    current = 1j * 2 * np.pi * 1e9 * 100e-15 * 0.5
    assert summer.input_cap_ff(1e9, current, 0.5) == pytest.approx(100)
    assert summer.input_cap_ff(2e9, current, 0.5) == pytest.approx(50)


def test_input_cap_ignores_the_conductance_and_keeps_the_sign():
    current = (1e-3 + 1j * 2 * np.pi * 1e9 * 40e-15) * 0.25
    assert summer.input_cap_ff(1e9, current, 0.25) == pytest.approx(40)
    assert summer.input_cap_ff(1e9, -current, 0.25) == pytest.approx(-40)


def test_input_cap_rejects_bad_input():
    with pytest.raises(ValueError):
        summer.input_cap_ff(1e9, 1e-6j, 0)
    with pytest.raises(ValueError):
        summer.input_cap_ff(0, 1e-6j, 0.5)


# headroom

def test_headroom_picks_the_smallest_in_either_order():
    first = {"hr_zero_0_xquad1": 0.080, "hr_plus_2_xtailn": 0.030}
    second = {"hr_plus_2_xtailn": 0.030, "hr_zero_0_xquad1": 0.080}
    assert summer.headroom(first) == (0.030, "hr_plus_2_xtailn")
    assert summer.headroom(second) == (0.030, "hr_plus_2_xtailn")


def test_headroom_keeps_a_negative_margin():
    assert summer.headroom({"a": 0.02, "b": -0.01})[0] == pytest.approx(-0.01)


def test_headroom_rejects_no_devices():
    with pytest.raises(spice.SimulationError):
        summer.headroom({})


# deck

def test_bench_loads_four_slicers_and_every_tap():
    text = summer.bench(1.2)
    assert text.count(" slicer") == 4
    assert text.count(" tap_dac") == 5
    assert "x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n" in text


def test_input_alters_excite_one_tap():
    lines = summer.input_alters(3)
    assert "alter vx3p acmag = 0.5" in lines and "alter vx3n acmag = 0.5" in lines
    assert "alter vx1p acmag = 0" in lines
    assert sum(line.endswith("0.5") for line in lines) == 2
