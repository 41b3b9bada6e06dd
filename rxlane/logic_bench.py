"""Logic bench: rx_digital in cocotb around the bit-level lane and the firmware, plus the reset test."""

import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

from rxlane import firmware, model
from rxlane.bitlevel import BitLane, RegisterBlock
from rxlane.logged import run_logged

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "tests" / "cases" / "lane_data_tt.npz"
SHORT_DATA = ROOT / "tests" / "cases" / "lane_data_short_tt.npz"
RESET_TEST = ROOT / "tests" / "logic" / "rx_digital_reset_tb.sv"
COCOTB_MODULE = "cocotb_rx_digital"
TOP = "rx_digital"
RESET_TOP = "rx_digital_reset_tb"

CASES = ("train_rtl", "cal_fail", "cal_timeout", "quiet_input", "tap_saturation", "path_offset", "phase",
         "word_output", "short_mode", "short_train")
MODEL_CASES = ("path_offset", "phase", "short_train")
RTL_CASES = tuple(name for name in CASES if name not in MODEL_CASES)

NOISE_V = 1.5e-3
# about 30 mV at the TIA output once the trained taps have summed it
TAP_INPUT_OFFSET_V = 50e-3
CENTRE_TOLERANCE_STEPS = 3
PHASE_OFFSET_S = 100e-12
CONTROL, STATUS, ERRORS = 0x00, 0x01, 0x0E
CAL_START, COUNT_START, FREEZE, SHORT_CHANNEL = 1, 2, 4, 8
CAL_DONE, COUNT_DONE, RECAL = 2, 16, 128

UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def run_directory() -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def rtl_sources() -> list[Path]:
    """The logic's files with the packages first, as Verilator and Icarus need a package before its import."""
    sources = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not sources:
        raise BenchError("no RTL in rtl/")
    return sources


# reset test

def unknown_outputs(text: str) -> int:
    """The count that the reset test prints last; a missing or repeated count is an error."""
    counts = UNKNOWN_LINE.findall(text)
    if len(counts) != 1:
        raise BenchError(f"reset test printed {len(counts)} unknown_outputs lines, expected one")
    return int(counts[0])


def reset_test(folder: Path) -> int:
    program = folder / "reset_tb.vvp"
    run_logged(["iverilog", "-g2012", "-I", str(RESET_TEST.parent), "-s", RESET_TOP, "-o", str(program),
                *map(str, rtl_sources()), str(RESET_TEST)],
               folder / "reset_build.log", "reset test build", BenchError)
    return unknown_outputs(run_logged(["vvp", "-n", str(program)], folder / "reset_test.log", "reset test", BenchError))


# logic in cocotb

def simulate(folder: Path) -> None:
    # Verilator, because Icarus spends about 200 us on each cycle of this logic against Verilator's
    # few, and the training case alone runs half a million cycles.
    from cocotb_tools import runner

    # one compile job, as the model cases run beside it
    runner.MAX_PARALLEL_BUILD_JOBS = 1
    simulator = runner.get_runner("verilator")
    build = folder / "sim"
    try:
        simulator.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build, always=True,
                        timescale=("1ns", "1ps"), log_file=folder / "sim_build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"Verilator build failed ({error}), see {folder / 'sim_build.log'}") from None

    # The runner hands its own sys.path to the simulator's Python.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"LOGIC_RUN_DIR": str(folder), "LOGIC_FIRMWARE": str(firmware.PROGRAM), "LOGIC_DATA": str(DATA),
                   "LOGIC_SHORT_DATA": str(SHORT_DATA)}
    try:
        simulator.test(test_module=COCOTB_MODULE, hdl_toplevel=TOP, build_dir=build,
                       test_dir=ROOT / "tests" / "logic", extra_env=environment,
                       results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"cocotb run failed ({error}), see {folder / 'sim.log'}") from None


def rtl_results(folder: Path) -> tuple[dict, dict]:
    """Case entries and the cal_fail flag that the cocotb module recorded."""
    path = folder / "cases.json"
    if not path.exists():
        raise BenchError(f"the cocotb run left no {path.name}, see {folder / 'sim.log'}")
    entries = json.loads(path.read_text())
    return {name: entries.get(name) for name in RTL_CASES}, entries.get("cal_fail_flagged")


