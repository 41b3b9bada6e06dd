"""cocotb bench of rx_digital closed around the bit-level lane and the training firmware."""

import json
import os
import resource
import subprocess
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Event, Timer

from cocotb_pins import pin_codes, prbs_mismatches, signed16
from rxlane import firmware, model
from rxlane.bitlevel import BitLane, LaneCodes, RegisterBlock
from rxlane.logic_bench import short_data

PERIOD_NS = 4
# The demux outputs change 0.4 to 0.8 ns after the rising edge of ck250. We drive them, and the
# bus, at 0.6 ns, and read the logic's registered outputs there too.
DRIVE_NS = 0.6
# cocotb's GPI set action DEPOSIT: the value lands at the simulator's next evaluation
DEPOSIT = 0
RESET_CYCLES = 4

# register map
CONTROL, STATUS = 0x00, 0x01
TAP0, DELAY, TRIM0, H1, SCAN, ERRORS = 0x02, 0x07, 0x08, 0x0C, 0x0D, 0x0E
CAL_START, COUNT_START, FREEZE, SHORT_CHANNEL = 1, 2, 4, 8
CAL_BUSY, CAL_DONE, CAL_FAIL, CAL_TIMEOUT = 1, 2, 4, 8
COUNT_DONE, PRBS_LOCKED, CLAMPED, RECAL = 16, 32, 64, 128
CAL_FLAGS = CAL_BUSY | CAL_DONE | CAL_FAIL | CAL_TIMEOUT | RECAL
SATURATED = 0xFFFF
CODE_REGISTERS = (*range(TAP0, TAP0 + 5), DELAY, H1, SCAN, *range(TRIM0, TRIM0 + 4))

WINDOW_WORDS = 127
SETTLE = 8
POLL_LIMIT = 4096
CAL_TIMEOUT_CYCLES = 1728
# The whole search takes about 1.7 million cycles, most of them with an access.
FIRMWARE_CYCLES = 3_000_000
FIRMWARE_ACCESSES = 3_000_000

# slicer 2 beyond the trim range
CAL_OFFSETS_V = (20e-3, -12e-3, 120e-3, 5e-3)
FAIL_SLICER = 2
ALTERNATING_SLICER = 1
TAP_WRITES = ((32, 31), (-32, -31), (100, 31), (-100, -31))
WORD_CYCLES = 200
SEARCH_STOP = "TAP1"
LONG_TAP_WRITES = ((3, 9), (4, -7), (2, 5))


class CaseFailure(Exception):
    pass


def check(condition, reason: str) -> None:
    if not condition:
        raise CaseFailure(reason)


# bus and lane, once per cycle

class Access:
    __slots__ = ("write", "address", "data", "value", "cycle", "done")

    def __init__(self, write: bool, address: int, data: int = 0, done: Event | None = None):
        self.write = write
        self.address = address
        self.data = data
        self.value = None
        self.cycle = None
        self.done = done


