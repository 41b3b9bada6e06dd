"""Known-answer cases for rxlane.model on synthetic lanes."""

import dataclasses

import numpy as np
import pytest
from scipy.special import ndtr

from rxlane import measure, model

FREQ = np.arange(1, 2001) * 10e6
UI = 500e-12
EDGE = 60e-12
AMPLITUDE = 0.45
BULK = 1e-9
STEP = 1e-3


def delay(tau):
    return np.exp(-2j * np.pi * FREQ * tau)


def gaussian(f0):
    return np.exp(-0.5 * (FREQ / f0) ** 2)


def low_pass(fc):
    return 1 / (1 + 1j * FREQ / fc)


def nominal_cell(code):
    return 250e-12


def tunable_cell(code):
    return 250e-12 * (0.75 + 0.5 * code / 31)


def lane(channel, cell=nominal_cell, gain=0.25, signs=(1, 1, 1, 1, 1), **changes):
    """Tap k sees the channel through k ideal cells, and every tap weight is linear in its code."""
    inputs = np.zeros((32, 5, FREQ.size), complex)
    for code in range(32):
        for k in range(5):
            inputs[code, k] = signs[k] * channel * delay(k * cell(code))
    fields = dict(corner="tt", freq_hz=FREQ, tap_inputs=inputs,
                  tap_weight=np.tile(gain * np.arange(-31, 32) / 31, (5, 1)),
                  summer_shape=np.ones(FREQ.size, complex), threshold_step_v=STEP,
                  slicer_offset_v=np.zeros(4), sampling_delay_s={"ck0": 150e-12, "ck180": 170e-12})
    fields.update(changes)
    return model.LaneData(**fields)


def gaussian_pulse(t, f0):
    """Trapezoid with centred edges through a Gaussian filter, by direct integration."""
    sigma = 1 / (2 * np.pi * f0)
    shifts = np.linspace(-EDGE / 2, EDGE / 2, 601)
    t = np.atleast_1d(t)[:, None] - shifts
    box = AMPLITUDE * (ndtr(t / sigma) - ndtr((t - UI) / sigma))
    return np.trapezoid(box, shifts, axis=1) / EDGE


def low_pass_step(t, fc):
    """Unit step with a centred linear edge through a first-order low-pass."""
    tau = 1 / (2 * np.pi * fc)

    def ramp(x):
        x = np.maximum(x, 0)
        return x - tau * (1 - np.exp(-x / tau))

    return (ramp(t + EDGE / 2) - ramp(t - EDGE / 2)) / EDGE


def low_pass_pulse(t, fc):
    return AMPLITUDE * (low_pass_step(t, fc) - low_pass_step(t - UI, fc))


def main_tap(k, code=31):
    taps = [0] * 5
    taps[k] = code
    return taps


# pulse response

def test_all_pass_pulse_area_and_level():
    data = lane(delay(BULK), gain=1.0)
    t, p = model.pulse_response(data, main_tap(0), 16)
    assert np.sum(p) * (t[1] - t[0]) == pytest.approx(AMPLITUDE * UI, rel=1e-6)
    assert t[1] - t[0] == pytest.approx(1e-12)
    level = np.interp(BULK + np.array([-100e-12, 250e-12, 600e-12]), t, p)
    assert level[1] == pytest.approx(AMPLITUDE, rel=0.01)
    assert abs(level[0]) < 0.01 * AMPLITUDE
    assert abs(level[2]) < 0.01 * AMPLITUDE


def test_gaussian_pulse_matches_integral_and_peaks_at_its_centre():
    data = lane(gaussian(1e9) * delay(BULK))
    t, p = model.pulse_response(data, main_tap(0), 16)
    probe = BULK + np.array([-300, 0, 250, 500, 900]) * 1e-12
    assert np.interp(probe, t, p) == pytest.approx(0.25 * gaussian_pulse(probe - BULK, 1e9), abs=1e-5)
    assert model.peak_phase(data, main_tap(0), 16) == pytest.approx(BULK + UI / 2, abs=1e-12)


def test_first_order_pulse_matches_closed_form():
    data = lane(low_pass(500e6) * delay(BULK), gain=1.0)
    t, p = model.pulse_response(data, main_tap(0), 16)
    probe = np.array([0, 100, 300, 500, 700, 1000, 1500]) * 1e-12
    expected = low_pass_pulse(probe, 500e6)
    assert np.interp(BULK + probe, t, p) == pytest.approx(expected, abs=1e-3)

    fine = np.arange(0, 1e-9, 0.05e-12)
    expected_peak = fine[np.argmax(low_pass_pulse(fine, 500e6))]
    assert model.peak_phase(data, main_tap(0), 16) == pytest.approx(BULK + expected_peak, abs=2e-12)