# short-channel lane

def short_data(path: Path) -> model.LaneData:
    """The stored lane at path, which must have been taken with en_long low."""
    if not path.exists():
        raise BenchError(f"short-channel lane figures {path} are missing")
    try:
        short = model.LaneData.load(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if short.en_long != 0:
        raise BenchError(f"{path} holds a lane taken with en_long {short.en_long}, not in the short-channel mode")
    return short


# model cases

class ControlRecorder:
    """A register block whose CONTROL writes are kept."""

    def __init__(self, block: RegisterBlock):
        self.block = block
        self.controls = []

    def read(self, address):
        return self.block.read(address)

    def write(self, address, data):
        if address == CONTROL:
            self.controls.append(data)
        self.block.write(address, data)


class Training:
    """The firmware from the reset codes on the model alone, and a frozen window after it.

    With short_channel the mode is set before the firmware starts, and kept in the frozen window.
    """

    def __init__(self, data: model.LaneData, phase_offset_s: float = 0.0, short_channel: bool = False,
                 **lane_options):
        reset = model.RESET_CODES
        self.phase_s = model.peak_phase(data, reset["taps"], reset["delay"]) + phase_offset_s
        self.block = RegisterBlock(BitLane(data, self.phase_s, noise_v=NOISE_V, **lane_options))
        mode = SHORT_CHANNEL if short_channel else 0
        if mode:
            self.block.write(CONTROL, mode)
        self.status_before = self.block.read(STATUS)
        self.bus = ControlRecorder(self.block)
        self.result = firmware.run_firmware(self.bus, program=firmware.PROGRAM, trace=True)
        self.block.write(CONTROL, FREEZE | COUNT_START | mode)
        self.status, self.errors = self.block.read(STATUS), self.block.read(ERRORS)

    @property
    def good(self) -> bool:
        return self.result.status == "trained" and bool(self.status & COUNT_DONE) and self.errors == 0

    def text(self) -> str:
        result = self.result
        return (f"{result.status} with taps {result.taps}, delay {result.delay}, h1 {result.h1}, "
                f"scan {result.scan}, frozen window {self.errors} errors")


def path_offset(data: model.LaneData, nominal: Training) -> tuple[bool, str]:
    shifted = Training(data, tap_input_offset_v=TAP_INPUT_OFFSET_V)
    taps = shifted.result.taps
    shift_v = TAP_INPUT_OFFSET_V * data.tap_weight[range(model.TAPS), [tap + 31 for tap in taps]].sum()
    steps = shift_v / data.threshold_step_v
    scan, reference = shifted.result.scan, nominal.result.scan
    passed = shifted.good and abs(scan - reference - steps) <= CENTRE_TOLERANCE_STEPS
    return passed, (f"model alone, noise {NOISE_V * 1e3:.1f} mV rms: {TAP_INPUT_OFFSET_V * 1e3:.0f} mV at the "
                    f"tap inputs moves the TIA output by {shift_v * 1e3:.1f} mV ({steps:.0f} threshold steps) "
                    f"at the trained taps; {shifted.text()}; SCAN {reference} without the offset, so the scan moved "
                    f"{scan - reference} steps against {steps:.1f} (at most {CENTRE_TOLERANCE_STEPS} apart)")


def phase(data: model.LaneData, nominal: Training) -> tuple[bool, str]:
    late = Training(data, phase_offset_s=PHASE_OFFSET_S)
    return nominal.good and late.good, (
        f"model alone, noise {NOISE_V * 1e3:.1f} mV rms, from the reset codes; at the model's phase "
        f"{nominal.text()}; {PHASE_OFFSET_S * 1e12:.0f} ps after it {late.text()}")


def short_train(short: model.LaneData) -> tuple[bool, str]:
    run = Training(short, short_channel=True)
    result = run.result
    searched = sorted({name for name, _, _ in result.trace})
    problems = []
    if not run.good:
        problems.append("training or its frozen window failed")
    if result.taps[3:] != [0, 0] or {"TAP3", "TAP4"} & set(searched):
        problems.append(f"TAP3 or TAP4 searched or nonzero (searched {searched})")
    if not {"H1", "TAP0", "TAP1", "TAP2", "DELAY"} <= set(searched):
        problems.append(f"only {searched} searched")
    if not all(control & SHORT_CHANNEL for control in run.bus.controls):
        problems.append(f"CONTROL writes without short_channel: {sorted(set(run.bus.controls))}")
    if not run.bus.controls or run.bus.controls[0] != CAL_START | SHORT_CHANNEL:
        problems.append("calibration was not started first")
    if not run.status_before & RECAL or run.status & (RECAL | CAL_DONE) != CAL_DONE:
        problems.append(f"STATUS {run.status_before:#04x} before training and {run.status:#04x} after it")
    if run.block.codes().en_long != 0:
        problems.append("en_long high after training")
    kept = sum(1 for control in run.bus.controls if control & SHORT_CHANNEL)
    return not problems, (f"model alone, noise {NOISE_V * 1e3:.1f} mV rms: STATUS {run.status_before:#04x} "
                          f"on entering the mode and {run.status:#04x} after the frozen window, {kept} of "
                          f"{len(run.bus.controls)} CONTROL writes with short_channel, searched {', '.join(searched)}; "
                          f"{run.text()}" + "".join(f"; {problem}" for problem in problems)
                          + f"; lane {SHORT_DATA.name} at {short.corner}")


def model_cases(results: dict) -> None:
    data = model.LaneData.load(DATA)
    nominal = Training(data)
    for name, case in (("path_offset", path_offset), ("phase", phase)):
        passed, note = case(data, nominal)
        results[name] = {"passed": bool(passed), "note": note}
    try:
        passed, note = short_train(short_data(SHORT_DATA))
        results["short_train"] = {"passed": bool(passed), "note": note}
    except (BenchError, ValueError, RuntimeError) as error:
        results["short_train"] = {"error": f"{type(error).__name__}: {error}"}


# report

def report(entries: dict) -> tuple[int, list[str]]:
    """Prints one line per case; returns the failures and the cases that did not run."""
    failures, missing = 0, []
    for name in CASES:
        entry = entries.get(name)
        if entry is None or "error" in entry:
            missing.append(name)
            print(f"case {name}: did not run ({entry['error'] if entry else 'no result'})")
        elif entry["passed"]:
            print(f"case {name}: passed ({entry['note']})")
        else:
            failures += 1
            print(f"case {name}: failed ({entry['note']})")
    return failures, missing


def main() -> int:
    started = time.time()
    folder = run_directory()
    stale = folder / "cases.json"
    if stale.exists():
        stale.unlink()
    problems = []
    unknown = None
    entries = {}

    try:
        if not DATA.exists():
            raise BenchError(f"lane figures {DATA} are missing")
        short_data(SHORT_DATA)
        run_logged(["make", "firmware"], folder / "firmware_build.log", "firmware build", BenchError)
        unknown = reset_test(folder)
    except BenchError as error:
        print(f"error: {error}")
        return 1

    # The logic's simulation runs beside the model cases, two processes at most.
    simulation_error = []

    def run_simulation():
        try:
            simulate(folder)
        except Exception as error:
            simulation_error.append(f"{type(error).__name__}: {error}")

    thread = threading.Thread(target=run_simulation)
    thread.start()
    try:
        model_cases(entries)
    except Exception as error:
        entries.update({name: {"error": f"{type(error).__name__}: {error}"} for name in MODEL_CASES})
    thread.join()

    flagged = None
    try:
        rtl_entries, flag = rtl_results(folder)
        entries.update({name: entry for name, entry in rtl_entries.items() if entry is not None})
        flagged = None if flag is None else flag["value"]
    except BenchError as error:
        problems.append(str(error))
    problems += simulation_error

    failures, missing = report(entries)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"CPU time {cpu:.0f} s, elapsed {time.time() - started:.0f} s")

    if missing:
        problems.append(f"cases that did not run: {', '.join(missing)}")
    for problem in problems:
        print(f"error: {problem}")
    if not missing:
        print(f"failures = {failures}")
    if flagged is not None:
        print(f"cal_fail_flagged = {flagged}")
    print(f"unknown_outputs = {unknown}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