class Harness:
    """Drives rx_digital once per ck250 cycle, DRIVE_NS after the rising edge.

    Each cycle the lane makes the demux word loaded at that edge from the codes that the pins held
    in the cycle before, and the bus completes one access and starts the next. The accesses come
    from a firmware run when one is attached, else from the test's own queue.
    """

    INPUTS = ("rst_n", "demux", "address", "write_data", "write", "read")
    OUTPUTS = ("read_data", "tap_dac", "thr_dac", "delay_code", "en_long", "word", "word_valid")

    def __init__(self, dut, lane: BitLane):
        self.dut = dut
        self.lane = lane
        # A handle's value property builds a LogicArray on every access (about 10 us), and the
        # bench touches up to eight signals a cycle, so it uses the simulator objects directly.
        self.pins = {name: getattr(dut, name)._handle for name in self.INPUTS + self.OUTPUTS}
        self.cycle = 0
        self.codes = None
        self.code_cache = {}
        self.queue = []
        self.current = None
        self.firmware = None
        self.words = None
        self.waiters = []
        self.error = None

    def drive(self, name: str, value: int) -> None:
        self.pins[name].set_signal_val_int(DEPOSIT, value)

    def sample(self, name: str) -> int:
        bits = self.pins[name].get_signal_val_binstr()
        try:
            return int(bits, 2)
        except ValueError:
            raise CaseFailure(f"{name} is {bits} in cycle {self.cycle}") from None

    async def start(self) -> None:
        for name in self.INPUTS:
            self.drive(name, 0)
        self.dut.ck250.value = 0
        await Timer(1, unit="ns")
        Clock(self.dut.ck250, PERIOD_NS, unit="ns").start()
        await Timer(DRIVE_NS, unit="ns")
        cocotb.start_soon(self._run())
        await self.cycles(RESET_CYCLES)
        self.drive("rst_n", 1)
        await self.cycles(2)

    async def _run(self) -> None:
        tick = Timer(PERIOD_NS, unit="ns")
        while self.error is None:
            try:
                self._step()
            except Exception as error:
                self.error = error
                for _, event in self.waiters:
                    event.set()
                for access in self.queue + ([self.current] if self.current else []):
                    if access.done is not None:
                        access.done.set()
                if self.firmware is not None:
                    self.firmware.finished.set()
                return
            await tick

    def _step(self) -> None:
        self.drive("demux", self.lane.cycle(self.codes or self._pin_codes()))
        self.codes = self._pin_codes()
        if self.words is not None:
            self.words.append((self.sample("word_valid"), self.sample("word")))
        self._bus()
        self.cycle += 1

        if self.waiters:
            due = [item for item in self.waiters if item[0] <= self.cycle]
            for item in due:
                self.waiters.remove(item)
                item[1].set()

    def _pin_codes(self) -> LaneCodes:
        key = (self.sample("tap_dac"), self.sample("thr_dac"), self.sample("delay_code"), self.sample("en_long"))
        codes = self.code_cache.get(key)
        if codes is None:
            taps, thresholds = pin_codes(key[0], key[1])
            codes = LaneCodes(taps=taps, delay=key[2], thresholds=thresholds, en_long=key[3])
            self.code_cache[key] = codes
        return codes

    def _bus(self) -> None:
        finished = self.current
        if finished is not None:
            if not finished.write:
                finished.value = self.sample("read_data")
            finished.cycle = self.cycle
            self.drive("write" if finished.write else "read", 0)
            self.current = None
            if finished.done is not None:
                finished.done.set()

        if self.firmware is not None:
            access = self.firmware.next(finished, self.cycle)
            if access is None:
                self.firmware = None
        else:
            access = self.queue.pop(0) if self.queue else None
        if access is not None:
            self.drive("address", access.address)
            self.drive("write_data", access.data & 0xFFFF)
            self.drive("write" if access.write else "read", 1)
            self.current = access

    def _raise(self) -> None:
        if self.error is not None:
            raise self.error

    async def cycles(self, count: int) -> None:
        event = Event()
        self.waiters.append((self.cycle + count, event))
        await event.wait()
        self._raise()

    async def access(self, write: bool, address: int, data: int = 0) -> int | None:
        access = Access(write, address, data, Event())
        self.queue.append(access)
        await access.done.wait()
        self._raise()
        return access.value

    async def read(self, address: int) -> int:
        return await self.access(False, address)

    async def write(self, address: int, data: int) -> None:
        await self.access(True, address, data & 0xFFFF)

    async def wait_status(self, mask: int) -> int:
        for _ in range(POLL_LIMIT):
            status = await self.read(STATUS)
            if status & mask:
                return status
        raise CaseFailure(f"STATUS never showed {mask:#04x} in {POLL_LIMIT} reads")

    async def count_window(self, control: int = 0) -> tuple[int, int]:
        """(STATUS, ERRORS) of one count window."""
        await self.write(CONTROL, COUNT_START | control)
        status = await self.wait_status(COUNT_DONE)
        return status, await self.read(ERRORS)

    async def train(self, program: Path, trace_path: Path, stop_after: str | None = None) -> "FirmwareRun":
        run = FirmwareRun(program, trace_path, stop_after)
        self.firmware = run
        await run.finished.wait()
        self._raise()
        run.close()
        return run


