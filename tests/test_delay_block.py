"""Known answers for the delay block's own measurement and deck checks."""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from rxlane import spice
from rxlane.blocks import delay, saturation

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


def settled_steps(gain=0.8, offset=0.05, high_gain=None, low_gain=None, tau=100e-12, points=4000):
    # input steps 0 -> +a -> -a at the deck's own times, output a first-order lag of it
    times = delay._step_times()
    time = np.linspace(0, times[-1], points)
    half = delay.STEP_PEAK_V
    wave_in = np.interp(time, times, [0, 0, half, half, -half, -half])
    target = np.where(wave_in >= 0, (high_gain or gain) * wave_in, (low_gain or gain) * wave_in)
    wave_out = np.empty_like(target)
    wave_out[0] = 0
    for index in range(1, time.size):
        step = (time[index] - time[index - 1]) / tau
        wave_out[index] = wave_out[index - 1] + (target[index] - wave_out[index - 1]) * (1 - np.exp(-step))
    return time, wave_in, wave_out + offset


def test_long_run_gain_of_a_linear_lag():
    time, wave_in, wave_out = settled_steps(gain=0.8)
    assert delay.long_run_gain(time, wave_in, wave_out, *delay._step_windows()) == pytest.approx(0.8, abs=0.002)


def test_inverted_output_gives_a_negative_gain():
    time, wave_in, wave_out = settled_steps(gain=-1.25, offset=0)
    assert delay.long_run_gain(time, wave_in, wave_out, *delay._step_windows()) == pytest.approx(-1.25, abs=0.003)


def test_unequal_levels_give_the_mean_slope_in_either_window_order():
    # high level at 1.1, low level at 0.9 of the input: the step is 1.0 of the input step
    time, wave_in, wave_out = settled_steps(high_gain=1.1, low_gain=0.9)
    high, low = delay._step_windows()
    assert delay.long_run_gain(time, wave_in, wave_out, high, low) == pytest.approx(1.0, abs=0.003)
    assert delay.long_run_gain(time, wave_in, wave_out, low, high) == pytest.approx(1.0, abs=0.003)


def test_step_windows_sit_on_settled_levels():
    times = delay._step_times()
    (high_start, high_stop), (low_start, low_stop) = delay._step_windows()
    assert times[2] + 3e-9 <= high_start < high_stop == times[3]
    assert times[4] + 3e-9 <= low_start < low_stop == times[5]


def test_unsettled_window_misses_the_gain():
    time, wave_in, wave_out = settled_steps(gain=0.8, tau=2e-9)
    assert delay.long_run_gain(time, wave_in, wave_out, *delay._step_windows()) < 0.78


def test_bad_step_inputs_fail():
    time, wave_in, wave_out = settled_steps()
    windows = delay._step_windows()
    garbled = wave_out.copy()
    garbled[10] = np.inf
    with pytest.raises(ValueError):
        delay.long_run_gain(time, wave_in, garbled, *windows)
    with pytest.raises(ValueError):
        delay.long_run_gain(time, wave_in, wave_out[:-1], *windows)
    with pytest.raises(ValueError, match="outside"):
        delay.long_run_gain(time[:1000], wave_in[:1000], wave_out[:1000], *windows)
    with pytest.raises(ValueError, match="no input step"):
        delay.long_run_gain(time, np.zeros(time.size), wave_out, *windows)


def test_step_deck_drives_the_sides_apart():
    deck = delay._step_deck(1.2, 20)
    half = delay.STEP_PEAK_V / 2
    positive = next(line for line in deck.splitlines() if line.startswith("vp sp cm pwl("))
    negative = next(line for line in deck.splitlines() if line.startswith("vn sn cm pwl("))
    assert f" {half:g} " in positive and f" {-half:g}" in positive.split(f" {half:g} ", 2)[-1]
    assert f" {-half:g} " in negative
    assert f"tran {delay.STEP_TRAN_S} {delay._step_times()[-1]} " in deck
    assert "vd2 d2s 0 1.2" in deck and "vd4 d4s 0 1.2" in deck


# two-tone levels

def sin_sources(deck):
    """(plus node, minus node, amplitude, frequency) of every sine source in a deck."""
    found = []
    for line in deck.splitlines():
        match = re.match(r"v\w+ (\w+) (\w+) sin\(0 (\S+) (\S+)\)", line)
        if match:
            found.append((match[1], match[2], float(match[3]), float(match[4])))
    return found


def differential_amplitudes(found, gains=None):
    """Differential amplitude of each tone: the sources in series from sp down to the common mode,
    less those from sn, each tone scaled by its gain to the cell's input."""
    amplitudes = {}
    for start, sign in (("sp", 1), ("sn", -1)):
        node = start
        while node != "cm":
            plus, minus, amplitude, freq = next(source for source in found if source[0] == node)
            amplitudes[freq] = amplitudes.get(freq, 0.0) + sign * amplitude * (gains or {}).get(freq, 1.0)
            node = minus
    return amplitudes


