"""Bit-level lane: a PRBS7 transmitter, four slicers at one sampling phase, and the register block."""

from dataclasses import dataclass

import numpy as np

from rxlane import measure, model

PRBS_PERIOD = 127
UI_PER_CYCLE = 8
SETTLE = 8
SETTLE_CAL = 4
CAL_DECISIONS = 32
CAL_STEP_CYCLES = SETTLE_CAL + CAL_DECISIONS // 4
CAL_NOMINAL_CYCLES = 4 * 9 * CAL_STEP_CYCLES
CAL_TIMEOUT_CYCLES = 4 * CAL_NOMINAL_CYCLES
LOCK_RUN = 32
ZERO_RUN = 7
SATURATED = 0xFFFF
NOISE_BLOCK = 1 << 14

# Line position of q0..q3 within a cycle, per slicer. The odd stream (slicers 2, 3) leads.
LINE_POSITION = np.array([[1, 3, 5, 7], [1, 3, 5, 7], [0, 2, 4, 6], [0, 2, 4, 6]])

# register map
CONTROL, STATUS = 0x00, 0x01
TAP0, DELAY, TRIM0, H1, SCAN, ERRORS, WINDOW = 0x02, 0x07, 0x08, 0x0C, 0x0D, 0x0E, 0x0F
ADDRESSES = range(32)

CAL_START, COUNT_START, FREEZE, SHORT_CHANNEL = 1 << 0, 1 << 1, 1 << 2, 1 << 3
CAL_BUSY, CAL_DONE, CAL_FAIL, CAL_TIMEOUT = 1 << 0, 1 << 1, 1 << 2, 1 << 3
COUNT_DONE, PRBS_LOCKED, CLAMPED, RECAL = 1 << 4, 1 << 5, 1 << 6, 1 << 7

DELAY_RANGE = (0, 31)
H1_RANGE = (0, 127)
SCAN_RANGE = (-255, 255)


def _clamp(value: int, low: int, high: int) -> int:
    return max(low, min(high, value))


def _integer(value, name: str, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} {value!r} outside {low}..{high}")
    return int(value)


@dataclass(frozen=True)
class LaneCodes:
    """Codes at the lane's pins: tap and delay codes, signed threshold DAC codes of slicers 0..3, en_long."""

    taps: tuple
    delay: int
    thresholds: tuple
    en_long: int = 1

    def __post_init__(self):
        en_long = _integer(self.en_long, "en_long", 0, 1)
        try:
            taps, delay, _ = model._check_codes(self.taps, self.delay, en_long=en_long)
            thresholds = [_integer(code, "threshold code", *model.THRESHOLD_RANGE) for code in self.thresholds]
        except TypeError:
            raise ValueError(f"codes: taps and thresholds must be sequences, got {self!r}") from None
        if len(thresholds) != 4:
            raise ValueError(f"expected 4 threshold codes, got {len(thresholds)}")
        object.__setattr__(self, "taps", tuple(taps))
        object.__setattr__(self, "delay", delay)
        object.__setattr__(self, "thresholds", tuple(thresholds))
        object.__setattr__(self, "en_long", en_long)