class FirmwareRun:
    """The firmware's host program, its accesses served by the harness one per cycle.

    With stop_after, the program ends by its own option after its first search of that register.
    """

    def __init__(self, program: Path, trace_path: Path, stop_after: str | None = None):
        command = firmware.command_line(program, WINDOW_WORDS, trace=True, stop_after=stop_after)
        self.messages = open(trace_path, "w+")
        self.process = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=self.messages, text=True, bufsize=1)
        self.stop_after = stop_after
        self.accesses = []
        self.start_cycle = None
        self.cycles = None
        self.result = None
        self.trace = []
        self.finished = Event()
        self.cpu = time.process_time()

    def next(self, finished: Access | None, cycle: int) -> Access | None:
        if self.start_cycle is None:
            self.start_cycle = cycle
        elif cycle - self.start_cycle > FIRMWARE_CYCLES:
            raise CaseFailure(f"firmware still running after {FIRMWARE_CYCLES} cycles")
        if finished is not None:
            self.process.stdin.write("." if finished.write else f"{finished.value:x}")
            self.process.stdin.write("\n")

        line = self.process.stdout.readline().rstrip("\n")
        if line.startswith("done"):
            self.result = firmware._parse_done(line, len(self.accesses), stopping=self.stop_after is not None)
            return self._finish(cycle)
        check(len(self.accesses) < FIRMWARE_ACCESSES, f"firmware made more than {FIRMWARE_ACCESSES} accesses")
        if match := firmware.READ_LINE.fullmatch(line):
            access = Access(False, int(match[1], 16))
        elif match := firmware.WRITE_LINE.fullmatch(line):
            access = Access(True, int(match[1], 16), int(match[2], 16))
        else:
            raise RuntimeError(f"malformed firmware line {line!r}")
        check(access.address <= 0x1F, f"firmware addressed {access.address:#x}")
        self.accesses.append(access)
        return access

    def _finish(self, cycle: int) -> None:
        self.cycles = cycle - self.start_cycle
        self.finished.set()
        return None

    def close(self) -> None:
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process.stdin.close()
        code = self.process.wait()
        self.process.stdout.close()
        self.cpu = time.process_time() - self.cpu + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.messages.seek(0)
        text = self.messages.read().strip()
        self.messages.close()
        if code != 0:
            raise RuntimeError(f"firmware exited with {code}: {text}")
        firmware._parse_trace(text, self.result, True)
        self.trace = self.result.trace


class ModeLanes:
    """The lane as its two characterisations, en_long high and low, on one PRBS time line.

    Each cycle is made by the lane of the en_long that the pins hold, so the logic's mode picks the
    data, and each lane only sees codes of its own mode.
    """

    def __init__(self, long_lane: BitLane, short_lane: BitLane):
        self.lanes = {1: long_lane, 0: short_lane}
        self.cycles = 0

    def cycle(self, codes: LaneCodes) -> int:
        lane = self.lanes[codes.en_long]
        lane.cycles = self.cycles
        self.cycles += 1
        return lane.cycle(codes)


# shared setup

def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


RUN_DIR = Path(setting("LOGIC_RUN_DIR"))
PROGRAM = Path(setting("LOGIC_FIRMWARE"))
DATA = model.LaneData.load(setting("LOGIC_DATA"))
PHASE = model.peak_phase(DATA, model.RESET_CODES["taps"], model.RESET_CODES["delay"])
RESULTS = RUN_DIR / "cases.json"

_reference = {}


def lane(**options) -> BitLane:
    # Noiseless: a periodic lane with WINDOW = 127 words gives window figures that don't depend on
    # the bit a window starts at, and the logic and the model alone start their windows at
    # different bits.
    return BitLane(DATA, PHASE, noise_v=0.0, **options)