@pytest.mark.parametrize("name, level", [("im3", 0.35), ("im3_0p3", 0.3)])
def test_two_tone_deck_drives_the_level_named_by_its_figure(name, level):
    # delay_im3_db at 0.35 Vppd and delay_im3_0p3_db at 0.3 Vppd: two equal tones of level / 4 each,
    # whose envelope swings the level peak to peak (0.7 Vppd would be 0.175 V a tone)
    assert delay.IM3_LEVELS_VPPD[name] == level
    amplitudes = differential_amplitudes(sin_sources(delay._im3_deck(1.2, 16, level)))
    assert sorted(amplitudes) == sorted(delay.TONES_HZ)
    for amplitude in amplitudes.values():
        assert amplitude == pytest.approx(level / 4, rel=1e-4)


def test_source_makes_up_for_the_input_loss_of_each_tone():
    gains = (0.98, 0.95)
    found = sin_sources(delay._im3_deck(1.2, 16, 0.35, gains))
    for amplitude in differential_amplitudes(found, dict(zip(delay.TONES_HZ, gains))).values():
        assert amplitude == pytest.approx(0.35 / 4, rel=1e-4)


def test_tone_amplitude_on_each_side_is_an_eighth_of_the_level():
    assert delay.tone_amplitudes(0.35) == pytest.approx((0.04375, 0.04375))
    assert delay.tone_amplitudes(0.3, (0.5, 1.0)) == pytest.approx((0.075, 0.0375))


@pytest.mark.parametrize("level, gains", [(0, (1, 1)), (-0.35, (1, 1)), (np.nan, (1, 1)), (0.35, (1, 0)),
                                          (0.35, (1,)), (0.35, (1, np.nan))])
def test_bad_level_or_gains_fail(level, gains):
    with pytest.raises(ValueError):
        delay.tone_amplitudes(level, gains)


def test_level_of_two_known_tones():
    # 0.0875 V a tone is 0.35 Vppd together; a level read as the peak would give 0.175
    time, wave = two_tone(low_gain=0.875, high_gain=0.875)
    assert delay.two_tone_level_vppd(time, wave, 0, WINDOW, TONES) == pytest.approx(0.35, rel=1e-3)
    time, wave = two_tone(low_gain=0.5, high_gain=1.0)
    assert delay.two_tone_level_vppd(time, wave, 0, WINDOW, TONES) == pytest.approx(0.3, rel=1e-3)


def test_level_ignores_what_lies_before_the_window_and_off_the_tones():
    time = np.linspace(-WINDOW, WINDOW, 16000)
    wave = 0.0875 * (np.cos(2 * np.pi * TONES[0] * time) + np.sin(2 * np.pi * TONES[1] * time))
    wave += 0.05 * np.cos(2 * np.pi * 300e6 * time)
    wave[time < 0] = 1.0
    assert delay.two_tone_level_vppd(time, wave, 0, WINDOW, TONES) == pytest.approx(0.35, rel=2e-3)


def test_level_with_bad_input_fails():
    time, wave = two_tone()
    with pytest.raises(ValueError, match="outside"):
        delay.two_tone_level_vppd(time, wave, 1e-9, WINDOW, TONES)
    garbled = wave.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        delay.two_tone_level_vppd(time, garbled, 0, WINDOW, TONES)
    with pytest.raises(ValueError):
        delay.two_tone_level_vppd(time, wave[:-1], 0, WINDOW, TONES)


# Tail margins: a stand-in cell whose tails sit at known drain voltages

STAND_IN = """
.subckt delay_cell inp inn outp outn en ibias itune vdd vss
xref itune itune vss vss sg13_lv_nmos w=10u l=0.5u ng=2
vfirst first vss {first}
xfirst first itune vss vss sg13_lv_nmos w=10u l=0.5u ng=2
vsecond second vss {second}
xsecond second itune vss vss sg13_lv_nmos w=10u l=0.5u ng=2
vpair pair vss 0.02
xpair pair inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
rbias ibias vss 10k
routp outp vss 10k
routn outn vss 10k
.ends delay_cell
"""


def stand_in_corner(first, second):
    root = Path(__file__).resolve().parents[1] / "build" / "work" / "saturation" / f"tests_{first}_{second}"
    corner = spice.Corner.local("tt", root, cells=["bias_gen"])
    netlist = root / "stand_in.spice"
    netlist.write_text(corner.netlist.read_text() + STAND_IN.format(first=first, second=second))
    return replace(corner, netlist=netlist)


