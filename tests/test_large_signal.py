"""Known answers for the in-place large-signal gain of the delay cells and the taps' lower pairs."""

import numpy as np
import pytest

from rxlane import spice
from rxlane.blocks import large_signal

# Norton currents of a fine symmetric sweep and of the slope pair
SWEEP = np.linspace(-8e-3, 8e-3, 161)
SLOPE = np.array([-1e-5, 1e-5])
# x0 per ampere of Norton current: 8 mA gives +-0.16 V, so x0 swings up to 0.32 Vppd
X0_PER_AMPERE = 20.0


def cubic(x, gain, a3):
    """y = gain (x + a3 x^3): between +-A/2 the gain is gain (1 + a3 A^2 / 4)."""
    return gain * (x + a3 * x ** 3)


def chain(current, cells, taps, fingers=(1, 1)):
    """Rows of NODES and probes for a line of cubic cells, pads at twice x0, and each tap's pair
    current split evenly over its fingers around a fixed bias."""
    x = [X0_PER_AMPERE * current]
    for gain, a3 in cells:
        x.append(cubic(x[-1], gain, a3))
    columns = [2 * x[0] / 2 + 0.7, -2 * x[0] / 2 + 0.7]
    for node in x:
        columns += [0.7 + node / 2, 0.7 - node / 2]
    for k, (gm, a3) in enumerate(taps):
        difference = cubic(x[k], gm, a3)
        columns += [(0.5e-3 + difference / 2) / fingers[0]] * fingers[0]
        columns += [(0.5e-3 - difference / 2) / fingers[1]] * fingers[1]
    return np.column_stack(columns)


def probes(fingers=(1, 1)):
    return [([f"p{k}_{i}" for i in range(fingers[0])], [f"n{k}_{i}" for i in range(fingers[1])])
            for k in range(5)]


LINEAR_CELLS = [(1.0, 0.0)] * 4
LINEAR_TAPS = [(2.8e-3, 0.0)] * 5


def evaluate(cells=LINEAR_CELLS, taps=LINEAR_TAPS, fingers=(1, 1)):
    slope = large_signal.symmetric_steps(SLOPE, chain(SLOPE, cells, taps, fingers))
    sweep = large_signal.symmetric_steps(SWEEP, chain(SWEEP, cells, taps, fingers))
    return large_signal.evaluate(slope, sweep, probes(fingers))


# one stage

def test_linear_line_has_no_deviation():
    result = evaluate()
    for stage in result["cells"] + result["taps"]:
        assert stage["large_signal_pct"] == pytest.approx(0, abs=1e-6)


def test_expanding_cell_gives_the_cubic_answer_at_the_top_of_the_range():
    # cell 1 sees x0, which is 0.225 Vppd at the pad's 0.45, so its range ends at 0.25 Vppd
    result = evaluate(cells=[(1.0, 2.0)] + LINEAR_CELLS[1:])
    assert result["cells"][0]["large_signal_pct"] == pytest.approx(100 * 2.0 * 0.25 ** 2 / 4, abs=0.01)
    assert result["cells"][1]["large_signal_pct"] == pytest.approx(0, abs=1e-6)


def test_compressing_tap_gives_a_negative_deviation():
    taps = LINEAR_TAPS[:2] + [(2.8e-3, -1.0)] + LINEAR_TAPS[3:]
    result = evaluate(taps=taps)
    assert result["taps"][2]["large_signal_pct"] == pytest.approx(-100 * 0.25 ** 2 / 4, abs=0.01)
    assert result["taps"][2]["small_signal_gain"] == pytest.approx(2.8e-3, rel=1e-6)


def test_level_is_peak_to_peak_between_the_symmetric_points():
    # a level read as the peak (A/2) would put the top of the range at 0.5 Vppd and give 4 times the answer
    result = evaluate(cells=[(1.0, 4.0)] + LINEAR_CELLS[1:])
    assert result["cells"][0]["large_signal_pct"] == pytest.approx(100 * 4.0 * 0.25 ** 2 / 4, abs=0.02)
    assert result["cells"][0]["swept_vppd"] == pytest.approx(0.32, rel=1e-6)


def test_range_follows_a_long_run_level_above_the_plan():
    # with a gain of 1.25 in cell 1, cell 2 sees 0.28125 Vppd at the pad's long-run swing
    result = evaluate(cells=[(1.25, 0.0), (1.0, 2.0), (1.0, 0.0), (1.0, 0.0)])
    second = result["cells"][1]
    assert second["long_run_vppd"] == pytest.approx(0.28125, rel=1e-6)
    assert second["large_signal_pct"] == pytest.approx(100 * 2.0 * 0.28125 ** 2 / 4, abs=0.01)
    assert result["cells"][0]["long_run_vppd"] == pytest.approx(0.225, rel=1e-6)


