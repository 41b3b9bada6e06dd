"""Lane model: pulse response at the TIA output, sampling phase and noiseless eye."""

from dataclasses import dataclass

import numpy as np

from rxlane import measure

TAPS = 5
DELAY_CODES = range(32)
TAP_CODES = range(-31, 32)
H1_CODES = range(128)
TRIM_RANGE = (-64, 63)
THRESHOLD_RANGE = (-255, 255)
SLICER_SIGN = (+1, -1, +1, -1)

PRE_CURSORS = 4
POST_CURSORS = 12
OVERSAMPLE = 25
LEAD_IN = 16
MEMORY_UI = 160
RETRAIN_S = 25e-12

RESET_CODES = {"taps": [0, 24, 0, 0, 0], "delay": 16, "h1": 0}

# taps behind delay cells 3 and 4, which en_long powers
LONG_TAPS = (3, 4)


@dataclass
class LaneData:
    corner: str
    freq_hz: np.ndarray             # uniform, from one step up (10 MHz to 20 GHz in the benches)
    tap_inputs: np.ndarray          # (32, 5, nf) transmitter EMF to x0..x4, differential, per delay code
    tap_weight: np.ndarray          # (5, 63) DC gain from x_k to the TIA output, at index code + 31
    summer_shape: np.ndarray        # (nf,) summer response with the slicer load, 1 at the lowest point
    threshold_step_v: float
    slicer_offset_v: np.ndarray     # (4,) threshold at code 0 of slicers 0..3
    sampling_delay_s: dict          # ck0 and ck180, bench clock source to sampling instant
    bit_rate: float = 2e9
    tx_swing_v: float = 0.9
    tx_edge_s: float = 60e-12
    en_long: int = 1                # tap inputs taken with cells 3 and 4 enabled (1) or powered down (0)

    def __post_init__(self):
        self.validate()

    @property
    def ui(self) -> float:
        return 1 / self.bit_rate

    @property
    def freq_step(self) -> float:
        return float(self.freq_hz[1] - self.freq_hz[0])

    def validate(self) -> None:
        """Raises ValueError on anything the model cannot use."""
        freq = _finite(self.freq_hz, "freq_hz", float)
        if freq.ndim != 1 or freq.size < 16:
            raise ValueError(f"freq_hz: expected a 1-D grid of at least 16 points, got shape {freq.shape}")
        step = freq[1] - freq[0]
        if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
            raise ValueError("freq_hz: not a uniform increasing grid")
        if abs(freq[0] - step) > 1e-6 * step:
            raise ValueError(f"freq_hz: must start at one grid step ({step:g} Hz), starts at {freq[0]:g} Hz")
        nf = freq.size

        for name, shape, kind in (("tap_inputs", (32, TAPS, nf), complex), ("tap_weight", (TAPS, 63), float),
                                  ("summer_shape", (nf,), complex), ("slicer_offset_v", (4,), float)):
            array = _finite(getattr(self, name), name, kind)
            if array.shape != shape:
                raise ValueError(f"{name}: expected shape {shape}, got {array.shape}")
            setattr(self, name, array)
        self.freq_hz = freq

        for name in ("threshold_step_v", "bit_rate", "tx_swing_v", "tx_edge_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not np.isscalar(value) or not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name}: expected a positive number, got {value!r}")
        if self.tx_edge_s >= self.ui:
            raise ValueError(f"tx_edge_s: an edge of {self.tx_edge_s:g} s does not fit in one UI")
        if 1 / step < (PRE_CURSORS + POST_CURSORS + 8) * self.ui:
            raise ValueError(f"freq_hz: a {step:g} Hz step gives too short a time window for the cursors")

        delays = self.sampling_delay_s
        if not isinstance(delays, dict) or sorted(delays) != ["ck0", "ck180"]:
            raise ValueError(f"sampling_delay_s: expected keys ck0 and ck180, got {delays!r}")
        for name, value in delays.items():
            if isinstance(value, bool) or not np.isscalar(value) or not np.isfinite(value):
                raise ValueError(f"sampling_delay_s[{name!r}]: not a finite number ({value!r})")

        flag = self.en_long
        if isinstance(flag, bool) or not isinstance(flag, (int, np.integer)) or flag not in (0, 1):
            raise ValueError(f"en_long: expected 0 or 1, got {self.en_long!r}")
        self.en_long = int(self.en_long)

    def save(self, path) -> None:
        """Writes the block figures to an .npz file (generated; the bench's --save-data makes it)."""
        self.validate()
        np.savez_compressed(path, corner=self.corner, freq_hz=self.freq_hz, tap_inputs=self.tap_inputs,
                            tap_weight=self.tap_weight, summer_shape=self.summer_shape,
                            threshold_step_v=self.threshold_step_v, slicer_offset_v=self.slicer_offset_v,
                            sampling_delay_ck0_s=self.sampling_delay_s["ck0"],
                            sampling_delay_ck180_s=self.sampling_delay_s["ck180"], bit_rate=self.bit_rate,
                            tx_swing_v=self.tx_swing_v, tx_edge_s=self.tx_edge_s, en_long=self.en_long)

    @classmethod
    def load(cls, path) -> "LaneData":
        """Block figures written by save(); a missing field or a bad value raises ValueError.

        Files written before the short-channel mode have no en_long and were all taken with it high.
        """
        try:
            with np.load(path) as stored:
                fields = {name: stored[name] for name in stored.files}
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: not a stored lane ({error})") from None
        en_long = np.asarray(fields.pop("en_long", 1))
        if en_long.shape != () or en_long.dtype.kind not in "iu":
            raise ValueError(f"{path}: en_long {en_long!r} is not a whole number")
        try:
            return cls(corner=str(fields.pop("corner")), freq_hz=fields.pop("freq_hz"),
                       tap_inputs=fields.pop("tap_inputs"), tap_weight=fields.pop("tap_weight"),
                       summer_shape=fields.pop("summer_shape"),
                       threshold_step_v=float(fields.pop("threshold_step_v")),
                       slicer_offset_v=fields.pop("slicer_offset_v"),
                       sampling_delay_s={"ck0": float(fields.pop("sampling_delay_ck0_s")),
                                         "ck180": float(fields.pop("sampling_delay_ck180_s"))},
                       bit_rate=float(fields.pop("bit_rate")), tx_swing_v=float(fields.pop("tx_swing_v")),
                       tx_edge_s=float(fields.pop("tx_edge_s")), en_long=int(en_long))
        except KeyError as error:
            raise ValueError(f"{path}: field {error} missing") from None