def test_tap_weights_scale_and_sign_the_pulse():
    data = lane(gaussian(1e9) * delay(BULK))
    _, full = model.pulse_response(data, main_tap(0), 16)
    _, inverted = model.pulse_response(data, main_tap(0, -31), 16)
    _, partial = model.pulse_response(data, main_tap(0, 15), 16)
    assert inverted == pytest.approx(-full, abs=1e-9)
    assert partial == pytest.approx(full * 15 / 31, abs=1e-9)


def test_cursors_at_known_instants():
    data = lane(gaussian(1e9) * delay(BULK))
    phase = BULK + UI / 2
    c = model.cursors(data, main_tap(0), 16, phase)
    expected = 0.25 * gaussian_pulse(np.arange(-4, 13) * UI + UI / 2, 1e9)
    assert c.shape == (17,)
    assert c == pytest.approx(expected, abs=1e-5)
    assert c[4] > 0.8 * 0.25 * AMPLITUDE


def test_second_tap_lands_one_ui_later():
    data = lane(gaussian(1e9) * delay(BULK))
    phase = BULK + UI / 2
    first = model.cursors(data, main_tap(0), 16, phase)
    later = model.cursors(data, main_tap(2), 16, phase)
    assert later[5:] == pytest.approx(first[4:-1], abs=1e-6)
    assert later[4] == pytest.approx(first[3], abs=1e-6)


# eye from cursors

def cursor_set(main=0.1, first=0.03, others=None):
    c = np.zeros(17)
    c[4], c[5] = main, first
    for index, value in (others or {}).items():
        c[index] = value
    return c


def test_eye_from_cursors_known_values():
    c = cursor_set(others={3: 0.005, 6: -0.01})
    assert model.eye_from_cursors(c, 0.03) == pytest.approx(2 * (0.1 - 0.015))
    assert model.eye_from_cursors(c, 0.0) == pytest.approx(2 * (0.1 - 0.03 - 0.015))
    assert model.eye_from_cursors(c, 0.05) == pytest.approx(2 * (0.1 - 0.02 - 0.015))


def test_eye_from_cursors_is_symmetric_about_h1_and_isi_sign():
    low = model.eye_from_cursors(cursor_set(others={6: 0.01}), 0.02)
    high = model.eye_from_cursors(cursor_set(others={6: -0.01}), 0.04)
    assert low == pytest.approx(high) == pytest.approx(2 * (0.1 - 0.01 - 0.01))


def test_inverted_main_cursor_closes_the_eye():
    assert model.eye_from_cursors(cursor_set(main=-0.1, first=0.0), 0.0) == pytest.approx(-0.2)


@pytest.mark.parametrize("c", [np.zeros(16), np.zeros(18), np.zeros((17, 1)), cursor_set(others={7: np.nan})])
def test_eye_from_cursors_rejects_bad_cursors(c):
    with pytest.raises(ValueError):
        model.eye_from_cursors(c, 0.0)


# bench clocks

def test_clock_edges_by_hand():
    data = lane(delay(BULK))
    edges = model.clock_edges(data, 1.23e-9, 2e-9)
    assert edges["ck0"] == pytest.approx(2.08e-9, abs=1e-15)
    assert edges["ck180"] == pytest.approx(2.56e-9, abs=1e-15)


def test_clock_edges_wrap_into_the_first_period():
    data = lane(delay(BULK))
    edges = model.clock_edges(data, 0.1e-9, 2e-9)
    assert edges["ck0"] == pytest.approx(2.95e-9, abs=1e-15)
    assert edges["ck180"] == pytest.approx(2.43e-9, abs=1e-15)
    assert model.clock_edges(data, 150e-12, 2e-9)["ck0"] == pytest.approx(2e-9, abs=1e-15)


def test_clock_edges_follow_each_phase_delay():
    data = lane(delay(BULK), sampling_delay_s={"ck0": 170e-12, "ck180": 150e-12})
    edges = model.clock_edges(data, 1.23e-9, 2e-9)
    assert edges["ck0"] == pytest.approx(2.06e-9, abs=1e-15)
    assert edges["ck180"] == pytest.approx(2.58e-9, abs=1e-15)


# noiseless eye

def sent_bits():
    prbs = measure.prbs7(127)
    return np.concatenate([prbs[-16:], prbs, prbs[:24]])


def test_noiseless_eye_without_isi():
    data = lane(gaussian(5e9) * delay(BULK))
    codes = {"taps": main_tap(0), "delay": 16, "h1": 10}
    eye = model.noiseless_eye(data, codes, sent_bits(), BULK + UI / 2)
    assert eye == pytest.approx(2 * (AMPLITUDE * 0.25 - 0.010), abs=1e-5)