def test_pair_current_sums_every_finger():
    taps = [(2.8e-3, -1.0)] * 5
    result = evaluate(taps=taps, fingers=(3, 2))
    assert result["taps"][0]["small_signal_gain"] == pytest.approx(2.8e-3, rel=1e-6)
    assert result["taps"][0]["large_signal_pct"] == pytest.approx(-100 * 0.25 ** 2 / 4, abs=0.01)


def test_swapped_pair_gives_a_negative_gain_but_the_same_deviation():
    taps = [(-2.8e-3, -1.0)] * 5
    result = evaluate(taps=taps)
    assert result["taps"][0]["small_signal_gain"] == pytest.approx(-2.8e-3, rel=1e-6)
    assert result["taps"][0]["large_signal_pct"] == pytest.approx(-100 * 0.25 ** 2 / 4, abs=0.01)


# the worst

def test_worst_inside_the_range_is_found():
    levels = np.array([0.01, 0.05, 0.1, 0.15, 0.2, 0.3])
    gains = np.array([1.0, 1.0, 1.03, 1.01, 0.995, 0.99])
    assert large_signal.worst_deviation_pct(levels, gains, 1.0, 0.05, 0.25) == pytest.approx(3.0)


def test_worst_ends_are_interpolated():
    levels = np.array([0.0, 0.2, 0.3])
    gains = np.array([1.0, 1.0, 0.9])
    assert large_signal.worst_deviation_pct(levels, gains, 1.0, 0.05, 0.25) == pytest.approx(-5.0)


@pytest.mark.parametrize("values, expected", [([1.5, -2.0], -2.0), ([-2.0, 1.5], -2.0), ([2.0, -1.5], 2.0),
                                              ([-1.5, 2.0], 2.0), ([0.5, 0.7, -0.6], 0.7)])
def test_worst_of_a_group_in_either_order(values, expected):
    assert large_signal.worst(values) == expected


def test_group_figures_pick_the_worst_stage():
    result = evaluate(cells=[(1.0, 1.0), (1.0, -3.0), (1.0, 2.0), (1.0, 0.0)],
                      taps=[(2.8e-3, -2.0), (2.8e-3, 0.5)] + LINEAR_TAPS[2:])
    named = large_signal.figures(result)
    assert named["delay_large_signal_pct"] == pytest.approx(named["delay_cell2_large_signal_pct"])
    assert named["delay_large_signal_pct"] < -4
    assert named["tap_large_signal_pct"] == pytest.approx(named["tap0_large_signal_pct"])
    assert {f"tap{k}_long_run_vppd" for k in range(5)} <= set(named)
    assert {f"delay_cell{k}_swept_vppd" for k in range(1, 5)} <= set(named)


# bad input

def test_sweep_that_falls_short_of_the_range_fails():
    with pytest.raises(ValueError, match="covers"):
        large_signal.worst_deviation_pct([0.0, 0.1, 0.2], [1.0, 1.0, 1.0], 1.0, 0.05, 0.25)


def test_short_sweep_of_the_whole_line_fails():
    short = np.linspace(-4e-3, 4e-3, 81)
    slope = large_signal.symmetric_steps(SLOPE, chain(SLOPE, LINEAR_CELLS, LINEAR_TAPS))
    sweep = large_signal.symmetric_steps(short, chain(short, LINEAR_CELLS, LINEAR_TAPS))
    with pytest.raises(ValueError):
        large_signal.evaluate(slope, sweep, probes())


def test_asymmetric_sweep_fails():
    scale = SWEEP + 1e-4
    with pytest.raises(ValueError, match="symmetric"):
        large_signal.symmetric_steps(scale, chain(scale, LINEAR_CELLS, LINEAR_TAPS))


def test_garbled_sweep_fails():
    values = chain(SWEEP, LINEAR_CELLS, LINEAR_TAPS)
    values[40, 3] = np.nan
    with pytest.raises(ValueError):
        large_signal.symmetric_steps(SWEEP, values)
    with pytest.raises(ValueError):
        large_signal.symmetric_steps(SWEEP[:-1], chain(SWEEP, LINEAR_CELLS, LINEAR_TAPS))


def test_missing_probe_columns_fail():
    slope = large_signal.symmetric_steps(SLOPE, chain(SLOPE, LINEAR_CELLS, LINEAR_TAPS))
    sweep = large_signal.symmetric_steps(SWEEP, chain(SWEEP, LINEAR_CELLS, LINEAR_TAPS))
    with pytest.raises(ValueError, match="columns"):
        large_signal.evaluate(slope[:, :-1], sweep[:, :-1], probes())
    with pytest.raises(ValueError, match="both devices"):
        large_signal.evaluate(slope, sweep, probes()[:4])


