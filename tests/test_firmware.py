"""Training firmware against a register block whose eye is an explicit function of the codes."""

import shutil
import subprocess
from dataclasses import dataclass

import pytest

from rxlane import firmware

CONTROL, STATUS, TAP0, DELAY, TRIM0, H1, SCAN, ERRORS, WINDOW = 0x00, 0x01, 0x02, 0x07, 0x08, 0x0C, 0x0D, 0x0E, 0x0F
CAL_START, COUNT_START, FREEZE, SHORT_CHANNEL = 1, 2, 4, 8
CAL_BUSY, CAL_DONE, CAL_FAIL, CAL_TIMEOUT, COUNT_DONE, PRBS_LOCKED, CLAMPED, RECAL = (1 << bit for bit in range(8))
SIGNS = (+1, -1, +1, -1)
RESET_TAPS = [0, 24, 0, 0, 0]
ERRORS_PER_STEP = 50
POLL_LIMIT = 4096
SEARCH_ORDER = ["H1", "TAP1", "TAP0", "TAP2", "TAP3", "TAP4", "DELAY", "H1"]

BEST_TAPS = (-3, 20, 5, -2, 1)
BEST_DELAY = 11
BEST_H1 = 37


@dataclass(frozen=True)
class Codes:
    taps: tuple
    delay: int
    h1: int


def signed(word: int) -> int:
    return word - 0x10000 if word & 0x8000 else word


def clamp(value: int, low: int, high: int) -> int:
    return min(max(value, low), high)


