"""Known answers for bias_gen's tune-current figure: the design-current parser and the worst error."""

import re
from pathlib import Path

import numpy as np
import pytest

from rxlane.blocks import tune

CASES = Path(__file__).parent / "cases"


def test_design_current_is_read_from_the_deck():
    assert tune.design_current(CASES / "tune_design.sp") == (pytest.approx(4e-6), 7)


def test_the_delay_cell_deck_gives_45_to_200_ua():
    unit, fixed = tune.design_current()
    currents = tune.design_currents(unit, fixed)
    assert currents.size == 32
    assert currents[0] == pytest.approx(45e-6)
    assert currents[31] == pytest.approx(200e-6)


@pytest.mark.parametrize("text, value", [("5u", 5e-6), ("5U", 5e-6), ("2.5e-6", 2.5e-6), ("1meg", 1e6),
                                         (".5m", 5e-4), ("-3n", -3e-9)])
def test_spice_numbers(text, value):
    assert tune.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["5uA", "five", "5 u", "", "1e", "u5"])
def test_other_text_is_not_a_spice_number(text):
    with pytest.raises(ValueError):
        tune.spice_number(text)


def write_deck(folder, unit_line, fixed_line):
    deck = folder / "deck.sp"
    deck.write_text("title\n" + unit_line + "\n" + fixed_line + "\n.end\n")
    return deck


@pytest.mark.parametrize("unit_line, fixed_line, message", [
    ("* no unit", ".param tune_fixed = 9", "no '.param tune_unit"),
    (".param tune_unit = 5u", "* no fixed count", "no '.param tune_fixed"),
    (".param tune_unit = 5u\n.param tune_unit = 4u", ".param tune_fixed = 9", "2 '.param tune_unit"),
    (".param tune_unit 5u", ".param tune_fixed = 9", "garbled"),
    (".param tune_unit = 5u 4u", ".param tune_fixed = 9", "garbled"),
    (".param tune_unit = 5x", ".param tune_fixed = 9", "tune_unit"),
    (".param tune_unit = 5", ".param tune_fixed = 9", "between 0 and 1 mA"),
    (".param tune_unit = 5u", ".param tune_fixed = 9.5", "whole number"),
])
def test_missing_or_garbled_lines_fail(tmp_path, unit_line, fixed_line, message):
    with pytest.raises(ValueError, match=message):
        tune.design_current(write_deck(tmp_path, unit_line, fixed_line))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        tune.design_current(tmp_path / "none.sp")


def test_worst_error_keeps_its_sign():
    design = tune.design_currents(5e-6, 9)
    measured = design.copy()
    measured[0] *= 1.02
    measured[31] *= 0.97
    assert tune.worst_error_pct(measured, design) == pytest.approx(-3.0)
    measured[5] *= 1.035
    assert tune.worst_error_pct(measured, design) == pytest.approx(3.5)


def test_exact_currents_have_no_error():
    design = tune.design_currents(5e-6, 9)
    assert tune.worst_error_pct(design, design) == 0


@pytest.mark.parametrize("measured, design", [
    (np.ones(31), np.ones(32)),
    (np.full(32, np.nan), np.ones(32)),
    (np.ones(32), np.zeros(32)),
    (np.ones((2, 16)), np.ones((2, 16))),
])
def test_unusable_currents_fail(measured, design):
    with pytest.raises(ValueError):
        tune.worst_error_pct(measured, design)


def test_sweep_deck_drives_every_code_bit_from_the_code_voltage():
    deck = tune._sweep_deck(1.2)
    assert "dc vcode 0 31 1" in deck
    assert "vd0 d0s" not in deck
    levels = {}
    for line in deck.splitlines():
        if re.match(r"bd\d d\ds 0 v = ", line):
            levels[int(line[2])] = line.split(" v = ", 1)[1]
    assert sorted(levels) == [0, 1, 2, 3, 4]
    for code in range(32):
        values = [eval(levels[bit].replace("v(code)", str(code)), {"floor": np.floor}) for bit in range(5)]
        assert all(value in (0, 1.2) for value in values)
        assert sum(int(value > 0.6) << bit for bit, value in enumerate(values)) == code
