"""Pin codes and word checks of the logic bench."""

import numpy as np

from rxlane import measure


def signed16(value: int) -> int:
    return value - 0x10000 if value & 0x8000 else value


def from_sign_magnitude(value: int, width: int) -> int:
    """Sign in the top bit (1 = negative), magnitude below it."""
    magnitude = value & ((1 << (width - 1)) - 1)
    return -magnitude if value >> (width - 1) & 1 else magnitude


def pin_codes(tap_dac: int, thr_dac: int) -> tuple[list[int], list[int]]:
    taps = [from_sign_magnitude(tap_dac >> 6 * k & 0x3F, 6) for k in range(5)]
    thresholds = [from_sign_magnitude(thr_dac >> 9 * k & 0x1FF, 9) for k in range(4)]
    return taps, thresholds


def prbs_mismatches(bits) -> int:
    """Self-seeded comparison: the first seven bits seed a PRBS7 that the rest must follow."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("expected a sequence of more than seven bits")
    seed = int("".join(str(bit) for bit in bits[:7]), 2)
    if seed == 0:
        return bits.size
    return int(np.count_nonzero(measure.prbs7(bits.size, seed) != bits))
