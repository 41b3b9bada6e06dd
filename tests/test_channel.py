"""Board channel: target model, fitted ladder netlists and the pulse measurement."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("fit_channel", ROOT / "channel" / "fit_channel.py")
fit_channel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fit_channel)

CHANNELS = fit_channel.CHANNELS
DF = 10e6
SPECTRUM_POINTS = 2 ** 14 + 1


def _target_pulse(loss_db):
    # The trace is below -200 dB past 40 GHz, so the rest of the grid is zero
    s21 = np.zeros(SPECTRUM_POINTS, complex)
    grid = np.arange(4001) * DF
    grid[0] = 1e3
    s21[:4001] = fit_channel.trace(grid, loss_db).s[:, 1, 0]
    return fit_channel.pulse_response(s21, DF)


# Pulse measurement with known answers

def _flat(points=4097):
    return np.ones(points, complex)


def test_pulse_of_a_through_is_half_the_emf():
    time, volts = fit_channel.pulse_response(_flat(), DF)
    assert volts.max() == pytest.approx(0.5, abs=0.01)
    high = time[volts > 0.25]
    assert high[0] == pytest.approx(130e-12, abs=15e-12)
    assert high[-1] == pytest.approx(630e-12, abs=15e-12)


def test_pulse_follows_a_delay_and_a_gain():
    delay = 300e-12
    s21 = 0.25 * np.exp(-2j * np.pi * np.arange(4097) * DF * delay)
    time, volts = fit_channel.pulse_response(s21, DF)
    high = time[volts > 0.0625]
    assert volts.max() == pytest.approx(0.125, abs=0.003)
    assert high[0] == pytest.approx(430e-12, abs=15e-12)
    assert high[-1] == pytest.approx(930e-12, abs=15e-12)


@pytest.mark.parametrize("bad", [np.full(4097, np.nan), np.ones(5), np.ones((3, 40))])
def test_pulse_rejects_garbled_s21(bad):
    with pytest.raises(ValueError):
        fit_channel.pulse_response(bad, DF)


def test_pulse_rejects_an_edge_longer_than_the_pulse():
    with pytest.raises(ValueError):
        fit_channel.pulse_response(_flat(), DF, width_s=50e-12, edge_s=60e-12)


def test_mismatch_finds_the_worst_sample_in_either_order():
    time = np.arange(6) * 1e-12
    wanted = np.array([0, 1, 2, 4, 2, 0.0])
    small_first = wanted + np.array([0, 0.04, 0, 0, -0.2, 0])
    large_first = wanted + np.array([0, -0.2, 0, 0, 0.04, 0])
    assert fit_channel.pulse_mismatch(time, small_first, wanted)[0] == pytest.approx(0.05)
    assert fit_channel.pulse_mismatch(time, large_first, wanted)[0] == pytest.approx(0.05)


def test_mismatch_gives_the_sign_of_the_peak_shift():
    time = np.arange(5) * 10e-12
    wanted = np.array([0, 1, 3, 1, 0.0])
    assert fit_channel.pulse_mismatch(time, np.roll(wanted, 1), wanted)[1] == pytest.approx(10e-12)
    assert fit_channel.pulse_mismatch(time, np.roll(wanted, -1), wanted)[1] == pytest.approx(-10e-12)


@pytest.mark.parametrize("got", [np.ones(4), np.array([0, np.nan, 1, 0, 0.0])])
def test_mismatch_rejects_garbled_pulses(got):
    with pytest.raises(ValueError):
        fit_channel.pulse_mismatch(np.arange(5.0), got, np.array([0, 1, 2, 1, 0.0]))


# Target model

@pytest.mark.parametrize("name", CHANNELS)
def test_target_loss_at_1ghz(name):
    s21 = fit_channel.trace(np.array([1e9]), CHANNELS[name]).s[0, 1, 0]
    assert 20 * np.log10(abs(s21)) == pytest.approx(-CHANNELS[name], abs=1e-6)


def test_target_rejects_bad_input():
    with pytest.raises(ValueError):
        fit_channel.trace(np.array([0.0, 1e9]), 14.0)
    with pytest.raises(ValueError):
        fit_channel.trace(np.array([1e9]), -14.0)


def test_target_is_causal():
    time, volts = _target_pulse(14.0)
    assert np.max(np.abs(volts[time < 100e-12])) < 1e-3 * volts.max()


# Generated ladders in ngspice

@pytest.fixture(scope="module")
def ladder_run(tmp_path_factory):
    for name in CHANNELS:
        if not (ROOT / "channel" / f"{name}.spice").exists():
            pytest.fail(f"missing channel/{name}.spice; run channel/fit_channel.py")
    corner = spice.Corner.local("tt", ROOT / "build" / "work" / "channel", cells=[])
    lines = []
    for name in CHANNELS:
        lines += [f".include {ROOT / 'channel' / name}.spice",
                  f"vp_{name} ep_{name} 0 dc 0 ac 0.5 pulse(0 0.5 100p 60p 60p 440p 100n)",
                  f"vn_{name} en_{name} 0 dc 0 ac -0.5 pulse(0 -0.5 100p 60p 60p 440p 100n)",
                  f"rsp_{name} ep_{name} ip_{name} 50",
                  f"rsn_{name} en_{name} in_{name} 50",
                  f"x_{name} ip_{name} in_{name} op_{name} on_{name} {name}",
                  f"rlp_{name} op_{name} 0 50",
                  f"rln_{name} on_{name} 0 50"]
    control = [".control", "ac lin 1 1e9 1e9"]
    control += [f"let s21_{name} = db(2 * (v(op_{name}) - v(on_{name})))" for name in CHANNELS]
    control += [f'echo "s21_{name} = $&s21_{name}"' for name in CHANNELS]
    control += ["tran 1p 6n 0 1p", "linearize"]
    control += [f"wrdata pulse_{name}.txt v(op_{name}) - v(on_{name})" for name in CHANNELS]
    control += [".endc"]
    return spice.run(corner, "ladders", "\n".join(lines + control))


@pytest.mark.parametrize("name", CHANNELS)
def test_ladder_loss_at_1ghz_in_ngspice(ladder_run, name):
    loss = spice.measures(ladder_run, [f"s21_{name}"])[f"s21_{name}"]
    assert loss == pytest.approx(-CHANNELS[name], abs=0.3)


@pytest.mark.parametrize("name", CHANNELS)
def test_ladder_pulse_matches_target(ladder_run, name):
    table = spice.read_table(ladder_run / f"pulse_{name}.txt", columns=2)
    time, volts = table[:, 0], table[:, 1]
    target_time, target = _target_pulse(CHANNELS[name])
    wanted = np.interp(time, target_time, target)
    error, shift = fit_channel.pulse_mismatch(time, volts, wanted)
    assert error < 0.03
    assert abs(shift) < 10e-12