class FakeLane:
    """The lane's register map, with a calibration and count windows that end within the write.

    eye(codes) gives the SCAN range (low, high) with no errors, and low > high for a closed eye.
    ERRORS grows by ERRORS_PER_STEP for every SCAN step outside that range. With short_channel the
    lane starts in that mode, as just after it was entered. mode_flip_window flips the mode, as
    another write to CONTROL would, when that count window starts.
    """

    def __init__(self, eye, trims=(0, 0, 0, 0), calibration="done", counts=True, short_channel=False,
                 mode_flip_window=None):
        self.eye = eye
        self.calibrated_trims = list(trims)
        self.calibration = calibration
        self.counts = counts
        self.mode_flip_window = mode_flip_window
        self.control = 0
        self.status = 0
        self.taps = list(RESET_TAPS)
        self.delay = 16
        self.trims = [0, 0, 0, 0]
        self.h1 = 0
        self.scan = 0
        self.errors = 0
        self.window = 127
        self.windows = 0
        self.accesses = []
        if short_channel:
            self.set_mode(SHORT_CHANNEL)

    @property
    def frozen(self) -> bool:
        return bool(self.control & FREEZE)

    @property
    def short(self) -> bool:
        return bool(self.control & SHORT_CHANNEL)

    def set_mode(self, mode: int) -> None:
        if mode == self.control & SHORT_CHANNEL:
            return
        self.control ^= SHORT_CHANNEL
        if mode:
            self.taps[3:] = [0, 0]
        self.status = (self.status & ~(CAL_BUSY | CAL_DONE | CAL_FAIL | CAL_TIMEOUT)) | RECAL

    def read(self, address: int) -> int:
        self.accesses.append(("r", address, None))
        if not 0 <= address <= 31:
            raise ValueError(f"address {address} outside the 5-bit bus")
        if address == CONTROL:
            value = self.control
        elif address == STATUS:
            value = self.status
        elif TAP0 <= address < TAP0 + 5:
            value = self.taps[address - TAP0]
        elif address == DELAY:
            value = self.delay
        elif TRIM0 <= address < TRIM0 + 4:
            value = self.trims[address - TRIM0]
        elif address == H1:
            value = self.h1
        elif address == SCAN:
            value = self.scan
        elif address == ERRORS:
            value = self.errors
        elif address == WINDOW:
            value = self.window
        else:
            value = 0
        return value & 0xFFFF

    def write(self, address: int, data: int) -> None:
        self.accesses.append(("w", address, data))
        if not 0 <= address <= 31 or not 0 <= data <= 0xFFFF:
            raise ValueError(f"write of {data} to {address} outside the bus")
        value = signed(data)
        if address == CONTROL:
            self.set_mode(data & SHORT_CHANNEL)
            self.control = data & (FREEZE | SHORT_CHANNEL)
            if data & CAL_START:
                self.calibrate()
            if data & COUNT_START:
                self.count()
        elif address == WINDOW:
            self.window = max(data, 1)
        elif self.frozen:
            return
        elif TAP0 <= address < TAP0 + 5:
            if not (self.short and address - TAP0 >= 3):
                self.taps[address - TAP0] = clamp(value, -31, 31)
        elif address == DELAY:
            self.delay = clamp(value, 0, 31)
        elif TRIM0 <= address < TRIM0 + 4:
            self.trims[address - TRIM0] = clamp(value, -64, 63)
        elif address == H1:
            self.h1 = clamp(value, 0, 127)
        elif address == SCAN:
            self.scan = clamp(value, -255, 255)

    def calibrate(self) -> None:
        """"mode_change" stands for a change of mode while the calibration runs, which stops it, and
        "stale" for a block whose calibration ends with recal still set."""
        self.status &= ~(CAL_BUSY | CAL_DONE | CAL_FAIL | CAL_TIMEOUT | RECAL)
        if self.calibration == "mode_change":
            self.set_mode(self.control & SHORT_CHANNEL ^ SHORT_CHANNEL)
            return
        outcome = {"done": CAL_DONE, "fail": CAL_DONE | CAL_FAIL, "timeout": CAL_DONE | CAL_TIMEOUT,
                   "timeout_fail": CAL_DONE | CAL_FAIL | CAL_TIMEOUT, "never": CAL_BUSY,
                   "stale": CAL_DONE | RECAL}[self.calibration]
        self.status |= outcome
        if outcome & CAL_DONE:
            self.trims = list(self.calibrated_trims)

    def count(self) -> None:
        self.status &= ~(COUNT_DONE | PRBS_LOCKED | CLAMPED)
        self.windows += 1
        if self.windows == self.mode_flip_window:
            self.set_mode(self.control & SHORT_CHANNEL ^ SHORT_CHANNEL)
        if not self.counts:
            return
        clamped = any(abs(trim + sign * self.h1 + self.scan) > 255 for trim, sign in zip(self.trims, SIGNS))
        self.errors = min(ERRORS_PER_STEP * self.distance(), 0xFFFF)
        self.status |= COUNT_DONE | PRBS_LOCKED | (CLAMPED if clamped else 0)

    def distance(self) -> int:
        low, high = self.eye(Codes(tuple(self.taps), self.delay, self.h1))
        return max(0, low - self.scan, self.scan - high)

    def status_reads(self) -> int:
        return sum(1 for kind, address, _ in self.accesses if kind == "r" and address == STATUS)


def penalty(codes: Codes) -> int:
    """Eye closure in SCAN steps away from the best codes."""
    taps = sum(abs(tap - best) for tap, best in zip(codes.taps, BEST_TAPS))
    return 2 * abs(codes.h1 - BEST_H1) + 3 * taps + 2 * abs(codes.delay - BEST_DELAY)


def eye_around(centre: int, halfwidth: int) -> tuple[int, int]:
    return centre - halfwidth, centre + halfwidth


def registers_in_order(trace) -> list[str]:
    names = []
    for name, _, _ in trace:
        if not names or names[-1] != name:
            names.append(name)
    return names


def candidates(trace, block: int) -> list[tuple[int, int]]:
    """(code, score) of the given register block of the trace, in the order scored."""
    blocks = []
    for name, code, score in trace:
        if not blocks or blocks[-1][0] != name:
            blocks.append((name, []))
        blocks[-1][1].append((code, score))
    return blocks[block][1]


