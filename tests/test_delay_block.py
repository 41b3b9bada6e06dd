"""Known answers for the delay block's own measurement and deck checks."""

import numpy as np
import pytest

from rxlane import spice
from rxlane.blocks import delay

WINDOW = 10e-9
TONES = (400e6, 500e6)


def two_tone(a3=0.0, low_gain=1.0, high_gain=1.0, points=8000, start=0.0):
    time = start + np.linspace(0, WINDOW, points)
    signal = low_gain * 0.1 * np.cos(2 * np.pi * TONES[0] * time) + high_gain * 0.1 * np.cos(2 * np.pi * TONES[1] * time)
    return time, signal + a3 * signal ** 3


def test_clean_tones_have_no_im3():
    time, wave = two_tone()
    assert delay.two_tone_im3_db(time, wave, 0, WINDOW, TONES) < -80


def test_cubic_term_gives_the_textbook_product():
    # y = x + a3 x^3 with two tones of amplitude A: IM3 = 3/4 a3 A^2 against the tone (a3 A^2 small)
    a3 = 2.0
    time, wave = two_tone(a3=a3)
    expected = 20 * np.log10(0.75 * a3 * 0.1 ** 2 / (1 + 9 / 4 * a3 * 0.1 ** 2))
    assert delay.two_tone_im3_db(time, wave, 0, WINDOW, TONES) == pytest.approx(expected, abs=0.1)


def test_twice_the_amplitude_raises_im3_by_twelve_db():
    # a relative third-order product grows with the square of the amplitude
    time, small = two_tone(a3=0.5)
    _, large = two_tone(a3=0.5, low_gain=2, high_gain=2)
    step = delay.two_tone_im3_db(time, large, 0, WINDOW, TONES) - delay.two_tone_im3_db(time, small, 0, WINDOW, TONES)
    expected = 20 * np.log10((0.04 / (1 + 9 / 4 * 0.5 * 0.04)) / (0.01 / (1 + 9 / 4 * 0.5 * 0.01)))
    assert step == pytest.approx(expected, abs=0.1)


def test_worst_product_is_taken_in_either_order():
    time = np.linspace(0, WINDOW, 8000)
    base = 0.1 * np.cos(2 * np.pi * TONES[0] * time) + 0.1 * np.cos(2 * np.pi * TONES[1] * time)
    lower = base + 0.01 * np.cos(2 * np.pi * 300e6 * time) + 0.001 * np.cos(2 * np.pi * 600e6 * time)
    upper = base + 0.001 * np.cos(2 * np.pi * 300e6 * time) + 0.01 * np.cos(2 * np.pi * 600e6 * time)
    assert delay.two_tone_im3_db(time, lower, 0, WINDOW, TONES) == pytest.approx(-20, abs=0.1)
    assert delay.two_tone_im3_db(time, upper, 0, WINDOW, TONES) == pytest.approx(-20, abs=0.1)


def test_window_is_taken_after_the_settling_time():
    time = np.linspace(0, 2 * WINDOW, 16000)
    wave = 0.1 * np.cos(2 * np.pi * TONES[0] * time) + 0.1 * np.cos(2 * np.pi * TONES[1] * time)
    wave[time < WINDOW] = np.sign(wave[time < WINDOW])
    # the one sample interpolated across the edge of the window costs some depth
    assert delay.two_tone_im3_db(time, wave, WINDOW, WINDOW, TONES) < -45
    assert delay.two_tone_im3_db(time, wave, 0, WINDOW, TONES) > -30


def test_window_outside_the_data_fails():
    time, wave = two_tone()
    with pytest.raises(ValueError, match="outside"):
        delay.two_tone_im3_db(time, wave, 1e-9, WINDOW, TONES)


def test_window_not_a_whole_number_of_periods_fails():
    time, wave = two_tone()
    with pytest.raises(ValueError, match="whole number"):
        delay.two_tone_im3_db(time, wave, 0, 9.5e-9, TONES)


def test_garbled_wave_fails():
    time, wave = two_tone()
    wave[100] = np.nan
    with pytest.raises(ValueError):
        delay.two_tone_im3_db(time, wave, 0, WINDOW, TONES)
    with pytest.raises(ValueError):
        delay.two_tone_im3_db(time, wave[:-1], 0, WINDOW, TONES)


def test_silent_output_fails():
    time, _ = two_tone()
    with pytest.raises(ValueError, match="no signal"):
        delay.two_tone_im3_db(time, np.zeros(time.size), 0, WINDOW, TONES)


def test_codes_out_of_range_fail_before_any_run(tmp_path):
    corner = spice.Corner("tt", 1.2, 27, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    with pytest.raises(ValueError, match="0 to 31"):
        delay.characterise(corner, codes=[16, 32])
    with pytest.raises(ValueError):
        delay.characterise(corner, codes=[])


def test_code_levels_in_the_deck():
    deck = delay._ac_deck(1.2, [16, 5])
    # code 16 drives d4 only, and code 5 is altered in afterwards
    assert "vd4 d4s 0 1.2" in deck and "vd0 d0s 0 0" in deck
    block = deck.split("let itune_5")[0].split("wrdata ac_16.txt")[1]
    assert "alter vd0 dc = 1.2" in block and "alter vd2 dc = 1.2" in block and "alter vd4 dc = 0" in block


def test_frequency_grid_is_ten_megahertz_steps_to_two_gigahertz():
    deck = delay._ac_deck(1.2, [16])
    assert f"ac lin 200 {10e6} {2e9}" in deck