def reference() -> firmware.FirmwareResult:
    """The firmware's result on the model alone, with the lane of the training case."""
    if "result" not in _reference:
        _reference["result"] = firmware.run_firmware(RegisterBlock(lane()), trace=True, program=PROGRAM)
    return _reference["result"]


def stopped_reference(stop_after: str) -> dict:
    """The codes that the model alone holds when the firmware stops after its first search of stop_after."""
    block = RegisterBlock(lane())
    result = firmware.run_firmware(block, program=PROGRAM, stop_after=stop_after)
    check(result.status == "stopped", f"firmware on the model ended {result.status} before the end of the "
          f"{stop_after} search")
    return held_codes([block.read(address) for address in CODE_REGISTERS])


def held_codes(values: list[int]) -> dict:
    """The codes read from CODE_REGISTERS, in that order."""
    values = [signed16(value) for value in values]
    return {"taps": values[0:5], "delay": values[5], "h1": values[6], "scan": values[7], "trims": values[8:12]}


def codes_text(result) -> str:
    return (f"taps {result.taps} delay {result.delay} h1 {result.h1} scan {result.scan} "
            f"trims {result.trims}")


def record(name: str, entry: dict) -> None:
    results = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
    results[name] = entry
    RESULTS.write_text(json.dumps(results, indent=1))


async def run_case(name: str, body, dut) -> None:
    started = time.process_time()
    try:
        entry = {"passed": True, "note": await body(dut) or ""}
    except CaseFailure as failure:
        entry = {"passed": False, "note": str(failure)}
    except Exception as error:
        record(name, {"error": f"{type(error).__name__}: {error}"})
        raise
    entry["cpu_s"] = time.process_time() - started
    record(name, entry)
    assert entry["passed"], entry["note"]


async def write_codes(harness: Harness, result) -> None:
    for k, tap in enumerate(result.taps):
        await harness.write(TAP0 + k, tap)
    await harness.write(DELAY, result.delay)
    await harness.write(H1, result.h1)
    await harness.write(SCAN, result.scan)
    for k, trim in enumerate(result.trims):
        await harness.write(TRIM0 + k, trim)


async def read_codes(harness: Harness) -> dict:
    return held_codes([await harness.read(address) for address in CODE_REGISTERS])


# cases

async def train_rtl(dut):
    harness = Harness(dut, lane())
    await harness.start()
    run = await harness.train(PROGRAM, RUN_DIR / "train_rtl_trace.txt", SEARCH_STOP)
    check(run.result.status == "stopped",
          f"firmware on the logic ended {run.result.status} before the end of the {SEARCH_STOP} search")
    expected = reference()
    check(expected.status == "trained", f"firmware on the model ended {expected.status}")

    held = await read_codes(harness)
    model_held = stopped_reference(SEARCH_STOP)
    check(held == model_held, f"after the {SEARCH_STOP} search the logic holds {held}, the model {model_held}")
    searched = {name for name, _, _ in run.trace}
    check({"H1", "TAP1"} <= searched, f"the logic's trace holds only {sorted(searched)}")
    if run.trace != expected.trace[:len(run.trace)]:
        first = next(index for index, (a, b) in enumerate(zip(run.trace, expected.trace)) if a != b)
        raise CaseFailure(f"candidate {first} scored {run.trace[first]} on the logic, "
                          f"{expected.trace[first]} on the model")

    await write_codes(harness, expected)
    status, errors = await harness.count_window(FREEZE)
    check(status & COUNT_DONE and status & PRBS_LOCKED and not status & CLAMPED,
          f"frozen window ended with STATUS {status:#04x}")
    check(errors == 0, f"frozen window at the model's codes counted {errors} errors")

    share = len(run.trace) / len(expected.trace)
    return (f"noiseless lane at the model's phase of {PHASE * 1e12:.1f} ps, because only a periodic lane "
            f"with WINDOW 127 gives counts that don't depend on where a window starts; calibration and "
            f"the H1 and TAP1 searches through the logic ({len(run.trace)} of {len(expected.trace)} "
            f"candidates, {run.cycles} cycles, {run.cpu:.0f} s CPU), because the whole search, about "
            f"{run.cycles / share / 1e6:.1f} million cycles and {run.cpu / share:.0f} s CPU, does not fit "
            f"in the bench's 5 CPU minutes with the rest; the firmware stops after the {SEARCH_STOP} search "
            f"by its own --stop-after option; trims {held['trims']}, "
            f"h1 {held['h1']}, tap1 {held['taps'][1]} and every candidate's score equal to the model's; "
            f"frozen window at the model's final codes ({codes_text(expected)}) 0 errors")


