"""Flow bench: rx_digital through the kit's ORFS flow, then OpenSTA on the routed block at slow and at fast."""

import argparse
import os
import re
import sys
from pathlib import Path

from rxlane.logged import run_logged

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "rx_digital"

# the Liberty that the flow's CORNERS load, one corner in each session
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def one_match(pattern: str, text: str, what: str) -> re.Match:
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    if len(matches) != 1:
        raise FlowError(f"expected one {what}, found {len(matches)}")
    return matches[0]


# STA reports

def worst_slack(text: str, kind: str) -> float:
    """Worst slack of report_worst_slack -max (setup) or -min (hold), ns; INF (nothing timed) is refused."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind!r}")
    match = one_match(rf"^worst slack {kind} (\S+)\s*$", text, f"'worst slack {kind}' line")
    if not re.fullmatch(NUMBER, match.group(1)):
        raise FlowError(f"worst slack {kind} is {match.group(1)!r}, not a finite number")
    return float(match.group(1))


def clock_mhz(text: str) -> float:
    """Clock frequency from the period that the session printed as 'clock_period_ns VALUE'."""
    match = one_match(rf"^clock_period_ns ({NUMBER})\s*$", text, "clock_period_ns line")
    period = float(match.group(1))
    if period <= 0:
        raise FlowError(f"clock period {period} ns is not positive")
    return 1000.0 / period


def derate_pct(sdc: str) -> float:
    """Smaller of the early and late derates, in percent, from the SDC that the session wrote back.

    Each derate must cover cell and net delays alike, so a line limited to one kind or to clock or data
    paths is refused rather than counted.
    """
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:-1] if word.startswith("-")]
        if len(words) < 3 or sorted(options) not in (["-early"], ["-late"]):
            raise FlowError(f"derate line not understood: {line.strip()}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"derate line not understood: {line.strip()}") from None
        side = options[0][1:]
        if side in factors:
            raise FlowError(f"two {side} derates")
        factors[side] = factor
    for side in ("early", "late"):
        if side not in factors:
            raise FlowError(f"no {side} derate in the written SDC")
    return round(100.0 * min(1.0 - factors["early"], factors["late"] - 1.0), 6)


def unannotated_loaded_drivers(text: str) -> list[str]:
    """Drivers with loads that got no parasitics from the SPEF.

    The session prints report_parasitic_annotation -report_unannotated, then a 'dangling PIN' line for
    every output pin that drives nothing (the tree builder's dummy loads). Only the others count.
    """
    match = one_match(r"^Found (\d+) unannotated drivers\.\s*$", text, "count of unannotated drivers")
    count = int(match.group(1))
    lines = text[match.end():].splitlines()[1:count + 1]
    drivers = [line.strip() for line in lines]
    if len(drivers) != count or any(not driver or " " in driver for driver in drivers):
        raise FlowError(f"the unannotated driver list does not hold {count} names")
    one_match(r"^Found \d+ partially unannotated drivers\.\s*$", text, "count of partially unannotated drivers")
    if not re.search(r"^Found 0 partially unannotated drivers\.\s*$", text, re.MULTILINE):
        raise FlowError("some drivers are only partly annotated")
    dangling = set(re.findall(r"^dangling (\S+)\s*$", text, re.MULTILINE))
    return [driver for driver in drivers if driver not in dangling]


def design_area(text: str) -> tuple[float, float]:
    """Cell area (um2) and utilisation (%) of report_design_area."""
    match = one_match(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, "design area line")
    return float(match.group(1)), float(match.group(2))


def block_figures(text: str) -> dict:
    """Cell count and core area that the session printed as 'cells N' and 'core_area_um2 VALUE'."""
    cells = int(one_match(r"^cells (\d+)\s*$", text, "cells line").group(1))
    core = float(one_match(rf"^core_area_um2 ({NUMBER})\s*$", text, "core_area_um2 line").group(1))
    if cells <= 0 or core <= 0:
        raise FlowError(f"{cells} cells on {core} um2 is no block")
    return {"cells": cells, "core_area_um2": core}


# router and run reports

def route_violations(report: str, log: str) -> int:
    """Violations in the detailed router's report of the final route, checked against its log.

    The report holds one 'violation type:' record for each violation and is empty on a clean route. The
    log's last 'Number of violations' line (after any antenna repair pass) must give the same count.
    """
    records = re.findall(r"^\s*violation type:", report, re.MULTILINE)
    if report.strip() and not records:
        raise FlowError("the router's report holds no violation records")
    stray = [line for line in report.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox\s*=|comment:)", line)]
    if stray:
        raise FlowError(f"line not understood in the router's report: {stray[0].strip()}")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the router's log holds no violation count")
    if "Complete detail routing." not in log:
        raise FlowError("the router's log does not show a completed route")
    if int(counts[-1]) != len(records):
        raise FlowError(f"the router's log ends on {counts[-1]} violations but its report holds {len(records)}")
    return len(records)


def run_time(text: str) -> tuple[float, float]:
    """Wall and CPU time (user plus system, seconds) of /usr/bin/time -v, which must show exit status 0."""
    status = one_match(r"^\s*Exit status: (\d+)\s*$", text, "exit status").group(1)
    if status != "0":
        raise FlowError(f"the timed flow exited with status {status}")
    wall = one_match(r"^\s*Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)\s*$", text, "wall time").group(1)
    parts = wall.split(":")
    if len(parts) not in (2, 3):
        raise FlowError(f"wall time {wall!r} not understood")
    try:
        seconds = 0.0
        for part in parts:
            seconds = 60.0 * seconds + float(part)
    except ValueError:
        raise FlowError(f"wall time {wall!r} not understood") from None
    user = float(one_match(rf"^\s*User time \(seconds\): ({NUMBER})\s*$", text, "user time").group(1))
    system = float(one_match(rf"^\s*System time \(seconds\): ({NUMBER})\s*$", text, "system time").group(1))
    return seconds, user + system


# sessions

def results_folder() -> Path:
    return WORK / "results" / PLATFORM / DESIGN / "base"


def run_folder() -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK / "sta")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_file(path: Path, what: str) -> str:
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text()


def run_flow(folder: Path) -> None:
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    run_logged(["bash", str(RUN_SCRIPT)], folder / "flow.log", "flow/run.sh", FlowError)


def time_corner(corner: str, folder: Path, results: Path) -> dict:
    liberty = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"no {corner} Liberty at {liberty}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the routed {name} is missing: {results / name}")

    written_sdc = folder / f"sta_{corner}.sdc"
    written_sdc.unlink(missing_ok=True)
    environment = {"STA_CORNER": corner, "STA_LIBERTY": str(liberty), "STA_RESULTS": str(results),
                   "STA_SDC": str(SDC), "STA_WRITTEN_SDC": str(written_sdc)}
    text = run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(STA_SCRIPT)],
                      folder / f"sta_{corner}.log", f"OpenSTA at {corner}", FlowError, environment)

    one_match(rf"^corner {corner}\s*$", text, f"'corner {corner}' line")
    unannotated = unannotated_loaded_drivers(text)
    if unannotated:
        raise FlowError(f"{len(unannotated)} loaded drivers without parasitics at {corner}, "
                        f"first {unannotated[0]}")
    figures = {
        "setup": worst_slack(text, "max"),
        "hold": worst_slack(text, "min"),
        "clock_mhz": clock_mhz(text),
        "derate_pct": derate_pct(read_file(written_sdc, "the SDC written back by the STA session")),
        **block_figures(text),
    }
    figures["cell_area_um2"], _ = design_area(text)
    return figures


def measure(folder: Path) -> dict:
    results = results_folder()
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    slow = time_corner("slow", folder, results)
    fast = time_corner("fast", folder, results)
    violations = route_violations(read_file(reports / "5_route_drc.rpt", "the detailed router's report"),
                                  read_file(logs / "5_2_route.log", "the detailed router's log"))
    wall_s, cpu_s = run_time(read_file(WORK / "time.log", "the flow's time log"))

    # The clock and the derate are read back in both sessions, and the smaller counts.
    return {
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns": fast["hold"],
        "route_violations": violations,
        "derate_pct": min(slow["derate_pct"], fast["derate_pct"]),
        "clock_mhz": min(slow["clock_mhz"], fast["clock_mhz"]),
        "cells": slow["cells"],
        "core_area_um2": slow["core_area_um2"],
        "utilisation_pct": 100.0 * slow["cell_area_um2"] / slow["core_area_um2"],
        "flow_wall_min": wall_s / 60.0,
        "flow_cpu_min": cpu_s / 60.0,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--routed", action="store_true",
                        help="time the routed run already in build/flow instead of running the flow")
    options = parser.parse_args(argv)

    folder = run_folder()
    try:
        if not options.routed:
            run_flow(folder)
        figures = measure(folder)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
