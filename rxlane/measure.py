"""Measurements on simulated waveforms, responses and bit streams of the lane."""

import numpy as np


def _values(data, name: str, complex_ok: bool = False) -> np.ndarray:
    try:
        array = np.asarray(data, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _bits(data, name: str, ndim: int = 1) -> np.ndarray:
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if array.ndim != ndim:
        raise ValueError(f"{name}: expected {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: holds values other than 0 and 1")
    return array.astype(int)


def _scalar(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def _grid(time_or_freq, name: str, minimum: int = 2) -> np.ndarray:
    grid = _values(time_or_freq, name)
    if grid.size < minimum:
        raise ValueError(f"{name}: {grid.size} points, at least {minimum} needed")
    if np.any(np.diff(grid) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return grid


def _same_length(first: np.ndarray, second: np.ndarray, names: str) -> None:
    if first.size != second.size:
        raise ValueError(f"{names}: lengths differ ({first.size} and {second.size})")


def prbs7(length: int, seed: int = 0x7F) -> np.ndarray:
    """PRBS7 bits (x^7 + x^6 + 1, Fibonacci form), the oldest register bit first.

    The first seven bits are the seed, most significant bit first, so the all-ones seed
    starts 1111111 0000001 0000011.
    """
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 0:
        raise ValueError(f"length must be a non-negative integer, got {length!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit state, got {seed!r}")
    state = int(seed)
    bits = np.empty(length, dtype=int)
    for index in range(length):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def group_delay(freq_hz, response) -> np.ndarray:
    """Group delay in seconds, -d(phase)/d(omega), at every grid point."""
    freq = _grid(freq_hz, "freq_hz", minimum=3)
    response = _values(response, "response", complex_ok=True)
    _same_length(freq, response, "freq_hz and response")
    if np.any(freq < 0):
        raise ValueError("freq_hz: negative frequency")
    if np.any(response == 0):
        raise ValueError("response: zero magnitude, phase undefined")

    # The grid must be fine enough that the phase moves less than pi between points, or unwrap slips.
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq, edge_order=2)


def delay_and_ripple(freq_hz, response, f_max_hz=1e9) -> tuple[float, float]:
    """(delay at the lowest grid frequency in s, ripple in % of it over the grid up to f_max_hz)."""
    f_max_hz = _scalar(f_max_hz, "f_max_hz")
    delay = group_delay(freq_hz, response)
    freq = np.asarray(freq_hz, dtype=float)
    inside = freq <= f_max_hz
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"only {np.count_nonzero(inside)} grid points at or below {f_max_hz:g} Hz, 3 needed")
    low_frequency_delay = delay[0]
    if low_frequency_delay <= 0:
        raise ValueError(f"delay at {freq[0]:g} Hz is not positive ({low_frequency_delay:g} s)")
    band = delay[inside]
    ripple_pct = 100 * (band.max() - band.min()) / low_frequency_delay
    return float(low_frequency_delay), float(ripple_pct)


def bandwidth_and_peaking(freq_hz, response) -> tuple[float, float]:
    """(f3db in Hz, peaking in dB), both against the response at the lowest grid frequency."""
    freq = _grid(freq_hz, "freq_hz")
    response = _values(response, "response", complex_ok=True)
    _same_length(freq, response, "freq_hz and response")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("response: zero magnitude")

    gain_db = 20 * np.log10(magnitude)
    reference_db = gain_db[0]
    below = np.nonzero(gain_db <= reference_db - 3)[0]
    if below.size == 0:
        raise ValueError(f"response never falls 3 dB below its low-frequency value up to {freq[-1]:g} Hz")

    # interpolate the crossing
    upper = below[0]
    lower = upper - 1
    target = reference_db - 3
    fraction = (gain_db[lower] - target) / (gain_db[lower] - gain_db[upper])
    f3db = freq[lower] + fraction * (freq[upper] - freq[lower])
    peaking_db = max(0.0, float(gain_db.max() - reference_db))
    return float(f3db), peaking_db


def sample_at(time_s, wave, instants_s) -> np.ndarray:
    """The wave at each instant, by linear interpolation."""
    time = _grid(time_s, "time_s")
    wave = _values(wave, "wave")
    _same_length(time, wave, "time_s and wave")
    instants = _values(np.atleast_1d(instants_s), "instants_s")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise ValueError(f"instant {instants[outside][0]:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, wave)


def conditional_eyes(samples_v, bits, h1_v, centre_v=0.0) -> tuple[float, float]:
    """(eye after a 1 against centre + h1, eye after a 0 against centre - h1), in V.

    Each is twice the smaller distance from its threshold to the nearest one or zero, and
    negative when that eye is closed. The centre is where the threshold scan leaves the pair.
    """
    samples = _values(samples_v, "samples_v")
    bits = _bits(bits, "bits")
    _same_length(samples, bits, "samples_v and bits")
    h1 = _scalar(h1_v, "h1_v")
    centre = _scalar(centre_v, "centre_v")

    previous = bits[:-1]
    current = bits[1:]
    values = samples[1:]
    eyes = []
    for previous_bit, threshold in ((1, centre + h1), (0, centre - h1)):
        group = previous == previous_bit
        ones = values[group & (current == 1)]
        zeros = values[group & (current == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"no {'ones' if ones.size == 0 else 'zeros'} after a previous bit {previous_bit}")
        eyes.append(float(2 * min(ones.min() - threshold, threshold - zeros.max())))
    return eyes[0], eyes[1]


def conditional_eye(samples_v, bits, h1_v) -> float:
    """Eye height in V against the thresholds +h1 (previous bit 1) and -h1 (previous bit 0).

    The smaller of the two conditional eyes is returned, negative when one of them is closed.
    """
    return min(conditional_eyes(samples_v, bits, h1_v))


def speculative_select(plus, minus, first_previous) -> np.ndarray:
    """Resolved decisions: plus[n] where the previous decision is 1, minus[n] where it is 0."""
    plus = _bits(plus, "plus")
    minus = _bits(minus, "minus")
    _same_length(plus, minus, "plus and minus")
    if first_previous not in (0, 1):
        raise ValueError(f"first_previous must be 0 or 1, got {first_previous!r}")

    decisions = np.empty_like(plus)
    previous = int(first_previous)
    for index in range(plus.size):
        previous = plus[index] if previous else minus[index]
        decisions[index] = previous
    return decisions


def align_and_count(received, sent, start, length, max_lag) -> tuple[int, int]:
    """(lag, errors) where received[start + lag + j] best matches sent[start + j], smallest lag on a tie."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    for name, value, least in (("start", start, 0), ("length", length, 1), ("max_lag", max_lag, 0)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
            raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    if start + length > sent.size:
        raise ValueError(f"window {start} + {length} does not fit in {sent.size} sent bits")
    if start + max_lag + length > received.size:
        raise ValueError(f"window {start} + {length} at lag {max_lag} does not fit in {received.size} received bits")

    reference = sent[start:start + length]
    errors = [int(np.count_nonzero(received[start + lag:start + lag + length] != reference))
              for lag in range(max_lag + 1)]
    best = int(np.argmin(errors))
    return best, errors[best]


def energy_per_bit(time_s, supply_current_a, vdd, start_s, stop_s, bit_rate) -> float:
    """Energy per bit in pJ from the mean of |current| * vdd over [start_s, stop_s]."""
    time = _grid(time_s, "time_s")
    current = np.abs(_values(supply_current_a, "supply_current_a"))
    _same_length(time, current, "time_s and supply_current_a")
    vdd = _scalar(vdd, "vdd")
    start = _scalar(start_s, "start_s")
    stop = _scalar(stop_s, "stop_s")
    bit_rate = _scalar(bit_rate, "bit_rate")
    if vdd <= 0 or bit_rate <= 0:
        raise ValueError(f"vdd and bit_rate must be positive, got {vdd:g} and {bit_rate:g}")
    if not stop > start:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")

    # window edges
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([np.interp(start, time, current)], current[inside],
                                     [np.interp(stop, time, current)]))
    charge = np.trapezoid(window_current, window_time)
    mean_power = vdd * charge / (stop - start)
    return float(mean_power / bit_rate * 1e12)


def unpack_words(words, order) -> np.ndarray:
    """Serial stream from demux4 words; order[k] is the q that holds the k-th (oldest first) bit."""
    words = _bits(words, "words", ndim=2)
    if words.shape[1] != 4:
        raise ValueError(f"words: expected 4 columns (q0 to q3), got shape {words.shape}")
    try:
        if isinstance(order, str):
            raise TypeError
        order = [int(index) for index in order]
    except (TypeError, ValueError):
        raise ValueError(f"order must be a sequence of 4 indices, got {order!r}") from None
    if sorted(order) != [0, 1, 2, 3]:
        raise ValueError(f"order must be a permutation of 0 to 3, got {order}")
    return words[:, order].reshape(-1)


def interleave(even, odd) -> np.ndarray:
    """even[0], odd[0], even[1], odd[1], ..."""
    _same_length(_values(even, "even"), _values(odd, "odd"), "even and odd")
    even = np.asarray(even)
    odd = np.asarray(odd)
    merged = np.empty(2 * even.size, dtype=np.result_type(even, odd))
    merged[0::2] = even
    merged[1::2] = odd
    return merged


def logic_levels(values_v, vdd) -> np.ndarray:
    """CMOS levels to bits: 1 above 0.7 vdd, 0 below 0.3 vdd."""
    values = _values(values_v, "values_v")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd:g}")
    high = values > 0.7 * vdd
    low = values < 0.3 * vdd
    undecided = ~(high | low)
    if np.any(undecided):
        index = int(np.nonzero(undecided)[0][0])
        raise ValueError(f"value {values[index]:.4g} V at index {index} lies between 0.3 and 0.7 of vdd")
    return high.astype(int)


def rising_edges(time_s, wave_v, vdd) -> np.ndarray:
    """Instants where a CMOS signal rises through vdd/2, each after it last fell below 0.3 vdd.

    The hysteresis keeps a slow or ringing edge from counting twice.
    """
    time = _grid(time_s, "time_s")
    wave = _values(wave_v, "wave_v")
    _same_length(time, wave, "time_s and wave_v")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd:g}")
    edges = []
    armed = wave[0] < 0.3 * vdd
    for k in range(1, wave.size):
        if wave[k] < 0.3 * vdd:
            armed = True
        elif armed and wave[k - 1] < 0.5 * vdd <= wave[k]:
            fraction = (0.5 * vdd - wave[k - 1]) / (wave[k] - wave[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
            armed = False
    return np.asarray(edges)