async def cal_fail(dut):
    offsets = np.array(CAL_OFFSETS_V)
    harness = Harness(dut, lane(slicer_offset_v=offsets))
    await harness.start()
    run = await harness.train(PROGRAM, RUN_DIR / "cal_fail_trace.txt")
    status = await harness.read(STATUS)
    trims = [signed16(await harness.read(TRIM0 + k)) for k in range(4)]
    flagged = bool(status & CAL_FAIL) and run.result.status == "cal_fail"
    record("cal_fail_flagged", {"value": int(flagged)})
    check(status & CAL_FAIL, f"STATUS {status:#04x} without cal_fail")
    check(run.result.status == "cal_fail", f"firmware ended {run.result.status}")

    # Every decision of the failing slicer is 0 at both ends of the range, which leaves its trim
    # at -64. The taps' residual weight at code 0 leaves some data on the TIA output while the
    # calibration runs, so near the end of the search a majority can depend on where its 32
    # decisions start, and the logic and the model may part by a step there.
    residual_v = np.abs(harness.lane.period([0] * 5, model.RESET_CODES["delay"])).max()
    reach = 1 + residual_v / DATA.threshold_step_v
    block = RegisterBlock(lane(slicer_offset_v=offsets))
    firmware.run_firmware(block, program=PROGRAM)
    model_trims = [signed16(block.read(TRIM0 + k)) for k in range(4)]
    check(trims[FAIL_SLICER] == -64, f"TRIM{FAIL_SLICER} = {trims[FAIL_SLICER]}, not -64")
    for k, (trim, model_trim, offset) in enumerate(zip(trims, model_trims, offsets)):
        check(abs(trim - model_trim) <= 1, f"trims {trims} on the logic, {model_trims} on the model")
        check(k == FAIL_SLICER or abs(trim + offset / DATA.threshold_step_v) <= reach,
              f"TRIM{k} = {trim} for an offset of {offset * 1e3:.0f} mV")
    return (f"offsets {[round(offset * 1e3) for offset in offsets]} mV: STATUS.cal_fail and firmware "
            f"cal_fail; trims {trims} against {model_trims} on the model, with {residual_v * 1e3:.1f} mV "
            f"of data left on the quiet TIA output")


async def cal_timeout(dut):
    harness = Harness(dut, lane(alternating_slicer=ALTERNATING_SLICER))
    await harness.start()
    run = await harness.train(PROGRAM, RUN_DIR / "cal_timeout_trace.txt")
    check(run.result.status == "cal_timeout", f"firmware ended {run.result.status}")

    started = next(access.cycle for access in run.accesses
                   if access.write and access.address == CONTROL and access.data & CAL_START)
    polls = [access for access in run.accesses if not access.write and access.address == STATUS]
    ended = next((access for access in polls if access.value & CAL_TIMEOUT), None)
    check(ended is not None, f"no STATUS read in {len(polls)} showed cal_timeout")
    check(ended.value & CAL_DONE and not ended.value & CAL_BUSY, f"STATUS {ended.value:#04x} at the time-out")
    check(len(polls) < POLL_LIMIT, f"firmware polled {len(polls)} times")
    # The write lands at the edge after it is driven, and a read shows STATUS one edge later.
    cycles = ended.cycle - started - 1
    check(CAL_TIMEOUT_CYCLES <= cycles <= CAL_TIMEOUT_CYCLES + 4,
          f"cal_timeout after {cycles} cycles, limit {CAL_TIMEOUT_CYCLES}")
    return (f"slicer {ALTERNATING_SLICER} alternating: cal_timeout after {cycles} cycles, firmware "
            f"cal_timeout after {len(polls)} polls")