def _finite(value, name: str, kind) -> np.ndarray:
    try:
        array = np.asarray(value, dtype=kind)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _check_codes(taps, delay, h1=0, en_long=1) -> tuple[list[int], int, int]:
    """Codes as integers; with en_long 0 taps 3 and 4 have no signal, and a code on them is an error."""
    taps = list(taps)
    if len(taps) != TAPS:
        raise ValueError(f"expected {TAPS} tap codes, got {len(taps)}")
    for name, values, valid in (("tap", taps, TAP_CODES), ("delay", [delay], DELAY_CODES), ("h1", [h1], H1_CODES)):
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in valid:
                raise ValueError(f"{name} code {value!r} outside {valid.start}..{valid.stop - 1}")
    if en_long == 0 and any(taps[k] != 0 for k in LONG_TAPS):
        raise ValueError(f"taps {taps}: taps 3 and 4 must be 0 with en_long 0 (the short-channel mode)")
    return [int(tap) for tap in taps], int(delay), int(h1)


def _unpack(codes: dict, data: LaneData, keys=("taps", "delay", "h1")) -> tuple[list[int], int, int]:
    """Codes for the lane of data; a code set that names its en_long must name the lane's."""
    if not isinstance(codes, dict) or any(key not in codes for key in keys):
        raise ValueError(f"codes: expected a dict with {', '.join(keys)}, got {codes!r}")
    if codes.get("en_long", data.en_long) != data.en_long:
        raise ValueError(f"codes for en_long {codes['en_long']!r} on lane data taken with en_long {data.en_long}")
    return _check_codes(codes["taps"], codes["delay"], codes.get("h1", 0), data.en_long)


def _check_phase(phase_s) -> float:
    if isinstance(phase_s, bool) or not np.isscalar(phase_s) or not np.isfinite(phase_s):
        raise ValueError(f"phase_s: not a finite number ({phase_s!r})")
    return float(phase_s)