def test_pad_that_never_reaches_its_long_run_swing_fails():
    with pytest.raises(ValueError, match="pad"):
        large_signal.level_at([0.1, 0.2, 0.3], [0.05, 0.1, 0.15], 0.45)


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        large_signal.read_sweep(tmp_path / "sweep.txt", 2)
    path = tmp_path / "shifted.txt"
    path.write_text("-1e-3 0.1 -0.9e-3 0.2\n1e-3 0.3 1e-3 0.4\n")
    with pytest.raises(spice.SimulationError, match="one finite sweep"):
        large_signal.read_sweep(path, 2)
    with pytest.raises(spice.SimulationError, match="columns"):
        large_signal.read_sweep(path, 3)


# deck and probes

def test_deck_sweeps_the_norton_source_symmetrically():
    deck = large_signal.sweep_deck("* circuit\n", "", ["@n.a[ids]"])
    assert "iemf txn txp dc 0" in deck
    assert "dc iemf -0.0001 0.0001 0.0002" in deck
    assert "dc iemf -0.008 0.008 0.001" in deck
    assert "save v(padp) v(padn) v(xana.x0p)" in deck and deck.count("@n.a[ids]") == 3


SCHEMATIC_SUMMER = """
.subckt gilbert xp xn wp wn sump sumn vtail vss
xlowp ap xp sp vss sg13_lv_nmos w=160u l=0.13u ng=20
xlown an xn sn vss sg13_lv_nmos w=160u l=0.13u ng=20
.ends gilbert
.subckt summer x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n outp outn ibias vdd vss
xtap0 x0p x0n w0p w0n sump sumn ibias vss gilbert
.ends summer
"""

# two groups of fingers for xlowp, and xlown with drain and source written the other way round
EXTRACTED_SUMMER = """
.subckt summer x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n outp outn ibias vdd vss
x1 xtap0_ap x0p xtap0_sp vss sg13_lv_nmos w=8u l=0.13u m=18
x2 xtap0_sp x0p xtap0_ap vss sg13_lv_nmos w=8u l=0.13u m=2
x3 xtap0_sn x0n xtap0_an vss sg13_lv_nmos w=8u l=0.13u m=20
x4 xtap0_ap x1p xtap0_sp vss sg13_lv_nmos w=8u l=0.13u m=20
.ends summer
"""


def test_schematic_probe_names_the_device_in_the_analog_path():
    positive, negative = large_signal.lower_pair_probes(SCHEMATIC_SUMMER, 0)
    assert positive == ["@n.xana.xsum.xtap0.xlowp.nsg13_lv_nmos[ids]"]
    assert negative == ["@n.xana.xsum.xtap0.xlown.nsg13_lv_nmos[ids]"]


def test_extracted_probes_take_every_finger_of_the_device():
    positive, negative = large_signal.lower_pair_probes(EXTRACTED_SUMMER, 0)
    assert sorted(positive) == ["@n.xana.xsum.x1.nsg13_lv_nmos[ids]", "@n.xana.xsum.x2.nsg13_lv_nmos[ids]"]
    assert negative == ["@n.xana.xsum.x3.nsg13_lv_nmos[ids]"]


def test_extracted_summer_without_the_tap_fails():
    with pytest.raises(spice.SimulationError):
        large_signal.lower_pair_probes(EXTRACTED_SUMMER, 1)


def test_saturation_past_the_range_is_left_out():
    # the line rises to 0.35 Vppd and then falls back; the range ends at the long-run level, 0.3
    levels = np.array([0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.34])
    steps = levels * (1 + 0.4 * levels ** 2)
    pad = np.linspace(0.2, 0.55, levels.size)
    stage = large_signal.stage_figures(1e-3, 1e-3, levels, steps, pad)
    assert stage["long_run_vppd"] == pytest.approx(0.3, rel=1e-6)
    assert stage["large_signal_pct"] == pytest.approx(100 * 0.4 * 0.3 ** 2, rel=1e-3)
    assert stage["swept_vppd"] == pytest.approx(0.35)


def test_saturation_inside_the_range_fails():
    levels = np.array([0.05, 0.1, 0.15, 0.2, 0.19, 0.3])
    pad = np.linspace(0.15, 0.65, levels.size)
    with pytest.raises(ValueError, match="covers"):
        large_signal.stage_figures(1e-3, 1e-3, levels, levels, pad)
