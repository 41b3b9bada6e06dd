import numpy as np
import pytest

from rxlane import settings_check


def test_settings_split_the_step_limit_from_the_options():
    assert settings_check.parse_settings("reltol=2e-3 trtol=10") == ("reltol=2e-3 trtol=10", None)
    assert settings_check.parse_settings("reltol=2e-3 max_step=50p") == ("reltol=2e-3", "50p")
    assert settings_check.parse_settings("") == ("", None)
    with pytest.raises(ValueError, match="max_step"):
        settings_check.parse_settings("max_step=")


def test_seconds_read_spice_suffixes():
    assert settings_check.seconds("20p") == pytest.approx(20e-12)
    assert settings_check.seconds("1.5n") == pytest.approx(1.5e-9)
    assert settings_check.seconds("3e-11") == pytest.approx(3e-11)
    with pytest.raises(ValueError):
        settings_check.seconds("fast")


def test_flatten_names_every_number():
    figures = {"delay_ps": 12.5, "by_phase": {"ck0": 1, "ck180": {"rise": 2.0}}, "runs": 4,
               "note": "text", "list": [1, 2], "ok": True, "none": None}
    assert settings_check.flatten(figures) == {"delay_ps": 12.5, "by_phase.ck0": 1.0,
                                               "by_phase.ck180.rise": 2.0, "runs": 4.0}


def wave(offset=0.0, step=1e-12):
    time = np.arange(0, 10e-9, step)
    return {"time": time, "tia": 0.1 * np.sin(2 * np.pi * 1e9 * time) + offset}


def test_largest_difference_at_the_instants_on_other_time_points():
    instants = np.array([1.25e-9, 2.25e-9, 3.5e-9])
    reference = wave()
    trial = wave(step=0.5e-12)
    trial["tia"] = trial["tia"] + np.where(np.abs(trial["time"] - 2.25e-9) < 0.1e-9, 3e-3, 0.0)
    assert settings_check.largest_difference(reference, trial, instants) == pytest.approx(3e-3, abs=2e-5)
    assert settings_check.largest_difference(trial, reference, instants) == pytest.approx(3e-3, abs=2e-5)
    assert settings_check.largest_difference(reference, wave(-1e-3), instants) == pytest.approx(1e-3)


def test_largest_difference_fails_outside_a_run():
    with pytest.raises(ValueError, match="outside"):
        settings_check.largest_difference(wave(), wave(), np.array([1e-9, 12e-9]))


def test_own_lane_settings_read_the_options_and_the_step_limit():
    deck = "lane\n.options reltol=2e-3 klu\n.control\ntran 2p 82.5n 0 40p\n.endc\n"
    assert settings_check.own_lane_settings(deck) == "reltol=2e-3 klu max_step=40p"
    assert settings_check.parse_settings(settings_check.own_lane_settings(deck)) == ("reltol=2e-3 klu", "40p")
    with pytest.raises(settings_check.spice.SimulationError):
        settings_check.own_lane_settings(deck.replace(" 0 40p", ""))
    with pytest.raises(settings_check.spice.SimulationError):
        settings_check.own_lane_settings(deck.replace(".options reltol=2e-3 klu\n", ""))


def test_the_lane_deck_names_its_own_settings():
    own = settings_check.own_lane_settings(settings_check.bench.LANE_DECK.read_text())
    assert "max_step=" in own