# spectra

def _transmitted(data: LaneData, freq: np.ndarray) -> np.ndarray:
    """One transmitted bit: a box of one UI with linear edges centred on the bit boundaries."""
    amplitude = data.tx_swing_v / 2
    return (amplitude * data.ui * np.sinc(freq * data.ui) * np.sinc(freq * data.tx_edge_s)
            * np.exp(-1j * np.pi * freq * data.ui))


def _tap_spectra(data: LaneData) -> np.ndarray:
    """Pulse spectra at the TIA output for each delay code and tap at unit weight (32, 5, nf).

    Bin m sits at m * freq_step. The grid has no DC point, and we take DC as the magnitude
    extrapolated to zero from the two lowest points (a + b f^2, as the magnitude is even),
    with the sign of the lowest point's real part. The lowest magnitude alone leaves a
    baseline under every pulse that builds up over long runs (0.2 mV behind a 150 MHz pole).
    The top grid point would be the Nyquist bin of a 2 nf point transform and is dropped,
    because the lane's response is long gone at 20 GHz.
    """
    transfer = data.tap_inputs * data.summer_shape
    magnitude = (4 * np.abs(transfer[..., 0]) - np.abs(transfer[..., 1])) / 3
    dc = magnitude * np.sign(transfer[..., 0].real)
    bins = np.concatenate([dc[..., None], transfer[..., :-1]], axis=-1)
    return bins * _transmitted(data, _bins(data))


def _bins(data: LaneData) -> np.ndarray:
    return np.arange(data.freq_hz.size) * data.freq_step


def _weights(data: LaneData, taps: list[int]) -> np.ndarray:
    return data.tap_weight[np.arange(TAPS), np.asarray(taps) + 31]


def _synthesise(data: LaneData, spectra: np.ndarray, times: np.ndarray) -> np.ndarray:
    """Inverse transform of one-sided spectra, evaluated at arbitrary instants.

    p(t) = df * (P0 + 2 Re sum_m P_m exp(j 2 pi m df t)), the same band-limited signal that
    the oversampled inverse FFT gives on its own grid.
    """
    freq = _bins(data)[1:]
    rotation = np.exp(2j * np.pi * np.outer(freq, times))
    return data.freq_step * (spectra[..., :1].real + 2 * np.real(spectra[..., 1:] @ rotation))


def _cursor_times(data: LaneData, phase_s: float) -> np.ndarray:
    return phase_s + np.arange(-PRE_CURSORS, POST_CURSORS + 1) * data.ui


# pulse response and cursors

def pulse_response(data: LaneData, taps, delay) -> tuple[np.ndarray, np.ndarray]:
    """(t_s, p_v): the TIA output for one transmitted one, over the whole 1 / freq_step window.

    Time zero is the middle of the bit's rising edge. Zero padding makes the time step
    OVERSAMPLE times finer than a 2 nf point transform (1 ps on the 10 MHz grid). Note that
    the window is periodic and a precursor before time zero shows up at its far end.
    """
    data.validate()
    taps, delay, _ = _check_codes(taps, delay, en_long=data.en_long)
    spectrum = _weights(data, taps) @ _tap_spectra(data)[delay]
    return _inverse_fft(data, spectrum)