@pytest.fixture(scope="session")
def program():
    for tool in ("make", "gcc"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the firmware can't be built")
    build = subprocess.run(["make", "-C", str(firmware.ROOT), "firmware"], capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"make firmware failed:\n{build.stdout}{build.stderr}")
    return firmware.PROGRAM


@pytest.fixture(scope="module")
def trained(program):
    lane = FakeLane(lambda codes: eye_around(0, 150 - penalty(codes)), trims=(5, -7, 2, 0))
    return lane, firmware.run_firmware(lane, trace=True, program=program)


def start(program, *options, answers=""):
    return subprocess.run([str(program), *options], input=answers, capture_output=True, text=True)


# search on a known eye

def test_search_finds_the_best_codes(trained):
    lane, result = trained
    assert result.status == "trained"
    assert result.taps == list(BEST_TAPS)
    assert (result.delay, result.h1) == (BEST_DELAY, BEST_H1)
    assert result.trims == [5, -7, 2, 0]
    assert (result.scan, result.scan_centre, result.scan_width) == (0, 0, 301)


def test_registers_hold_the_codes_and_are_frozen(trained):
    lane, result = trained
    assert (lane.taps, lane.delay, lane.h1, lane.scan) == (list(BEST_TAPS), BEST_DELAY, BEST_H1, 0)
    assert lane.accesses[-1] == ("w", CONTROL, FREEZE)
    assert lane.window == 127


def test_first_score_is_the_eye_width_at_the_reset_codes(trained):
    _, result = trained
    halfwidth = 150 - penalty(Codes(tuple(RESET_TAPS), 16, 0))
    assert halfwidth == 21
    assert result.trace[0] == ("H1", 0, 2 * halfwidth + 1)


def test_search_order(trained):
    _, result = trained
    assert registers_in_order(result.trace) == SEARCH_ORDER


def test_h1_candidates_coarse_then_fine(trained):
    _, result = trained
    codes = [code for code, _ in candidates(result.trace, 0)]
    assert codes == list(range(0, 128, 8)) + [code for code in range(33, 48) if code != 40]


def test_tap_and_delay_candidates(trained):
    _, result = trained
    tap1 = [code for code, _ in candidates(result.trace, 1)]
    assert tap1 == [24] + [code for code in range(-28, 29, 4) if code != 24] + [17, 18, 19, 21, 22, 23]
    delay = [code for code, _ in candidates(result.trace, 6)]
    assert delay == [16] + [0, 4, 8, 12, 20, 24, 28] + [9, 10, 11, 13, 14, 15]


def test_accesses_stay_in_the_register_map(trained):
    lane, result = trained
    assert result.accesses == len(lane.accesses)
    assert all(0x00 <= address <= 0x0F for _, address, _ in lane.accesses)


def test_tap_writes_stay_in_the_saturating_range(trained):
    lane, _ = trained
    writes = [signed(data) for kind, address, data in lane.accesses if kind == "w" and TAP0 <= address < TAP0 + 5]
    assert writes
    assert min(writes) >= -31 and max(writes) <= 31


def test_window_option_reaches_the_register(program):
    lane = FakeLane(lambda codes: (-60, 60), calibration="fail")
    firmware.run_firmware(lane, window=64, program=program)
    assert ("w", WINDOW, 64) in lane.accesses
    assert lane.window == 64


# ties, centring and closed eyes

def test_tie_keeps_the_current_and_the_earlier_code(program):
    def eye(codes):
        taps = list(codes.taps)
        closure = (2 * abs(codes.h1 - BEST_H1) + 2 * abs(codes.delay - BEST_DELAY)
                   + 3 * sum(abs(taps[index] - BEST_TAPS[index]) for index in (0, 1, 3))
                   + 3 * min(abs(taps[2] - 8), abs(taps[2] - 16))
                   + 3 * min(abs(taps[4]), abs(taps[4] + 8)))
        return eye_around(0, 150 - closure)

    result = firmware.run_firmware(FakeLane(eye), trace=True, program=program)
    assert result.taps == [-3, 20, 8, -2, 0]
    tap2 = dict(candidates(result.trace, 3))
    tap4 = dict(candidates(result.trace, 5))
    assert tap2[8] == tap2[16]
    assert tap4[0] == tap4[-8]


@pytest.mark.parametrize("low, high, centre, width", [(0, 60, 30, 61), (-60, -31, -45, 30), (17, 44, 30, 28)])
def test_scan_set_to_the_centre_and_kept(program, low, high, centre, width):
    lane = FakeLane(lambda codes: (low, high))
    result = firmware.run_firmware(lane, trace=True, program=program)
    assert result.status == "trained"
    assert (result.scan, result.scan_centre, result.scan_width) == (centre, centre, width)
    assert lane.scan == centre
    assert result.taps == RESET_TAPS and (result.delay, result.h1) == (16, 0)


class TwoEyes(FakeLane):
    """Two error-free SCAN ranges, whatever the codes."""

    def __init__(self, first, second):
        super().__init__(lambda codes: first)
        self.ranges = (first, second)

    def distance(self) -> int:
        return min(max(0, low - self.scan, self.scan - high) for low, high in self.ranges)


class AlwaysClamped(FakeLane):
    def count(self) -> None:
        super().count()
        self.status |= CLAMPED


@pytest.mark.parametrize("first, second, centre, width", [
    ((-100, -50), (50, 100), -75, 51),
    ((50, 100), (-100, -50), -75, 51),
    ((-100, -50), (40, 120), 80, 81),
    ((-120, -40), (50, 100), -80, 81),
])
def test_widest_run_and_the_first_of_equal_ones(program, first, second, centre, width):
    result = firmware.run_firmware(TwoEyes(first, second), trace=True, program=program)
    assert (result.scan, result.scan_width) == (centre, width)


def test_closed_eye_climbs_by_least_error_count(program):
    lane = FakeLane(lambda codes: eye_around(0, -20 - penalty(codes)))
    result = firmware.run_firmware(lane, trace=True, program=program)
    assert result.status == "trained"
    assert result.taps == list(BEST_TAPS)
    assert (result.delay, result.h1) == (BEST_DELAY, BEST_H1)
    assert result.trace[0] == ("H1", 0, -ERRORS_PER_STEP * (20 + penalty(Codes(tuple(RESET_TAPS), 16, 0))))
    assert (result.scan, result.scan_width) == (0, 0)


def test_clamped_windows_do_not_count_as_good(program):
    lane = FakeLane(lambda codes: (-255, 255), trims=(50, 0, 0, 0))
    result = firmware.run_firmware(lane, trace=True, program=program)
    assert result.status == "trained"
    assert result.h1 == 0
    assert candidates(result.trace, 0)[:2] == [(0, 461), (8, 445)]
    assert (result.scan, result.scan_width) == (-25, 461)


def test_least_errors_ignore_clamped_windows(program):
    lane = FakeLane(lambda codes: eye_around(240, -10), trims=(63, 0, 0, 0))
    result = firmware.run_firmware(lane, trace=True, program=program)
    assert result.trace[0] == ("H1", 0, -ERRORS_PER_STEP * (240 - 192 + 10))


def test_all_windows_clamped_scores_lowest(program):
    result = firmware.run_firmware(AlwaysClamped(lambda codes: (-60, 60)), trace=True, program=program)
    assert {score for _, _, score in result.trace} == {-65536}
    assert result.taps == RESET_TAPS and (result.delay, result.h1) == (16, 0)
    assert (result.scan, result.scan_width) == (0, 0)


# trim room

@pytest.mark.parametrize("trims, centre, status", [
    ((0, 0, 0, -63), -112, "trained"),
    ((0, 0, 0, -64), -112, "trim_range"),
    ((63, 0, 0, 0), 112, "trained"),
    ((63, 0, 0, 0), 128, "trim_range"),
])
def test_trim_room_around_each_threshold(program, trims, centre, status):
    lane = FakeLane(lambda codes: eye_around(centre, 20 - 2 * abs(codes.h1 - 40)), trims=trims)
    result = firmware.run_firmware(lane, program=program)
    assert (result.status, result.h1, result.scan, result.trims) == (status, 40, centre, list(trims))
    assert lane.accesses[-1] == ("w", CONTROL, FREEZE)


# stop after a register

@pytest.mark.parametrize("name", ["H1", "TAP1", "TAP0", "TAP2", "TAP3", "TAP4", "DELAY"])
def test_stop_after_ends_with_that_registers_first_pass(trained, program, name):
    _, whole = trained
    lane = FakeLane(lambda codes: eye_around(0, 150 - penalty(codes)), trims=(5, -7, 2, 0))
    result = firmware.run_firmware(lane, trace=True, program=program, stop_after=name)
    passes = SEARCH_ORDER[:SEARCH_ORDER.index(name) + 1]
    assert result.status == "stopped"
    assert registers_in_order(result.trace) == passes
    assert result.trace == whole.trace[:len(result.trace)]
    last = len(passes) - 1
    assert candidates(result.trace, last) == candidates(whole.trace, last)
    assert result.scan_centre is None

    taps = [BEST_TAPS[k] if f"TAP{k}" in passes else RESET_TAPS[k] for k in range(5)]
    delay = BEST_DELAY if "DELAY" in passes else 16
    assert (result.taps, result.delay, result.h1, result.scan) == (taps, delay, BEST_H1, 0)
    assert result.trims == [5, -7, 2, 0]
    assert (lane.taps, lane.delay, lane.h1) == (taps, delay, BEST_H1)
    assert not lane.frozen


def test_stop_after_writes_the_best_code_then_reads_the_trims(program):
    lane = FakeLane(lambda codes: eye_around(0, 150 - penalty(codes)), trims=(5, -7, 2, 0))
    result = firmware.run_firmware(lane, program=program, stop_after="TAP1")
    assert result.status == "stopped"
    assert lane.accesses[-5:] == [("w", TAP0 + 1, 20)] + [("r", TRIM0 + k, None) for k in range(4)]
    assert ("w", CONTROL, FREEZE) not in lane.accesses


def test_stop_after_keeps_a_calibration_failure(program):
    lane = FakeLane(lambda codes: (-60, 60), calibration="fail")
    result = firmware.run_firmware(lane, program=program, stop_after="H1")
    assert result.status == "cal_fail"
    assert lane.windows == 0


# calibration and count failures

@pytest.mark.parametrize("calibration, status", [
    ("fail", "cal_fail"), ("timeout", "cal_timeout"), ("timeout_fail", "cal_timeout"), ("never", "cal_timeout"),
])
def test_calibration_failures_are_reported(program, calibration, status):
    lane = FakeLane(lambda codes: (-60, 60), trims=(0, 0, 63, 0), calibration=calibration)
    result = firmware.run_firmware(lane, program=program)
    assert result.status == status
    assert result.taps == RESET_TAPS and (result.delay, result.h1) == (16, 0)
    assert lane.windows == 0
    if calibration == "never":
        assert lane.status_reads() == POLL_LIMIT
    else:
        assert lane.status_reads() == 1
        assert result.trims == [0, 0, 63, 0]


def test_count_that_never_ends_gives_no_count(program):
    lane = FakeLane(lambda codes: (-60, 60), counts=False)
    result = firmware.run_firmware(lane, program=program)
    assert result.status == "no_count"
    assert lane.windows == 1
    assert lane.status_reads() == 1 + POLL_LIMIT


# short-channel mode

@pytest.fixture(scope="module")
def trained_short(program):
    lane = FakeLane(lambda codes: eye_around(0, 150 - penalty(codes)), trims=(5, -7, 2, 0), short_channel=True)
    return lane, firmware.run_firmware(lane, trace=True, program=program)


def control_writes(lane) -> list[int]:
    return [data for kind, address, data in lane.accesses if kind == "w" and address == CONTROL]


def test_short_channel_search_skips_tap3_and_tap4(trained_short):
    lane, result = trained_short
    assert result.status == "trained"
    assert registers_in_order(result.trace) == ["H1", "TAP1", "TAP0", "TAP2", "DELAY", "H1"]
    assert result.taps == [*BEST_TAPS[:3], 0, 0]
    assert (result.delay, result.h1, result.trims) == (BEST_DELAY, BEST_H1, [5, -7, 2, 0])
    assert not [access for access in lane.accesses if access[1] in (TAP0 + 3, TAP0 + 4)]
    assert lane.taps == [*BEST_TAPS[:3], 0, 0]


def test_short_channel_mode_kept_in_every_control_write(trained_short, trained):
    lane, _ = trained_short
    writes = control_writes(lane)
    assert writes[0] == CAL_START | SHORT_CHANNEL
    assert writes[-1] == FREEZE | SHORT_CHANNEL == lane.accesses[-1][2]
    assert set(writes[1:-1]) == {COUNT_START | SHORT_CHANNEL}
    assert lane.short and lane.frozen and not lane.status & RECAL

    long_lane, _ = trained
    assert not any(data & SHORT_CHANNEL for data in control_writes(long_lane))
    assert not long_lane.status & RECAL


@pytest.mark.parametrize("name", ["TAP3", "TAP4"])
def test_stop_after_a_skipped_tap_stops_where_its_pass_would_be(program, trained_short, name):
    _, whole = trained_short
    lane = FakeLane(lambda codes: eye_around(0, 150 - penalty(codes)), trims=(5, -7, 2, 0), short_channel=True)
    result = firmware.run_firmware(lane, trace=True, program=program, stop_after=name)
    assert result.status == "stopped"
    assert registers_in_order(result.trace) == ["H1", "TAP1", "TAP0", "TAP2"]
    assert result.trace == whole.trace[:len(result.trace)]
    assert result.taps == [*BEST_TAPS[:3], 0, 0]
    assert not lane.frozen


@pytest.mark.parametrize("short_channel", [False, True])
@pytest.mark.parametrize("calibration", ["mode_change", "stale"])
def test_calibration_without_recal_cleared_gives_recal(program, short_channel, calibration):
    lane = FakeLane(lambda codes: (-60, 60), calibration=calibration, short_channel=short_channel)
    result = firmware.run_firmware(lane, program=program)
    assert result.status == "recal"
    assert lane.status_reads() == 1
    assert lane.windows == 0
    assert FREEZE not in {data & FREEZE for data in control_writes(lane)}


@pytest.mark.parametrize("short_channel", [False, True])
def test_mode_change_during_the_search_gives_recal_unfrozen(program, short_channel):
    lane = FakeLane(lambda codes: eye_around(0, 150 - penalty(codes)), short_channel=short_channel,
                    mode_flip_window=300)
    result = firmware.run_firmware(lane, program=program)
    assert result.status == "recal"
    assert lane.windows > 300
    # the firmware's own writes put its mode back, and recal stays set
    assert lane.short == short_channel and lane.status & RECAL
    assert not any(data & FREEZE for data in control_writes(lane))


# host program

@pytest.mark.parametrize("answers", ["zz\n", "12345\n", "-1\n", "\n", "0x1f\n", "1f", "", "0\n" * 7 + "ok\n"])
def test_malformed_or_missing_answer_exits_2(program, answers):
    run = start(program, answers=answers)
    assert run.returncode == 2
    assert run.stderr.startswith("rxfw: ")
    assert "done" not in run.stdout


@pytest.mark.parametrize("control, code_reads, cal_start, taps", [
    ("4", ["r 02", "r 03", "r 04", "r 05", "r 06"], "w 00 0001", "31 31 31 31 31"),
    ("c", ["r 02", "r 03", "r 04"], "w 00 0009", "31 31 31 0 0"),
])
def test_request_lines(program, control, code_reads, cal_start, taps):
    answers = control + "\n" + "1F\n" * (len(code_reads) + 2) + ".\n" * 2 + "6\n" + "fffe\n" * 4
    run = start(program, answers=answers)
    assert run.stdout.splitlines() == ["r 00", *code_reads, "r 07", "r 0c", "w 0f 007f", cal_start, "r 01",
                                       "r 08", "r 09", "r 0a", "r 0b", f"done cal_fail {taps} 31 31 0 -2 -2 -2 -2"]
    assert run.returncode == 0


@pytest.mark.parametrize("options", [["--window", "0"], ["--window", "65536"], ["--window", "12x"], ["--window"],
                                     ["--fast"], ["--stop-after", "TAP5"], ["--stop-after", "SCAN"],
                                     ["--stop-after", "h1"], ["--stop-after"]])
def test_bad_options_exit_2(program, options):
    run = start(program, *options, answers="0\n" * 8)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "usage" in run.stderr


# runner

def script(tmp_path, body: str):
    path = tmp_path / "fake_rxfw"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


class RecordingBus:
    def __init__(self, value=0):
        self.value = value
        self.accesses = []

    def read(self, address):
        self.accesses.append(("r", address))
        return self.value

    def write(self, address, data):
        self.accesses.append(("w", address, data))


DONE = "echo 'done trained 1 -2 3 -4 5 6 7 -8 9 -10 11 -12'\n"


def test_runner_answers_and_parses(tmp_path):
    body = ("echo 'r 0d'; read reading\necho 'w 02 ffe1'; read acknowledge\n"
            "echo 'trace TAP1 -3 -120' >&2\necho 'trace SCAN -8 41' >&2\n" + DONE +
            "[ \"$reading\" = ffe1 ] && [ \"$acknowledge\" = . ] || exit 5\n")
    bus = RecordingBus(value=-31)
    result = firmware.run_firmware(bus, trace=True, program=script(tmp_path, body))
    assert bus.accesses == [("r", 0x0D), ("w", 0x02, 0xFFE1)]
    assert (result.status, result.taps, result.delay, result.h1, result.scan, result.trims) == (
        "trained", [1, -2, 3, -4, 5], 6, 7, -8, [9, -10, 11, -12])
    assert result.trace == [("TAP1", -3, -120)]
    assert (result.scan_centre, result.scan_width, result.accesses) == (-8, 41, 2)


@pytest.mark.parametrize("body, message", [
    ("echo 'q 01'\n", "malformed"),
    ("echo 'r 0d extra'\n", "malformed"),
    ("echo 'r 20'\n", "5-bit"),
    ("echo 'done trained 1 2 3'\n", "malformed done"),
    ("echo 'done great 1 -2 3 -4 5 6 7 -8 9 -10 11 -12'\n", "malformed done"),
    (DONE + "exit 3\n", "exited with 3"),
    ("echo 'rxfw: broken' >&2\nexit 2\n", "without a done line"),
    ("echo 'stray' >&2\n" + DONE, "unexpected firmware message"),
    ("echo 'trace H1 0 5' >&2\n" + DONE, "unexpected firmware message"),
])
def test_runner_rejects_bad_programs(tmp_path, body, message):
    with pytest.raises(RuntimeError, match=message):
        firmware.run_firmware(RecordingBus(), program=script(tmp_path, body))


STOPPED = "echo 'done stopped 0 20 0 0 0 16 37 0 5 -7 2 0'\n"


def test_runner_takes_stopped_only_with_a_stop_register(tmp_path):
    program = script(tmp_path, '[ "$3 $4" = "--stop-after TAP1" ] || exit 5\n' + STOPPED)
    result = firmware.run_firmware(RecordingBus(), program=program, stop_after="TAP1")
    assert (result.status, result.taps, result.h1, result.trims) == ("stopped", [0, 20, 0, 0, 0], 37, [5, -7, 2, 0])
    with pytest.raises(RuntimeError, match="malformed done"):
        firmware.run_firmware(RecordingBus(), program=script(tmp_path, STOPPED))


def test_runner_reports_a_bad_stop_register(program):
    with pytest.raises(RuntimeError, match="exit 2.*--stop-after takes"):
        firmware.run_firmware(RecordingBus(), program=program, stop_after="TAP5")


def test_runner_rejects_a_read_outside_16_bits(tmp_path):
    with pytest.raises(RuntimeError, match="16-bit"):
        firmware.run_firmware(RecordingBus(value=0x10000), program=script(tmp_path, "echo 'r 01'; read value\n"))


def test_runner_bounds_the_access_count(program):
    lane = FakeLane(lambda codes: (-60, 60))
    with pytest.raises(RuntimeError, match="more than 1000"):
        firmware.run_firmware(lane, program=program, max_accesses=1000)
    assert len(lane.accesses) == 1000


def test_runner_needs_the_program(tmp_path):
    with pytest.raises(RuntimeError, match="make firmware"):
        firmware.run_firmware(RecordingBus(), program=tmp_path / "rxfw")