def test_noiseless_eye_reaches_the_peak_distortion_bound():
    channel = gaussian(5e9) * delay(BULK) * (1 + 0.2 * delay(UI) - 0.1 * delay(2 * UI))
    data = lane(channel)
    codes = {"taps": main_tap(0), "delay": 16, "h1": 20}
    phase = BULK + UI / 2
    expected = 2 * (0.1125 - abs(0.0225 - 0.020) - 0.01125)
    c = model.cursors(data, codes["taps"], codes["delay"], phase)
    assert model.eye_from_cursors(c, 0.020) == pytest.approx(expected, abs=1e-5)
    assert model.noiseless_eye(data, codes, sent_bits(), phase) == pytest.approx(expected, abs=1e-5)


def test_samples_follow_the_bits():
    data = lane(gaussian(5e9) * delay(BULK))
    bits = sent_bits()
    values = model.samples(data, {"taps": main_tap(0), "delay": 16}, bits, BULK + UI / 2)
    assert values == pytest.approx(0.25 * AMPLITUDE * (2 * bits - 1), abs=1e-5)


def test_samples_of_a_step_from_the_resting_line():
    # the line rests at the mean of balanced data, so a run of ones is a step of the level through the low-pass
    fc = 150e6
    data = lane(low_pass(fc) * delay(BULK))
    level = 0.25 * AMPLITUDE
    values = model.samples(data, {"taps": main_tap(0), "delay": 16}, np.ones(40, int), BULK + 100e-12)
    step = low_pass_step(100e-12 + np.arange(40) * UI, fc)
    assert values == pytest.approx(level * step, abs=2e-5)


def test_noiseless_eye_window():
    data = lane(gaussian(5e9) * delay(BULK))
    codes = {"taps": main_tap(0), "delay": 16, "h1": 0}
    bits = sent_bits()
    assert model.noiseless_eye(data, codes, bits, BULK + UI / 2, count=127) == pytest.approx(0.225, abs=1e-5)
    with pytest.raises(ValueError):
        model.noiseless_eye(data, codes, bits, BULK + UI / 2, count=bits.size)


# bad input

def fields():
    data = lane(delay(BULK))
    return {field.name: getattr(data, field.name) for field in dataclasses.fields(data)}


@pytest.mark.parametrize("name, value", [
    ("tap_inputs", np.zeros((31, 5, 2000), complex)),
    ("tap_weight", np.zeros((5, 64))),
    ("summer_shape", np.ones(1999)),
    ("slicer_offset_v", np.zeros(3)),
    ("freq_hz", np.concatenate([FREQ[:1000], FREQ[1000:] + 1e6])),
    ("freq_hz", FREQ - 10e6),
    ("freq_hz", FREQ[::-1]),
    ("summer_shape", np.where(FREQ > 1e9, np.nan, 1.0)),
    ("threshold_step_v", 0.0),
    ("threshold_step_v", float("nan")),
    ("tx_edge_s", 600e-12),
    ("sampling_delay_s", {"ck0": 150e-12}),
    ("sampling_delay_s", {"ck0": 150e-12, "ck180": None}),
])
def test_bad_lane_data_is_refused(name, value):
    bad = fields()
    bad[name] = value
    with pytest.raises(ValueError):
        model.LaneData(**bad)


def test_data_spoiled_after_construction_is_refused():
    data = lane(delay(BULK))
    data.tap_inputs[3, 2, 100] = np.nan
    with pytest.raises(ValueError):
        model.peak_phase(data, model.RESET_CODES["taps"], model.RESET_CODES["delay"])


@pytest.mark.parametrize("taps, code", [([0, 32, 0, 0, 0], 16), ([0, 0, 0, 0], 16), ([0, 24, 0, 0, 0], 32),
                                        ([0, 24, 0, 0, 0], -1), ([0, 1.5, 0, 0, 0], 16)])
def test_bad_codes_are_refused(taps, code):
    data = lane(delay(BULK))
    with pytest.raises(ValueError):
        model.pulse_response(data, taps, code)
    with pytest.raises(ValueError):
        model.cursors(data, taps, code, 1e-9)


def test_bad_bits_and_phase_are_refused():
    data = lane(delay(BULK))
    codes = {"taps": main_tap(0), "delay": 16, "h1": 0}
    with pytest.raises(ValueError):
        model.noiseless_eye(data, codes, [0, 1, 2] * 10, 1e-9)
    with pytest.raises(ValueError):
        model.noiseless_eye(data, codes, [0, 1] * 8, 1e-9)
    with pytest.raises(ValueError):
        model.noiseless_eye(data, {**codes, "h1": 128}, sent_bits(), 1e-9)
    with pytest.raises(ValueError):
        model.noiseless_eye(data, {"taps": main_tap(0), "delay": 16}, sent_bits(), 1e-9)
    with pytest.raises(ValueError):
        model.clock_edges(data, float("nan"), 0.0)
    with pytest.raises(ValueError):
        model.cursors(data, codes["taps"], 16, None)