async def quiet_input(dut):
    harness = Harness(dut, lane())
    await harness.start()
    for k in range(5):
        await harness.write(TAP0 + k, 0)
    status, errors = await harness.count_window()
    check(errors == SATURATED, f"ERRORS {errors:#06x} with every tap at zero")
    return "every tap 0: ERRORS 0xffff"


async def tap_saturation(dut):
    harness = Harness(dut, lane())
    await harness.start()
    for k in range(5):
        for written, expected in TAP_WRITES:
            await harness.write(TAP0 + k, written)
            value = signed16(await harness.read(TAP0 + k))
            check(value == expected, f"TAP{k} written {written} reads {value}")
            taps, _ = pin_codes(harness.sample("tap_dac"), 0)
            check(taps[k] == expected, f"TAP{k} written {written} drives {taps[k]} on the DAC")
        await harness.write(TAP0 + k, 0)

    # clamp
    await harness.write(TRIM0, 50)
    await harness.write(H1, 60)
    await harness.write(SCAN, 140)
    status, _ = await harness.count_window()
    check(status & COUNT_DONE and not status & CLAMPED, f"STATUS {status:#04x} with a threshold at 250")
    await harness.write(SCAN, 150)
    status, errors = await harness.count_window()
    _, thresholds = pin_codes(0, harness.sample("thr_dac"))
    check(thresholds[0] == 255, f"threshold 0 at {thresholds[0]} for a sum of 260")
    check(status & CLAMPED, f"STATUS {status:#04x} without clamped for a sum of 260")
    good = status & COUNT_DONE and errors == 0 and not status & CLAMPED
    check(not good, "the clamped window counts as good")
    return "TAP writes of +-32 and +-100 read and drive +-31; TRIM0 50, H1 60, SCAN 150 sets clamped"


async def calibration(harness: Harness, mode: int) -> int:
    await harness.write(CONTROL, CAL_START | mode)
    return await harness.wait_status(CAL_DONE | CAL_TIMEOUT)


def long_pins(harness: Harness) -> list[int]:
    taps, _ = pin_codes(harness.sample("tap_dac"), 0)
    return taps[3:]


