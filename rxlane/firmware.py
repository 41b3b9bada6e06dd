"""Training firmware runs: the host program's register accesses answered from a Python register bus."""

import operator
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = ROOT / "build" / "firmware" / "rxfw"
STATUSES = ("trained", "cal_fail", "cal_timeout", "trim_range", "no_count", "recal")
STOPPED = "stopped"
ADDRESS_LIMIT = 0x1F
MAX_ACCESSES = 5_000_000

READ_LINE = re.compile(r"r ([0-9a-f]{2})")
WRITE_LINE = re.compile(r"w ([0-9a-f]{2}) ([0-9a-f]{4})")
DONE_LINE = re.compile(r"done ([a-z_]+)((?: -?\d+){12})")
TRACE_LINE = re.compile(r"trace ([A-Z0-9]+) (-?\d+) (-?\d+)")


@dataclass
class FirmwareResult:
    status: str
    taps: list[int]
    delay: int
    h1: int
    scan: int
    trims: list[int]
    accesses: int
    trace: list[tuple[str, int, int]] = field(default_factory=list)
    scan_centre: int | None = None
    scan_width: int | None = None


def run_firmware(bus, window: int = 127, trace: bool = False, program=None,
                 max_accesses: int = MAX_ACCESSES, stop_after: str | None = None) -> FirmwareResult:
    """Train through bus.read(address) and bus.write(address, data), data as the raw 16-bit word.

    With stop_after (H1, TAP0 to TAP4 or DELAY) the firmware ends after its first search of that
    register, with the status "stopped".
    """
    command = command_line(program, window, trace, stop_after)

    with tempfile.TemporaryFile(mode="w+") as messages:
        process = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=messages, text=True, bufsize=1)
        try:
            done, accesses = _serve(process, bus, max_accesses, messages)
            process.stdin.close()
            returncode = process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
            for stream in (process.stdin, process.stdout):
                if not stream.closed:
                    stream.close()
        if returncode != 0:
            raise RuntimeError(f"firmware exited with {returncode}: {_text(messages)}")
        result = _parse_done(done, accesses, stopping=stop_after is not None)
        _parse_trace(_text(messages), result, trace)
    return result


def command_line(program=None, window: int = 127, trace: bool = False, stop_after: str | None = None) -> list[str]:
    """The host program's command, which must exist (build it with `make firmware`)."""
    program = PROGRAM if program is None else Path(program)
    if not program.is_file():
        raise RuntimeError(f"firmware program {program} is missing: run `make firmware`")
    command = [str(program), "--window", str(window)]
    if stop_after is not None:
        command += ["--stop-after", stop_after]
    if trace:
        command.append("--trace")
    return command


def _text(messages) -> str:
    messages.flush()
    messages.seek(0)
    return messages.read().strip()


def _serve(process, bus, max_accesses: int, messages) -> tuple[str, int]:
    for accesses in range(max_accesses + 1):
        line = process.stdout.readline()
        if not line:
            process.wait()
            raise RuntimeError(f"firmware ended without a done line (exit {process.returncode}): "
                               f"{_text(messages)}")
        line = line.rstrip("\n")
        if line.startswith("done"):
            return line, accesses
        if accesses == max_accesses:
            break
        try:
            process.stdin.write(_answer(bus, line) + "\n")
        except BrokenPipeError:
            process.wait()
            raise RuntimeError(f"firmware stopped reading (exit {process.returncode}): "
                               f"{_text(messages)}") from None
    raise RuntimeError(f"firmware made more than {max_accesses} register accesses")


def _answer(bus, line: str) -> str:
    if match := READ_LINE.fullmatch(line):
        address = _address(match[1], line)
        value = operator.index(bus.read(address))
        if not -0x8000 <= value <= 0xFFFF:
            raise RuntimeError(f"bus read of {address:#04x} gave {value}, not a 16-bit value")
        return f"{value & 0xFFFF:x}"
    if match := WRITE_LINE.fullmatch(line):
        bus.write(_address(match[1], line), int(match[2], 16))
        return "."
    raise RuntimeError(f"malformed firmware line {line!r}")


def _address(text: str, line: str) -> int:
    address = int(text, 16)
    if address > ADDRESS_LIMIT:
        raise RuntimeError(f"firmware line {line!r} addresses beyond the 5-bit bus")
    return address


def _parse_done(line: str, accesses: int, stopping: bool = False) -> FirmwareResult:
    """The done line; the status "stopped" is taken only from a run with a stop register."""
    match = DONE_LINE.fullmatch(line)
    statuses = STATUSES + (STOPPED,) if stopping else STATUSES
    if not match or match[1] not in statuses:
        raise RuntimeError(f"malformed done line {line!r}")
    codes = [int(value) for value in match[2].split()]
    return FirmwareResult(status=match[1], taps=codes[0:5], delay=codes[5], h1=codes[6], scan=codes[7],
                          trims=codes[8:12], accesses=accesses)


def _parse_trace(text: str, result: FirmwareResult, expected: bool) -> None:
    for line in text.splitlines():
        match = TRACE_LINE.fullmatch(line)
        if not expected or not match:
            raise RuntimeError(f"unexpected firmware message {line!r}")
        name, code, score = match[1], int(match[2]), int(match[3])
        if name == "SCAN":
            result.scan_centre, result.scan_width = code, score
        else:
            result.trace.append((name, code, score))
