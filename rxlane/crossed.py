"""Block characterisations at crossings of process, supply, temperature and passives, recorded once.

    python3 -m rxlane.crossed CORNER...     (make crossed-corners runs all four)
"""

import json
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone

import numpy as np

from rxlane import spice
from rxlane.blocks import clocking, delay, front, saturation, slicer, summer

ROOT = spice.ROOT
RUNS = ROOT / "build" / "work" / "crossed"
RECORD = ROOT / "doc" / "records" / "crossed_corners.txt"
DATASHEET = ROOT / "doc" / "datasheet.rst"
WORKERS = 2

# process, supply (V), temperature (C), res and cap corners
CORNERS = {
    "slow_cold": ("ss", 1.14, -20, "wcs", "wcs"),
    "fast_hot_low": ("ff", 1.14, 100, "bcs", "bcs"),
    "slow_passives_fast": ("ss", 1.14, 100, "bcs", "bcs"),
    "fast_passives_slow": ("ff", 1.26, -20, "wcs", "wcs"),
}
LOCKED = ("tt", "slow", "fast")

TARGET_PS = 250
DELAY_TOLERANCE = 0.05
RIPPLE_PCT = 10
# a code whose DC gain falls below this has lost its operating point
COLLAPSED_DB = -3
# h1 reaches about 60 mV at the TIA output, and the specification asks 40 mV beyond it
H1_MAX_MV = 60
TRIM_BEYOND_H1_MV = 40


# figures

def codes_meeting(delay_ps, ripple_pct, target_ps: float = TARGET_PS) -> list[int]:
    """Delay codes whose delay lies within 5% of the target and whose ripple is at most 10%."""
    delays, ripples = np.asarray(delay_ps, float), np.asarray(ripple_pct, float)
    if delays.shape != ripples.shape or delays.ndim != 1 or delays.size == 0:
        raise ValueError("delays and ripples must be two lists of the same length, one value a code")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(ripples))):
        raise ValueError("delay or ripple is not a number")
    inside = (np.abs(delays - target_ps) <= DELAY_TOLERANCE * target_ps) & (ripples <= RIPPLE_PCT)
    return [int(code) for code in np.nonzero(inside)[0]]