async def short_mode(dut):
    path = Path(setting("LOGIC_SHORT_DATA"))
    short = short_data(path)
    phase = model.peak_phase(short, model.RESET_CODES["taps"], model.RESET_CODES["delay"])
    harness = Harness(dut, ModeLanes(lane(), BitLane(short, phase, noise_v=0.0)))
    await harness.start()
    for k, code in LONG_TAP_WRITES:
        await harness.write(TAP0 + k, code)
    status = await calibration(harness, 0)
    check(status & CAL_FLAGS == CAL_DONE, f"STATUS {status:#04x} after calibration before the mode")
    check(long_pins(harness) == [9, -7] and harness.sample("en_long") == 1, "TAP3 and TAP4 pins before the mode")

    # entering
    await harness.write(CONTROL, SHORT_CHANNEL)
    await harness.cycles(2)
    check(harness.sample("en_long") == 0, "en_long high in the short-channel mode")
    check(long_pins(harness) == [0, 0], f"TAP3 and TAP4 pins {long_pins(harness)} in the mode")
    control, status = await harness.read(CONTROL), await harness.read(STATUS)
    check(control == SHORT_CHANNEL, f"CONTROL reads {control:#06x} in the mode")
    check(status & CAL_FLAGS == RECAL, f"STATUS {status:#04x} on entering the mode, not recal alone")
    for k, code in LONG_TAP_WRITES:
        await harness.write(TAP0 + k, -code)
    held = [signed16(await harness.read(TAP0 + k)) for k in range(5)]
    check(held == [0, 24, -5, 0, 0], f"taps read {held} after writes in the mode")
    check(long_pins(harness) == [0, 0], f"TAP3 and TAP4 pins {long_pins(harness)} after writes in the mode")

    # calibration again, in the mode, against the model alone on the same lane
    status = await calibration(harness, SHORT_CHANNEL)
    check(status & CAL_FLAGS == CAL_DONE, f"STATUS {status:#04x} after calibration in the mode")
    trims = [signed16(await harness.read(TRIM0 + k)) for k in range(4)]
    block = RegisterBlock(BitLane(short, phase, noise_v=0.0))
    block.write(CONTROL, SHORT_CHANNEL | CAL_START)
    model_trims = [signed16(block.read(TRIM0 + k)) for k in range(4)]
    check(all(abs(a - b) <= 1 for a, b in zip(trims, model_trims)),
          f"trims {trims} in the mode on the logic, {model_trims} on the model")
    status, _ = await harness.count_window(SHORT_CHANNEL)
    check(status & CAL_FLAGS == CAL_DONE and harness.sample("en_long") == 0,
          f"STATUS {status:#04x} after a count window that keeps the mode")

    # leaving
    await harness.write(CONTROL, 0)
    await harness.cycles(2)
    status = await harness.read(STATUS)
    check(harness.sample("en_long") == 1, "en_long low after the mode")
    check(status & CAL_FLAGS == RECAL, f"STATUS {status:#04x} on leaving the mode, not recal alone")
    status = await calibration(harness, 0)
    check(status & CAL_FLAGS == CAL_DONE, f"STATUS {status:#04x} after calibration back in the long mode")
    await harness.write(TAP0 + 3, 9)
    check(signed16(await harness.read(TAP0 + 3)) == 9, "TAP3 not writable after the mode")
    return (f"entering the mode sets en_long low and the TAP3 and TAP4 pins to 0, which read 0 and ignore "
            f"writes, and leaves STATUS at recal; calibration in the mode gives trims {trims} against "
            f"{model_trims} on the model and clears recal, and a count window with short_channel keeps it; leaving "
            f"sets en_long high and recal again, and calibration clears it; noiseless lanes, the stored tt lane "
            f"while en_long is high and while it is low {path.name} at {short.corner}, at its reset-code "
            f"phase of {phase * 1e12:.1f} ps")


async def word_output(dut):
    codes = reference()
    harness = Harness(dut, lane())
    await harness.start()
    await write_codes(harness, codes)
    await harness.cycles(2 * SETTLE)
    harness.words = []
    await harness.cycles(WORD_CYCLES)
    samples, harness.words = harness.words, None

    valid = [flag for flag, _ in samples]
    first = valid.index(1) if 1 in valid else None
    check(first is not None and first < 2, f"word_valid pattern {valid[:8]}")
    check(all(flag == ((index - first) % 2 == 0) for index, flag in enumerate(valid[first:], first)),
          "word_valid is not high in every second cycle")
    bits = [word >> b & 1 for flag, word in samples if flag for b in range(16)]
    mismatches = prbs_mismatches(bits)
    check(mismatches == 0, f"{mismatches} of {len(bits)} word bits differ from the self-seeded PRBS7")
    return f"{len(bits)} bits from {len(bits) // 16} words, word[0] first, match the PRBS7 sent"


@cocotb.test()
async def case_train_rtl(dut):
    await run_case("train_rtl", train_rtl, dut)


@cocotb.test()
async def case_cal_fail(dut):
    await run_case("cal_fail", cal_fail, dut)


@cocotb.test()
async def case_cal_timeout(dut):
    await run_case("cal_timeout", cal_timeout, dut)


@cocotb.test()
async def case_quiet_input(dut):
    await run_case("quiet_input", quiet_input, dut)


@cocotb.test()
async def case_tap_saturation(dut):
    await run_case("tap_saturation", tap_saturation, dut)


@cocotb.test()
async def case_word_output(dut):
    await run_case("word_output", word_output, dut)


@cocotb.test()
async def case_short_mode(dut):
    await run_case("short_mode", short_mode, dut)
