"""The line-lag fixture's wave composition and fit, on waves with known answers."""

import numpy as np
import pytest

from rxlane import bench, line_lag

GRID = np.arange(bench.TX_START + line_lag.LEAD_IN * bench.UI,
                 bench.TX_START + len(line_lag.BITS) * bench.UI, line_lag.FIT_STEP_S)


def delayed(delay_s, gain=0.25):
    """A gain and a delay behind a Gaussian low-pass that is gone well before the grid's 8 GHz end."""
    freq = line_lag.FREQ_HZ
    return gain * np.exp(-(freq / 3e9) ** 2) * np.exp(-2j * np.pi * freq * delay_s)


def test_composed_wave_of_a_pure_delay_holds_the_bits():
    wave = line_lag.composed_wave(line_lag.FREQ_HZ, delayed(300e-12), line_lag.BITS, GRID)
    # mid-bit, past the edge and the delay, the wave sits at a quarter of +-swing / 2
    middles = bench.TX_START + (np.arange(line_lag.LEAD_IN, len(line_lag.BITS)) + 0.5) * bench.UI + 300e-12
    inside = middles < GRID[-1]
    values = np.interp(middles[inside], GRID, wave)
    expected = 0.25 * bench.TX_SWING / 2 * (2 * line_lag.BITS[line_lag.LEAD_IN:][inside] - 1)
    assert values == pytest.approx(expected, abs=2e-3)


def test_composed_wave_starts_from_the_mean():
    early = np.array([bench.TX_START - 1e-9])
    assert line_lag.composed_wave(line_lag.FREQ_HZ, delayed(0), line_lag.BITS, early)[0] == pytest.approx(0, abs=1e-3)


def test_best_lag_finds_a_known_delay_and_gain():
    reference = line_lag.composed_wave(line_lag.FREQ_HZ, delayed(200e-12), line_lag.BITS, GRID)
    late = line_lag.composed_wave(line_lag.FREQ_HZ, delayed(223.4e-12, 0.2), line_lag.BITS, GRID) + 0.01
    lag, gain, residual = line_lag.best_lag(GRID, late, reference)
    assert lag == pytest.approx(23.4e-12, abs=0.3e-12)
    assert gain == pytest.approx(0.8, abs=0.005)
    assert residual < 0.02


def test_best_lag_refuses_a_lag_past_its_range():
    reference = line_lag.composed_wave(line_lag.FREQ_HZ, delayed(200e-12), line_lag.BITS, GRID)
    late = line_lag.composed_wave(line_lag.FREQ_HZ, delayed(400e-12), line_lag.BITS, GRID)
    with pytest.raises(ValueError, match="end of the searched range"):
        line_lag.best_lag(GRID, late, reference)


def test_best_lag_refuses_bad_waves():
    with pytest.raises(ValueError):
        line_lag.best_lag(GRID, np.full(GRID.size, np.nan), np.ones(GRID.size))
    with pytest.raises(ValueError, match="flat"):
        line_lag.best_lag(GRID, np.sin(GRID * 1e9), np.ones(GRID.size))


def test_deck_refuses_bad_codes_and_modes():
    with pytest.raises(ValueError):
        line_lag.deck(1.2, "channel_14db", 2, [0])
    with pytest.raises(ValueError):
        line_lag.deck(1.2, "channel_14db", 1, [32])
    deck = line_lag.deck(1.2, "channel_14db", 1, [9])
    assert "tran 2p" in deck and "ac lin 200" in deck and "klu" in deck