def code_span(codes: list[int]) -> str:
    """Codes as runs, for example 3, 7-9."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(str(low) if low == high else f"{low}-{high}" for low, high in runs) or "none"


def rx_term_figures(result: dict) -> dict:
    return {"termination_ohm": result["termination_ohm"], "rx_term_ff": result["rx_term_ff"],
            "x0_ratio": result["x0_ratio"], "x0_load_at_pad_ff": result["x0_load_at_pad_ff"],
            "pad_loss_db_1ghz": result["pad_loss_db_1ghz"], "term_cm_v": result["term_cm_v"]}


def delay_figures(result: dict) -> dict:
    if list(result["codes"]) != list(range(32)):
        raise ValueError("the delay figures need all 32 codes")
    delays, ripples = result["delay_ps"], result["ripple_pct"]
    nearest = int(np.argmin(np.abs(delays - TARGET_PS)))
    meeting = codes_meeting(delays, ripples)
    collapsed = [int(code) for code in np.nonzero(np.asarray(result["gain_db"]) < COLLAPSED_DB)[0]]
    return {"delay_code_250ps": nearest, "delay_at_code_ps": delays[nearest], "delay_ripple_pct": ripples[nearest],
            "delay_gain_db": result["gain_db"][nearest], "delay_range_low_ps": delays[0],
            "delay_range_high_ps": delays[31], "delay_codes_meeting": len(meeting),
            "delay_codes_meeting_list": code_span(meeting), "delay_codes_collapsed": len(collapsed),
            "delay_codes_collapsed_list": code_span(collapsed), "delay_im3_db": result["im3_db"],
            "delay_large_signal_gain_db": result["large_signal_gain_db"], "delay_cell_ma": result["supply_ma"]}


def tail_figures(result: dict) -> dict:
    if list(result["codes"]) != list(range(32)):
        raise ValueError("the tail margins need all 32 codes")
    return {"delay_tail_margin_mv": result["margin_mv"],
            "delay_tail_margin_at": f"{result['margin_code']}, {result['margin_device']}"}


def bias_figures(result: dict) -> dict:
    itune = np.asarray(result["itune_ua"], float)
    return {"itune_code0_ua": itune[0], "itune_code16_ua": itune[16], "itune_code31_ua": itune[31],
            "itune_monotonic": int(np.all(np.diff(itune) > 0))}


def summer_figures(result: dict) -> dict:
    return {"sum_bw_ghz": result["sum_bw_ghz"], "sum_peaking_db": result["sum_peaking_db"],
            "sum_headroom_mv": result["headroom_mv"], "sum_headroom_device": result["headroom_device"],
            "sum_full_scale_gain": float(np.max(np.abs(result["tap_weight"]))), "tia_cm_v": result["out_cm_v"]}


def slicer_figures(result: dict) -> dict:
    plus, minus = result["threshold_range_mv"]
    return {"threshold_step_mv": result["threshold_step_mv"], "threshold_plus_mv": plus,
            "threshold_minus_mv": minus, "threshold_range_mv": min(abs(plus), abs(minus)),
            "slicer_offset_mv": result["offset_mv"], "slicer_resolves_1mv": result["resolves_1mv"],
            "slicer_resolve_ps": result["resolve_ps"], "slicer_resolve_input_mv": result["resolve_input_mv"],
            "slicer_kickback_mv": result["kickback_mv"], "slicer_metastable": result["metastable_decisions"]}


def clocking_figures(result: dict) -> dict:
    return {"demux_margin_ps": result["demux_margin_ps"], "demux_clk_to_q_min_ps": result["demux_clk_to_q_ps"]["min"],
            "demux_clk_to_q_max_ps": result["demux_clk_to_q_ps"]["max"], "ck250_delay_ps": result["ck250_delay_ps"],
            "sampling_delay_ps": result["sampling_delay_ps"]["ck0"],
            "sampling_delay_ck180_ps": result["sampling_delay_ps"]["ck180"]}


# one corner

def cpu_seconds() -> float:
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_corner(name: str) -> dict:
    """Every block at one crossed corner. A block that fails is recorded with its error, and the
    blocks after it still run."""
    start = cpu_seconds()
    corner = spice.Corner.crossed(name, *CORNERS[name], RUNS / name)
    figures, failures = {}, {}

    def attempt(block, characterise, extract):
        print(f"[{name}] {block}", file=sys.stderr, flush=True)
        try:
            result = characterise()
            figures.update(extract(result))
            return result
        except (spice.SimulationError, ValueError, KeyError, TypeError) as error:
            failures[block] = f"{type(error).__name__}: {error}"
            return None

    attempt("rx_term", lambda: front.characterise(corner), rx_term_figures)
    delayed = attempt("delay_cell", lambda: delay.characterise(corner), delay_figures)
    attempt("delay_tails", lambda: saturation.characterise(corner), tail_figures)

    # bias_gen's tune currents are read in the delay cell's own run
    if delayed is None:
        failures["bias_gen"] = "not run, because the delay cell's run failed"
    else:
        attempt("bias_gen", lambda: delayed, bias_figures)
    summed = attempt("summer", lambda: summer.characterise(corner), summer_figures)

    # the slicer sees the summer's output common mode, as in the lane
    if summed is None:
        failures["slicer"] = "not run, because the summer gave no output common mode"
    else:
        attempt("slicer", lambda: slicer.characterise(corner, input_cm_v=summed["out_cm_v"]), slicer_figures)
    attempt("clocking", lambda: clocking.characterise(corner), clocking_figures)

    result = {"corner": name, "models": CORNERS[name], "figures": figures, "failures": failures,
              "cpu_s": cpu_seconds() - start}
    (RUNS / name / "figures.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    return result


# checks

def threshold_needed_mv() -> float:
    return H1_MAX_MV + TRIM_BEYOND_H1_MV


# figure, lowest, highest, source
CHECKS = [
    ("delay_codes_meeting", 1, None, "specification: a code holds the cell at 250 ps +-5% with ripple at most 10%"),
    ("delay_codes_collapsed", None, 0, "working: the cell's DC gain stays above -3 dB at every code"),
    ("delay_tail_margin_mv", 0, None, "plan: every tail of the delay cell in saturation at every code"),
    ("sum_bw_ghz", 1.4, None, "specification: summing-node bandwidth at least 1.4 GHz (extracted, at slow)"),
    ("threshold_range_mv", threshold_needed_mv(), None,
     f"specification: threshold range at least h1 plus {TRIM_BEYOND_H1_MV} mV, with h1 up to {H1_MAX_MV} mV"),
    ("demux_margin_ps", 150, None, "plan: demultiplexer setup and hold margin at least 150 ps"),
    ("delay_range_low_ps", 1.25 * TARGET_PS, None, "plan: delay range at least +25% (code 0)"),
    ("delay_range_high_ps", None, 0.75 * TARGET_PS, "plan: delay range at least -25% (code 31)"),
    ("delay_gain_db", -0.25, 0.25, "plan: cell DC gain 0 +-0.25 dB"),
    ("delay_im3_db", None, -30, "plan: cell IM3 below -30 dB at 0.35 Vppd"),
    ("sum_peaking_db", None, 1, "plan: summing-node peaking at most 1 dB"),
    ("sum_headroom_mv", 50, None, "plan: Gilbert stack at least 50 mV above saturation (at slow)"),
    ("tia_cm_v", 0.55, 0.75, "plan: TIA output common mode 0.55 to 0.75 V"),
    ("threshold_step_mv", 0.8, 1.2, "plan: threshold step 1 mV +-20%"),
    ("threshold_range_mv", 185, None, "plan: threshold range about 185 mV (h1, trim and half the eye)"),
    ("slicer_resolves_1mv", 1, None, "plan: slicer resolves 1 mV within its clock period"),
    ("slicer_resolve_ps", None, 350, "plan: slicer resolves 1 mV in 350 ps (at slow)"),
    ("slicer_kickback_mv", None, 5, "plan: kickback at most 5 mV"),
]


def misses(figures: dict) -> list[str]:
    """Every check that a corner's figures fail, a missing or non-numeric figure included."""
    found = []
    for key, low, high, source in CHECKS:
        value = figures.get(key)
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            found.append(f"{key} = {value} (no figure); {source}")
        elif (low is not None and value < low) or (high is not None and value > high):
            found.append(f"{key} = {value:.4g}; {source}")
    return found