def _inverse_fft(data: LaneData, spectrum: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    nf = data.freq_hz.size
    points = 2 * nf * OVERSAMPLE
    padded = np.zeros(points // 2 + 1, complex)
    padded[:nf] = spectrum
    pulse = np.fft.irfft(padded, n=points) * points * data.freq_step
    return np.arange(points) / (points * data.freq_step), pulse


def _peak(t: np.ndarray, pulse: np.ndarray) -> float:
    # parabola through the highest sample and its neighbours
    index = int(np.argmax(pulse))
    left, centre, right = pulse[index - 1], pulse[index], pulse[(index + 1) % pulse.size]
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return float(t[index] + shift * (t[1] - t[0]))


def peak_phase(data: LaneData, taps, delay) -> float:
    """Instant of the highest point of the pulse (s), from the middle of the bit's rising edge."""
    return _peak(*pulse_response(data, taps, delay))


def cursors(data: LaneData, taps, delay, phase_s) -> np.ndarray:
    """The pulse at phase_s + n UI for n = -4 .. +12, so index 4 is the main cursor."""
    data.validate()
    taps, delay, _ = _check_codes(taps, delay, en_long=data.en_long)
    phase_s = _check_phase(phase_s)
    return _weights(data, taps) @ _synthesise(data, _tap_spectra(data)[delay], _cursor_times(data, phase_s))


def eye_from_cursors(c, h1_v) -> float:
    """Peak-distortion eye against the +-h1 thresholds: 2 (c0 - |c1 - h1| - sum of |c_n| over the rest).

    The threshold chosen by the previous bit takes c1 out of both conditional eyes alike.
    The main cursor keeps its sign because an inverted pulse fails the PRBS check.
    """
    c = _finite(c, "cursors", float)
    if c.shape != (PRE_CURSORS + POST_CURSORS + 1,):
        raise ValueError(f"cursors: expected {PRE_CURSORS + POST_CURSORS + 1} values, got shape {c.shape}")
    h1_v = float(_finite(h1_v, "h1_v", float))
    main, first = c[PRE_CURSORS], c[PRE_CURSORS + 1]
    rest = np.abs(c).sum() - abs(main) - abs(first)
    return float(2 * (main - abs(first - h1_v) - rest))


# bench clocks

def clock_edges(data: LaneData, phase_s, t0_s) -> dict:
    """First rising edge of each bench clock source at or after t0_s.

    Bit n of the transmitter starts at t0_s + n UI (the middle of its first edge), and bit 0 is even.
    ck0 samples the even bits at t0_s + phase_s + 2n UI and ck180 the odd ones one UI later, so
    each source edge leads its sampling instant by that phase's sampling delay. The result lies
    in [t0_s, t0_s + 2 UI).
    """
    data.validate()
    phase_s = _check_phase(phase_s)
    t0_s = _check_phase(t0_s)
    period = 2 * data.ui
    edges = {}
    for name, offset in (("ck0", 0.0), ("ck180", data.ui)):
        lead = float(np.mod(phase_s + offset - data.sampling_delay_s[name], period))
        edges[name] = t0_s + (lead if lead < period else 0.0)
    return edges


# bit sequences

def samples(data: LaneData, codes: dict, bits, phase_s) -> np.ndarray:
    """The TIA output at phase_s + n UI for every sent bit n.

    The line rests at the mean of balanced data (0) before the first bit and holds the last bit
    after it, as the bench transmitter does. The pulse is kept for MEMORY_UI, inside the
    1 / freq_step window.
    """
    data.validate()
    taps, delay, _ = _unpack(codes, data, ("taps", "delay"))
    phase_s = _check_phase(phase_s)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits: expected a non-empty 1-D sequence of 0 and 1")

    memory = min(MEMORY_UI, int(1 / (data.freq_step * data.ui)) - PRE_CURSORS - 8)
    offsets = np.arange(-PRE_CURSORS, memory + 1)
    pulse = _weights(data, taps) @ _synthesise(data, _tap_spectra(data)[delay], phase_s + offsets * data.ui)

    symbols = 2 * bits.astype(float) - 1
    line = np.concatenate([np.zeros(memory), symbols, np.full(PRE_CURSORS, symbols[-1])])
    wave = np.convolve(line, pulse)
    return wave[memory + PRE_CURSORS: memory + PRE_CURSORS + bits.size]


def noiseless_eye(data: LaneData, codes: dict, bits, phase_s, count: int | None = None) -> float:
    """Conditional eye against +-h1 over the bits after the lead-in (the next count bits, or all)."""
    bits = np.asarray(bits)
    data.validate()
    _, _, h1 = _unpack(codes, data)
    if bits.ndim != 1 or bits.size < LEAD_IN + 2:
        raise ValueError(f"bits: expected the {LEAD_IN}-bit lead-in and at least two more, got shape {bits.shape}")
    stop = bits.size if count is None else LEAD_IN + count
    if count is not None and (count < 2 or stop > bits.size):
        raise ValueError(f"count {count} does not fit after the lead-in of {bits.size} bits")

    values = samples(data, codes, bits, phase_s)
    return measure.conditional_eye(values[LEAD_IN:stop], bits[LEAD_IN:stop], h1 * data.threshold_step_v)