class BitLane:
    """The lane sampled once per UI, y[n] = sum_j pulse[j] s[n - j] + offset + noise[n], and its slicers.

    The transmitter has sent PRBS7 (measure.prbs7 from the all-ones seed) since long before the
    first cycle, and its bit 0 is the first bit on the line in cycle 0, so the noiseless samples
    repeat every 127 UI. We keep one period per code set and index into it.
    """

    def __init__(self, data: model.LaneData, phase_s, noise_v=1.5e-3, seed=1, tap_input_offset_v=0.0,
                 slicer_offset_v=None, alternating_slicer=None):
        if not isinstance(data, model.LaneData):
            raise ValueError(f"data: expected a model.LaneData, got {type(data).__name__}")
        data.validate()
        self.data = data
        self.phase_s = model._check_phase(phase_s)
        self.noise_v = _level(noise_v, "noise_v")
        if self.noise_v < 0:
            raise ValueError(f"noise_v must not be negative, got {noise_v!r}")
        self.tap_input_offset_v = _level(tap_input_offset_v, "tap_input_offset_v")
        offsets = data.slicer_offset_v if slicer_offset_v is None else slicer_offset_v
        self.slicer_offset_v = model._finite(offsets, "slicer_offset_v", float)
        if self.slicer_offset_v.shape != (4,):
            raise ValueError(f"slicer_offset_v: expected 4 values, got shape {self.slicer_offset_v.shape}")
        if alternating_slicer is not None:
            _integer(alternating_slicer, "alternating_slicer", 0, 3)
        self.alternating_slicer = alternating_slicer
        self._rng = np.random.default_rng(_integer(seed, "seed", 0, 2**63))

        # pulse at every delay code and tap, over the memory that model.samples keeps
        memory = min(model.MEMORY_UI, int(1 / (data.freq_step * data.ui)) - model.PRE_CURSORS - 8)
        offsets_ui = np.arange(-model.PRE_CURSORS, memory + 1)
        spectra = model._tap_spectra(data)
        times = self.phase_s + offsets_ui * data.ui
        # one 2-D product, because the batched one is far slower with a threaded BLAS
        table = model._synthesise(data, spectra.reshape(-1, spectra.shape[-1]), times)
        self._table = table.reshape(*spectra.shape[:2], -1)
        self._fold = offsets_ui % PRBS_PERIOD

        # circulant of the transmitted symbols, symbols[(n - m) mod 127]
        symbols = 2.0 * measure.prbs7(PRBS_PERIOD) - 1
        index = np.arange(PRBS_PERIOD)
        self._circulant = symbols[(index[:, None] - index[None, :]) % PRBS_PERIOD]

        # bit of the period that slicer k decides at q_b in cycle c, at index c mod 127
        line = UI_PER_CYCLE * np.arange(PRBS_PERIOD)[:, None, None] + LINE_POSITION
        self._cycle_bits = line % PRBS_PERIOD

        self.cycles = 0
        self._periods = {}
        self._applied = None
        self._noise = np.zeros(0)

    def period(self, taps, delay) -> np.ndarray:
        """Noiseless samples of bits 0..126 of the PRBS period, tap input offset included."""
        key = (tuple(taps), delay)
        if key not in self._periods:
            model._check_codes(taps, delay, en_long=self.data.en_long)
            weights = model._weights(self.data, list(taps))
            pulse = weights @ self._table[delay]
            folded = np.bincount(self._fold, weights=pulse, minlength=PRBS_PERIOD)
            self._periods[key] = self._circulant @ folded + weights.sum() * self.tap_input_offset_v
        return self._periods[key]

    def run(self, codes: LaneCodes, cycles: int) -> np.ndarray:
        """Decisions (cycles, 4, 4) of slicer k at q_b in each of the next cycles."""
        if self._applied is None or self._applied[0] != codes:
            self._applied = (codes, self._margins(codes))
        cycles = _integer(cycles, "cycles", 1, 2**40)

        # cycle c starts at bit 8c, so its samples repeat with c mod 127
        phases = (self.cycles + np.arange(cycles)) % PRBS_PERIOD
        decisions = self._applied[1][phases]
        if self.noise_v:
            decisions = decisions + self._draw(cycles * UI_PER_CYCLE).reshape(cycles, -1)[:, LINE_POSITION]
        decisions = decisions > 0
        if self.alternating_slicer is not None:
            decisions[:, self.alternating_slicer] = (True, False, True, False)
        self.cycles += cycles
        return decisions

    def cycle(self, codes: LaneCodes) -> int:
        """One ck250 cycle: the demux value, stream s at bits 4s+3..4s, q0 of each stream at bit 4s."""
        return int(np.packbits(self.run(codes, 1), axis=None, bitorder="little").view("<u2")[0])

    def _margins(self, codes: LaneCodes) -> np.ndarray:
        """Noiseless sample less threshold (127, 4, 4) for slicer k at q_b in cycle c, at index c mod 127."""
        if not isinstance(codes, LaneCodes):
            raise ValueError(f"codes: expected LaneCodes, got {type(codes).__name__}")
        if codes.en_long != self.data.en_long:
            raise ValueError(f"codes with en_long {codes.en_long} on lane data taken with en_long "
                             f"{self.data.en_long}: the short-channel mode must match the data")
        thresholds = np.asarray(codes.thresholds) * self.data.threshold_step_v + self.slicer_offset_v
        return self.period(codes.taps, codes.delay)[self._cycle_bits] - thresholds[:, None]

    def _draw(self, count: int) -> np.ndarray:
        missing = count - self._noise.size
        if missing > 0:
            blocks = -(-missing // NOISE_BLOCK)
            self._noise = np.concatenate([self._noise, self._rng.normal(0, self.noise_v, blocks * NOISE_BLOCK)])
        drawn, self._noise = self._noise[:count], self._noise[count:]
        return drawn


def _level(value, name: str) -> float:
    if isinstance(value, bool) or not np.isscalar(value) or not np.isfinite(value):
        raise ValueError(f"{name}: not a finite number ({value!r})")
    return float(value)


# speculation select and checker

def resolve(plus, minus, previous: int) -> np.ndarray:
    """d[n] = d[n-1] ? plus[n] : minus[n], as measure.speculative_select, without a loop.

    Where plus and minus agree the bit is known outright. Between two such bits, plus = 1 and
    minus = 0 copies the previous bit and plus = 0, minus = 1 inverts it, so each bit is the last
    known bit XOR the parity of the inversions since.
    """
    plus = np.asarray(plus, dtype=bool)
    minus = np.asarray(minus, dtype=bool)
    known = plus == minus
    invert = ~known & minus
    parity = np.cumsum(invert) & 1
    index = np.arange(plus.size)
    last_known = np.maximum.accumulate(np.where(known, index, -1))
    anchor = np.where(last_known >= 0, plus[last_known], bool(previous))
    anchor_parity = np.where(last_known >= 0, parity[last_known], 0)
    return anchor ^ (parity != anchor_parity)


def longest_run(mask) -> int:
    edges = np.diff(np.concatenate(([0], np.asarray(mask, dtype=np.int8), [0])))
    return int((np.flatnonzero(edges == -1) - np.flatnonzero(edges == 1)).max(initial=0))


def check_window(history, bits) -> tuple[int, int, int]:
    """(mismatches, longest run of correct predictions, longest run of zeros) over the window's bits.

    The prediction is d[n-7] XOR d[n-6], so history holds the seven resolved bits before the window.
    """
    history = np.asarray(history, dtype=bool)
    bits = np.asarray(bits, dtype=bool)
    if history.shape != (7,):
        raise ValueError(f"history: expected the 7 bits before the window, got shape {history.shape}")
    stream = np.concatenate([history, bits])
    mismatch = bits ^ stream[:bits.size] ^ stream[1:bits.size + 1]
    return int(mismatch.sum()), longest_run(~mismatch), longest_run(~bits)


# register block

class _CalibrationTimeout(Exception):
    pass


def _word(value: int) -> int:
    return value & 0xFFFF


def _signed(data: int) -> int:
    return data - 0x10000 if data & 0x8000 else data


class RegisterBlock:
    """rx_digital's registers, checker and offset calibration on a BitLane.

    A count window or a calibration runs to its end inside the write that starts it, with the
    lane advancing by exactly the cycles that the logic would take. A change of mode therefore
    never meets a running calibration here, which the logic stops.
    """

    def __init__(self, lane: BitLane):
        if not isinstance(lane, BitLane):
            raise ValueError(f"lane: expected a BitLane, got {type(lane).__name__}")
        self.lane = lane
        self.taps = list(model.RESET_CODES["taps"])
        self.delay = model.RESET_CODES["delay"]
        self.trims = [0, 0, 0, 0]
        self.h1 = model.RESET_CODES["h1"]
        self.scan = 0
        self.errors = 0
        self.window = 127
        self.freeze = False
        self.short_channel = False
        self.status = 0
        self.calibrating = False
        self.calibration_cycles = 0
        self.previous = False
        self.history = np.zeros(7, dtype=bool)

    def read(self, address) -> int:
        address = _integer(address, "address", ADDRESSES.start, ADDRESSES.stop - 1)
        control = (FREEZE if self.freeze else 0) | (SHORT_CHANNEL if self.short_channel else 0)
        registers = {CONTROL: control, STATUS: self.status, DELAY: self.delay,
                     H1: self.h1, SCAN: self.scan, ERRORS: self.errors, WINDOW: self.window}
        registers.update({TAP0 + k: tap for k, tap in enumerate(self.taps)})
        registers.update({TRIM0 + k: trim for k, trim in enumerate(self.trims)})
        return _word(registers.get(address, 0))

    def write(self, address, data) -> None:
        address = _integer(address, "address", ADDRESSES.start, ADDRESSES.stop - 1)
        data = _integer(data, "write data", 0, 0xFFFF)
        value = _signed(data)

        if address == CONTROL:
            self.freeze = bool(data & FREEZE)
            self._set_mode(bool(data & SHORT_CHANNEL))
            if data & CAL_START:
                self._calibrate()
            if data & COUNT_START:
                self._count()
        elif address == WINDOW:
            self.window = max(data, 1)
        elif self.freeze:
            return
        elif TAP0 <= address < TAP0 + model.TAPS:
            if not (self.short_channel and address - TAP0 in model.LONG_TAPS):
                self.taps[address - TAP0] = _clamp(value, -31, 31)
        elif address == DELAY:
            self.delay = _clamp(value, *DELAY_RANGE)
        elif TRIM0 <= address < TRIM0 + 4:
            self.trims[address - TRIM0] = _clamp(value, *model.TRIM_RANGE)
        elif address == H1:
            self.h1 = _clamp(value, *H1_RANGE)
        elif address == SCAN:
            self.scan = _clamp(value, *SCAN_RANGE)

    def _set_mode(self, short_channel: bool) -> None:
        """Entering clears TAP3 and TAP4, and either change drops the last calibration's flags for recal."""
        if short_channel == self.short_channel:
            return
        self.short_channel = short_channel
        if short_channel:
            for k in model.LONG_TAPS:
                self.taps[k] = 0
        self.status = (self.status & ~(CAL_BUSY | CAL_DONE | CAL_FAIL | CAL_TIMEOUT)) | RECAL

    # codes as applied

    def sums(self) -> list[int]:
        """trim + sign * h1 + scan per slicer, before the clamp (H1 and SCAN count 0 while calibrating)."""
        h1, scan = (0, 0) if self.calibrating else (self.h1, self.scan)
        return [trim + sign * h1 + scan for trim, sign in zip(self.trims, model.SLICER_SIGN)]

    def codes(self) -> LaneCodes:
        taps = [0] * model.TAPS if self.calibrating else self.taps
        thresholds = [_clamp(total, *model.THRESHOLD_RANGE) for total in self.sums()]
        return LaneCodes(taps=taps, delay=self.delay, thresholds=thresholds, en_long=0 if self.short_channel else 1)

    def clamped(self) -> bool:
        low, high = model.THRESHOLD_RANGE
        return any(not low <= total <= high for total in self.sums())

    def _advance(self, cycles: int) -> tuple[np.ndarray, np.ndarray]:
        """Runs the lane; returns its decisions and the resolved bits, oldest first."""
        decisions = self.lane.run(self.codes(), cycles)
        plus = np.empty((cycles, UI_PER_CYCLE), dtype=bool)
        minus = np.empty((cycles, UI_PER_CYCLE), dtype=bool)
        plus[:, 0::2], plus[:, 1::2] = decisions[:, 2], decisions[:, 0]
        minus[:, 0::2], minus[:, 1::2] = decisions[:, 3], decisions[:, 1]
        bits = resolve(plus.ravel(), minus.ravel(), self.previous)
        self.previous = bool(bits[-1])
        self.history = np.concatenate([self.history, bits])[-7:]
        return decisions, bits

    # PRBS7 window

    def _count(self) -> None:
        self.status &= ~(COUNT_DONE | PRBS_LOCKED | CLAMPED)
        clamped = self.clamped()

        # the window starts on a word boundary
        self._advance(SETTLE + (self.lane.cycles + SETTLE) % 2)
        history = self.history
        _, bits = self._advance(2 * self.window)

        mismatches, run, zeros = check_window(history, bits)
        saturated = run < LOCK_RUN or zeros >= ZERO_RUN
        self.errors = SATURATED if saturated else min(mismatches, SATURATED)
        self.status |= COUNT_DONE | (PRBS_LOCKED if run >= LOCK_RUN else 0) | (CLAMPED if clamped else 0)

    # offset calibration

    def _calibrate(self) -> None:
        self.status = (self.status & ~(CAL_DONE | CAL_FAIL | CAL_TIMEOUT | RECAL)) | CAL_BUSY
        self.calibrating = True
        self.calibration_cycles = 0
        try:
            for slicer in range(4):
                self._calibrate_slicer(slicer)
        except _CalibrationTimeout:
            self.status |= CAL_TIMEOUT
        self.calibrating = False
        self.status = (self.status & ~CAL_BUSY) | CAL_DONE

    def _calibrate_slicer(self, slicer: int) -> None:
        low, high = model.TRIM_RANGE
        at_low = self._majority(slicer, low)
        at_high = self._majority(slicer, high)
        if at_low == at_high:
            self.status |= CAL_FAIL
            self.trims[slicer] = high if at_low else low
            return

        # successive approximation on u = trim + 64
        code = 0
        for bit in range(6, -1, -1):
            if self._majority(slicer, (code | 1 << bit) + low):
                code |= 1 << bit
        self.trims[slicer] = code + low

    def _majority(self, slicer: int, trim: int) -> bool:
        """True when more than half of 32 decisions are 1; a tie takes the step again."""
        self.trims[slicer] = trim
        while self.calibration_cycles + CAL_STEP_CYCLES <= CAL_TIMEOUT_CYCLES:
            decisions, _ = self._advance(CAL_STEP_CYCLES)
            self.calibration_cycles += CAL_STEP_CYCLES
            ones = int(decisions[SETTLE_CAL:, slicer].sum())
            if ones != CAL_DECISIONS // 2:
                return ones > CAL_DECISIONS // 2

        # the cycle counter ends the calibration part way through a step
        left = CAL_TIMEOUT_CYCLES - self.calibration_cycles
        if left:
            self._advance(left)
        self.calibration_cycles = CAL_TIMEOUT_CYCLES
        raise _CalibrationTimeout