# datasheet beside the crossings

def datasheet_rows(text: str, labels: list[str], columns: int = 3) -> dict[str, list[str]]:
    """The first `columns` values after each named row label of the datasheet's list-tables."""
    rows = {}
    for block in re.split(r"\n(?=\s*\* - )", text):
        cells = [cell.strip() for cell in re.findall(r"^\s*\*? - (.*)$", block, re.MULTILINE)]
        if cells and cells[0] in labels:
            if len(cells) < columns + 1:
                raise ValueError(f"datasheet row {cells[0]!r} has {len(cells) - 1} values, expected {columns}")
            rows[cells[0]] = cells[1:columns + 1]
    missing = [label for label in labels if label not in rows]
    if missing:
        raise ValueError(f"datasheet rows not found: {missing}")
    return rows


def number(value, digits: int = 1) -> str:
    if isinstance(value, str):
        return value
    if value is None or not np.isfinite(value):
        return "n/a"
    return f"{value:.{digits}f}"


# record row, datasheet label, formatter of a corner's figures
ROWS = [
    ("rx_term", "termination per side, ohm", None, lambda f: number(f["termination_ohm"])),
    ("rx_term", "rx_term capacitance per pad at 1 GHz (ESD included), fF", None, lambda f: number(f["rx_term_ff"])),
    ("rx_term", "x0 over the pad signal at 10 MHz", None, lambda f: number(f["x0_ratio"], 3)),
    ("rx_term", "circuits on x0 seen at each pad at 1 GHz, fF", None, lambda f: number(f["x0_load_at_pad_ff"])),
    ("rx_term", "pad loss against matched at 1 GHz, dB", None, lambda f: number(f["pad_loss_db_1ghz"], 2)),
    ("rx_term", "termination common mode, V", None, lambda f: number(f["term_cm_v"], 3)),
    ("delay_cell", "code nearest 250 ps", "code nearest 250 ps", lambda f: str(f["delay_code_250ps"])),
    ("delay_cell", "delay at that code, ps", "delay of the four cells in place at that code, ps",
     lambda f: number(f["delay_at_code_ps"])),
    ("delay_cell", "group-delay ripple to 1 GHz at that code, %", "group-delay ripple to 1 GHz, %",
     lambda f: number(f["delay_ripple_pct"])),
    ("delay_cell", "codes at 250 ps +-5% with ripple at most 10%", None, lambda f: f["delay_codes_meeting_list"]),
    ("delay_cell", "codes with a DC gain below -3 dB", None, lambda f: f["delay_codes_collapsed_list"]),
    ("delay_tails", "least tail Vds above Vdsat over the 32 codes, mV", None,
     lambda f: number(f["delay_tail_margin_mv"])),
    ("delay_tails", "tail with the least margin (code, device)", None, lambda f: f["delay_tail_margin_at"]),
    ("delay_cell", "delay at codes 0 and 31, ps", "delay at codes 0 and 31, ps",
     lambda f: f"{number(f['delay_range_low_ps'], 0)}, {number(f['delay_range_high_ps'], 0)}"),
    ("delay_cell", "cell DC gain at that code, dB", "cell DC gain in place, worst of the four, dB", lambda f: number(f["delay_gain_db"], 2)),
    ("delay_cell", "cell IM3 at 0.35 Vppd, dB", "cell IM3 at 0.35 Vppd, dB", lambda f: number(f["delay_im3_db"])),
    ("delay_cell", "cell gain at 0.25 Vppd against small signal, dB",
     "cell gain at 0.25 Vppd against small signal, dB", lambda f: number(f["delay_large_signal_gain_db"], 2)),
    ("delay_cell", "delay cell supply, mA", "delay cell supply, mA", lambda f: number(f["delay_cell_ma"], 2)),
    ("bias_gen", "tune current at codes 0, 16, 31, uA", None,
     lambda f: ", ".join(number(f[f"itune_code{code}_ua"]) for code in (0, 16, 31))),
    ("bias_gen", "tune current rises with every code", None, lambda f: "yes" if f["itune_monotonic"] else "no"),
    ("summer", "summing-node bandwidth with four slicers, GHz", "summing-node bandwidth with four slicers, GHz",
     lambda f: number(f["sum_bw_ghz"], 2)),
    ("summer", "summing-node peaking, dB", "summing-node peaking, dB", lambda f: number(f["sum_peaking_db"], 2)),
    ("summer", "Gilbert stack headroom above saturation, mV", "Gilbert stack headroom above saturation, mV",
     lambda f: number(f["sum_headroom_mv"])),
    ("summer", "stack device with the least headroom (codes, tap, device)", None,
     lambda f: f["sum_headroom_device"].removeprefix("hr_").replace("_", ", ")),
    ("summer", "full-scale tap gain", "full-scale tap gain", lambda f: number(f["sum_full_scale_gain"], 2)),
    ("summer", "TIA output common mode, V", "TIA output common mode, V", lambda f: number(f["tia_cm_v"], 2)),
    ("slicer", "threshold step, mV", "threshold step, mV", lambda f: number(f["threshold_step_mv"], 2)),
    ("slicer", "threshold at code 255 (fit), mV", "threshold at code 255 (fit), mV",
     lambda f: number(f["threshold_plus_mv"], 0)),
    ("slicer", "threshold at code -255 (fit), mV", None, lambda f: number(f["threshold_minus_mv"], 0)),
    ("slicer", "offset at code 0, mV", None, lambda f: number(f["slicer_offset_mv"], 2)),
    ("slicer", "resolves 1 mV at every edge", None, lambda f: "yes" if f["slicer_resolves_1mv"] else "no"),
    ("slicer", "slicer resolve time for 1 mV, ps", "slicer resolve time for 1 mV, ps",
     lambda f: number(f["slicer_resolve_ps"], 0) + ("" if f["slicer_resolves_1mv"]
                                                     else f" at {number(f['slicer_resolve_input_mv'], 0)} mV")),
    ("slicer", "slicer kickback, single side, mV", "slicer kickback, single side, mV",
     lambda f: number(f["slicer_kickback_mv"])),
    ("slicer", "decisions still metastable a cycle later", None, lambda f: str(f["slicer_metastable"])),
    ("clocking", "sampling delay ck0 / ck180, ps", "sampling delay ck0 / ck180, ps",
     lambda f: f"{number(f['sampling_delay_ps'])} / {number(f['sampling_delay_ck180_ps'])}"),
    ("clocking", "demultiplexer margin (decisions +-30 mV), ps", "demultiplexer margin (decisions +-30 mV), ps",
     lambda f: number(f["demux_margin_ps"], 0)),
    ("clocking", "ck250 after its ck180 source edge, ps", "ck250 after its ck180 source edge, ps",
     lambda f: number(f["ck250_delay_ps"], 0)),
    ("clocking", "demultiplexer outputs after the ck180 source edge, ps",
     "demultiplexer outputs after the ck180 source edge, ps",
     lambda f: f"{number(f['demux_clk_to_q_min_ps'], 0)} to {number(f['demux_clk_to_q_max_ps'], 0)}"),
]