@pytest.fixture(scope="module")
def first_in_triode():
    return saturation.characterise(stand_in_corner(0.05, 0.6), codes=[0, 31])


def test_tail_in_triode_is_the_worst(first_in_triode):
    result = first_in_triode
    assert result["tails"] == ["xref", "xfirst", "xsecond"]
    assert result["margin_device"] == "xfirst"
    assert result["margin_mv"] < -20
    for code in (0, 31):
        vds, vdsat = result["table"][code]["xfirst"]
        assert vds == pytest.approx(0.05, abs=1e-3)
        assert 0.08 < vdsat < 0.4
        vds, vdsat = result["table"][code]["xsecond"]
        assert vds == pytest.approx(0.6, abs=1e-3)
        assert vds - vdsat > 0.3


def test_worst_code_is_the_larger_tune_current(first_in_triode):
    # Vdsat grows with the tail current, so the same drain voltage leaves less margin at code 31
    assert first_in_triode["margin_code"] == 31
    table = first_in_triode["table"]
    assert table[31]["xfirst"][1] > table[0]["xfirst"][1]


def test_worst_tail_in_the_other_order():
    result = saturation.characterise(stand_in_corner(0.6, 0.05), codes=[31, 0])
    assert result["margin_device"] == "xsecond"
    assert result["margin_code"] == 31
    assert result["margin_mv"] < -20


def test_worst_margin_known_answers():
    table = {0: {"xa": (0.30, 0.20), "xb": (0.25, 0.20)}, 5: {"xa": (0.15, 0.20), "xb": (0.40, 0.20)}}
    assert saturation.worst_margin(table) == (pytest.approx(-0.05), 5, "xa")
    swapped = {0: {"xa": (0.25, 0.20), "xb": (0.30, 0.20)}, 5: {"xa": (0.40, 0.20), "xb": (0.15, 0.20)}}
    assert saturation.worst_margin(swapped) == (pytest.approx(-0.05), 5, "xb")
    reordered = {5: table[5], 0: table[0]}
    assert saturation.worst_margin(reordered) == (pytest.approx(-0.05), 5, "xa")
    with pytest.raises(ValueError):
        saturation.worst_margin({})


def log_for(values):
    lines = []
    for code, row in values.items():
        lines.append(f"{saturation.MARKER} {code}")
        for name, (vds, vdsat) in row.items():
            lines.append(f"@n.xdut.{name}.nsg13_lv_nmos[vds] = {vds}")
            lines.append(f"@n.xdut.{name}.nsg13_lv_nmos[vdss] = {vdsat}")
    return "\n".join(lines) + "\n"


DEVICES = [("xa", "sg13_lv_nmos"), ("xb", "sg13_lv_nmos")]


def test_parse_reads_every_code_and_tail():
    log = log_for({0: {"xa": (0.3, 0.2), "xb": (0.25, 0.2)}, 16: {"xa": (0.28, 0.21), "xb": (0.22, 0.21)}})
    table = saturation.parse(log, [0, 16], DEVICES)
    assert table[16]["xb"] == (0.22, 0.21)
    assert table[0]["xa"] == (0.3, 0.2)


@pytest.mark.parametrize("log, codes", [
    (log_for({0: {"xa": (0.3, 0.2)}}), [0]),
    (log_for({0: {"xa": (0.3, 0.2), "xb": (0.25, 0.2)}}), [0, 16]),
    (log_for({0: {"xa": (0.3, 0.2), "xb": ("nan", 0.2)}}), [0]),
    (log_for({0: {"xa": (0.3, 0.2), "xb": (0.25, 0.2)}}).replace("= 0.25", "= -"), [0]),
])
def test_parse_missing_or_garbled_fails(log, codes):
    with pytest.raises(ValueError):
        saturation.parse(log, codes, DEVICES)


def test_tails_are_the_devices_on_the_tune_net():
    netlist = STAND_IN.format(first=0.1, second=0.2)
    assert saturation.tails(netlist) == [("xref", "sg13_lv_nmos"), ("xfirst", "sg13_lv_nmos"),
                                         ("xsecond", "sg13_lv_nmos")]
    with pytest.raises(ValueError, match="no transistor"):
        saturation.tails(netlist.replace("itune vss vss", "inp vss vss"))
    with pytest.raises(spice.SimulationError):
        saturation.tails(netlist.replace("delay_cell", "other_cell"))


def test_tail_codes_out_of_range_fail(tmp_path):
    corner = spice.Corner("tt", 1.2, 27, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    with pytest.raises(ValueError, match="0 to 31"):
        saturation.characterise(corner, codes=[32])


def test_fixture_load_is_the_resized_lower_pair():
    deck = delay._ac_deck(1.2, [16])
    assert "xgilp outp 0 cparasitic c=340f" in deck and "xgiln outn 0 cparasitic c=340f" in deck