# short-channel mode

def short_lane(**changes):
    """Taps 3 and 4 see nothing, as with delay cells 3 and 4 powered down."""
    return lane(gaussian(5e9) * delay(BULK), signs=(1, 1, 1, 0, 0), en_long=0, **changes)


@pytest.mark.parametrize("value", [2, -1, True, 0.0, 1.0, "1", None, np.array([0])])
def test_bad_en_long_is_refused(value):
    bad = fields()
    bad["en_long"] = value
    with pytest.raises(ValueError, match="en_long"):
        model.LaneData(**bad)


def test_en_long_defaults_to_1_and_takes_numpy_integers():
    assert lane(delay(BULK)).en_long == 1
    data = lane(delay(BULK), en_long=np.int64(0))
    assert data.en_long == 0 and type(data.en_long) is int


@pytest.mark.parametrize("en_long", [0, 1])
def test_en_long_survives_the_npz(tmp_path, en_long):
    data = lane(gaussian(5e9) * delay(BULK), en_long=en_long)
    data.save(tmp_path / "lane.npz")
    loaded = model.LaneData.load(tmp_path / "lane.npz")
    assert loaded.en_long == en_long
    assert np.array_equal(loaded.tap_inputs, data.tap_inputs)


def stored_fields(tmp_path):
    lane(delay(BULK), en_long=0).save(tmp_path / "lane.npz")
    with np.load(tmp_path / "lane.npz") as stored:
        return {name: stored[name] for name in stored.files}


def test_a_file_without_en_long_loads_as_1(tmp_path):
    stored = stored_fields(tmp_path)
    del stored["en_long"]
    np.savez(tmp_path / "old.npz", **stored)
    assert model.LaneData.load(tmp_path / "old.npz").en_long == 1


@pytest.mark.parametrize("value", [0.5, 2, [0, 1], "0"])
def test_a_garbled_en_long_in_a_file_is_refused(tmp_path, value):
    stored = stored_fields(tmp_path)
    stored["en_long"] = value
    np.savez(tmp_path / "bad.npz", **stored)
    with pytest.raises(ValueError, match="en_long"):
        model.LaneData.load(tmp_path / "bad.npz")


@pytest.mark.parametrize("taps", [[0, 24, 0, 1, 0], [0, 24, 0, 0, -31], [0, 0, 0, 31, 31]])
def test_short_lane_refuses_a_code_on_tap_3_or_4(taps):
    data = short_lane()
    phase = BULK + UI / 2
    codes = {"taps": taps, "delay": 16, "h1": 0}
    for call in (lambda: model.pulse_response(data, taps, 16), lambda: model.peak_phase(data, taps, 16),
                 lambda: model.cursors(data, taps, 16, phase), lambda: model.samples(data, codes, sent_bits(), phase),
                 lambda: model.noiseless_eye(data, codes, sent_bits(), phase)):
        with pytest.raises(ValueError, match="taps 3 and 4"):
            call()

    # the same codes are fine where cells 3 and 4 run
    assert model.cursors(lane(gaussian(5e9) * delay(BULK)), taps, 16, phase).shape == (17,)


def test_short_lane_takes_the_three_taps():
    data = short_lane()
    phase = BULK + UI / 2
    c = model.cursors(data, [0, 0, 31, 0, 0], 16, phase)
    assert c[5] == pytest.approx(0.25 * AMPLITUDE, abs=1e-5)
    eye = model.noiseless_eye(data, {"taps": main_tap(0), "delay": 16, "h1": 0, "en_long": 0}, sent_bits(), phase)
    assert eye == pytest.approx(2 * 0.25 * AMPLITUDE, abs=1e-5)


@pytest.mark.parametrize("data, en_long", [(lane(gaussian(5e9) * delay(BULK)), 0), (short_lane(), 1)])
def test_codes_for_the_other_mode_are_refused(data, en_long):
    codes = {"taps": main_tap(0), "delay": 16, "h1": 0, "en_long": en_long}
    with pytest.raises(ValueError, match="en_long"):
        model.noiseless_eye(data, codes, sent_bits(), BULK + UI / 2)
    with pytest.raises(ValueError, match="en_long"):
        model.samples(data, codes, sent_bits(), BULK + UI / 2)