def cell(row, result: dict) -> str:
    block = row[0]
    if block in result["failures"]:
        return "FAILED"
    try:
        return row[3](result["figures"])
    except KeyError:
        return "FAILED"


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return head.stdout.strip() + (" with uncommitted circuit changes" if dirty.stdout.strip() else "")


def record(results: list[dict], names: list[str]) -> str:
    labels = [row[2] for row in ROWS if row[2]]
    locked = datasheet_rows(DATASHEET.read_text(), labels)
    lines = [f"# Generated by `python3 -m rxlane.crossed {' '.join(names)}`; do not edit.",
             f"# Schematics of {commit()}, run {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, "
             "with junction areas and estimated wire loads.",
             "# The delay cell is its own characterisation (next cell and a Gilbert pair as load, all 32 codes),",
             "# and its tail margins are Vds less the PSP saturation voltage at each code's operating point;",
             "# the datasheet's delay, ripple and gain are the four cells in place. tt, slow and fast are the",
             "# datasheet's figures of the locked corners.",
             ""]
    for result in results:
        process, vdd, temp, res, cap = result["models"]
        lines.append(f"corner {result['corner']}: mos {process}, {vdd} V, {temp} C, res {res}, cap {cap}; "
                     f"CPU {result['cpu_s']:.0f} s")
    lines.append("")

    header = ["block", "figure"] + [result["corner"] for result in results] + list(LOCKED)
    table = [header]
    for row in ROWS:
        beside = locked[row[2]] if row[2] else ["-"] * len(LOCKED)
        table.append([row[0], row[1]] + [cell(row, result) for result in results] + beside)
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in table]

    lines.append("")
    for result in results:
        for block, message in result["failures"].items():
            lines.append(f"{result['corner']}: {block} FAILED: {message}")
        for miss in misses(result["figures"]):
            lines.append(f"{result['corner']}: miss {miss}")
    return "\n".join(lines) + "\n"


def main() -> None:
    names = sys.argv[1:]
    unknown = [name for name in names if name not in CORNERS]
    if not names or unknown:
        sys.exit(f"{__doc__}\nunknown corner(s) {unknown}; the crossings are {list(CORNERS)}")
    with ProcessPoolExecutor(max_workers=min(WORKERS, len(names))) as pool:
        results = list(pool.map(run_corner, names))
    text = record(results, names)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(text)
    print(text)
    if any(result["failures"] for result in results):
        sys.exit("a block could not be characterised at some corner; see the record")


if __name__ == "__main__":
    main()
