"""Solver settings of the lane transient and the clocking characterisation against ngspice's defaults.

    python3 -m rxlane.settings_check lane|clocking [--corner tt] [--try SETTINGS ...]

The reference run takes ngspice's default options, with a 20 ps step limit in the lane and the
clocking's own. Each SETTINGS is a list of ngspice options, with max_step=TIME for the step limit, and
by default the bench's own settings are tried. Two runs go at once, and every figure of each run is
printed with its difference from the reference and its CPU seconds.
"""

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from rxlane import bench, measure, spice, training
from rxlane.blocks import clocking

RUNS_AT_ONCE = 2
LANE_REFERENCE_STEP = "20p"


def parse_settings(text: str) -> tuple[str, str | None]:
    """ngspice options and the step limit (None keeps the deck's) from 'reltol=2e-3 max_step=50p'."""
    options, step = [], None
    for word in text.split():
        if word.lower().startswith("max_step="):
            step = word.split("=", 1)[1]
            if not step:
                raise ValueError(f"empty max_step in {text!r}")
        else:
            options.append(word)
    return " ".join(options), step


def seconds(value: str) -> float:
    """A SPICE time with its suffix (20p, 1.5n) in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = value.strip().lower()
    try:
        return float(text[:-1]) * scale[text[-1]] if text and text[-1] in scale else float(text)
    except ValueError:
        raise ValueError(f"{value!r} is not a time") from None


def flatten(figures: dict, prefix: str = "") -> dict[str, float]:
    """Every number of a nested result by its dotted name; lists and text are left out."""
    flat = {}
    for key, value in figures.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            flat |= flatten(value, name + ".")
        elif isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool):
            flat[name] = float(value)
    return flat


def largest_difference(reference: dict, trial: dict, instants: np.ndarray) -> float:
    """Largest |trial - reference| of the TIA output at the given instants (V)."""
    for wave in (reference, trial):
        if instants.min() < wave["time"][0] or instants.max() > wave["time"][-1]:
            raise ValueError("an instant lies outside a run")
    return float(np.max(np.abs(np.interp(instants, trial["time"], trial["tia"])
                               - np.interp(instants, reference["time"], reference["tia"]))))


def own_lane_settings(deck: str) -> str:
    """The lane deck's options and step limit, as SETTINGS."""
    options = [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".options ")]
    steps = [line.split()[4] for line in deck.splitlines() if re.fullmatch(r"tran \S+ \S+ \S+ \S+", line.strip())]
    if len(options) != 1 or len(steps) != 1:
        raise spice.SimulationError("the lane deck needs one .options line and one tran line with a step limit")
    return f"{options[0]} max_step={steps[0]}"


def timed(run, *arguments) -> tuple[object, float, float]:
    """run(*arguments) with its wall and child CPU seconds, for a process of its own."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    result = run(*arguments)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, time.monotonic() - began, (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)


def lane_run(corner, data, codes, bits, guess, name, options, step):
    wave = bench.run_lane(corner, data, codes, bits, guess, name=name, options=options, max_step=step)
    wave.pop("folder")
    return wave


def clocking_run(corner, options, step):
    return clocking.characterise(corner, step=seconds(step) if step else clocking.STEP_LIMIT, options=options,
                                 side_by_side=False)


def report(label: str, settings: str, wall: float, cpu: float, figures: dict, reference: dict) -> None:
    print(f"{label}: {settings or 'ngspice defaults'}", flush=True)
    print(f"  wall_s = {wall:.1f}, cpu_s = {cpu:.1f}")
    for name, value in figures.items():
        difference = "" if label == "reference" else f", difference {value - reference[name]:+.4g}"
        print(f"  {name} = {value:.6g}{difference}")


def check_lane(corner: spice.Corner, tries: list[str]) -> None:
    data, blocks = bench.characterise(corner, jobs=RUNS_AT_ONCE)
    codes = training.train(data)
    codes = {key: value for key, value in codes.items() if key not in ("block", "trace", "trace_runs")}
    bits = bench.sent_bits()
    print(f"codes: taps {codes['taps']}, delay {codes['delay']}, h1 {codes['h1']}, "
          f"phase {codes['phase_s'] * 1e12:.1f} ps", flush=True)
    runs = [("reference", "", LANE_REFERENCE_STEP)] + [(f"try{k}", *parse_settings(text))
                                                       for k, text in enumerate(tries)]
    with ProcessPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = [pool.submit(timed, lane_run, corner, data, codes, bits, blocks["nodesets"], f"lane_{label}",
                            options, step) for label, options, step in runs]
        results = [job.result() for job in jobs]
    instants = bench.TX_START + bench.EYE_WINDOW * bench.UI + codes["phase_s"]
    start = bench.TX_START + bench.LEAD_IN * bench.UI
    stop = start + bench.PRBS_BITS * bench.UI
    reference_wave = results[0][0]
    table = []
    for (label, options, step), (wave, wall, cpu) in zip(runs, results):
        compared = bench.compare(data, codes, wave, bits, corner.vdd)
        figures = {"errors": compared["errors"], "tia_eye_mv": compared["eye"] * 1e3,
                   "tia_eye_plus_mv": compared["eyes"][0] * 1e3, "tia_eye_minus_mv": compared["eyes"][1] * 1e3,
                   "energy_pj_per_bit": measure.energy_per_bit(wave["time"], wave["supply"], corner.vdd,
                                                               start, stop, 1 / bench.UI),
                   "tia_largest_difference_mv": largest_difference(reference_wave, wave, instants) * 1e3,
                   "time_points": len(wave["time"])}
        table.append(figures)
        settings = " ".join(part for part in (options, f"max_step={step}" if step else "") if part)
        report(label, settings, wall, cpu, figures, table[0])


def check_clocking(corner: spice.Corner, tries: list[str]) -> None:
    runs = [("reference", "", None)] + [(f"try{k}", *parse_settings(text)) for k, text in enumerate(tries)]
    corners = [spice.Corner(corner.name, corner.vdd, corner.temp, corner.header, corner.netlist,
                            corner.workdir / label) for label, _, _ in runs]
    with ProcessPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = [pool.submit(timed, clocking_run, where, options, step)
                for where, (_, options, step) in zip(corners, runs)]
        results = [job.result() for job in jobs]
    table = [flatten(result) for result, _, _ in results]
    for (label, options, step), (_, wall, cpu), figures in zip(runs, results, table):
        if set(figures) != set(table[0]):
            raise spice.SimulationError(f"{label} returns other figures than the reference")
        settings = " ".join(part for part in (options, f"max_step={step}" if step else "") if part)
        report(label, settings if label != "reference" else "", wall, cpu, figures, table[0])
        if label != "reference":
            worst = max(table[0], key=lambda name: abs(figures[name] - table[0][name]))
            print(f"  largest difference: {worst} {figures[worst] - table[0][worst]:+.4g}")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("lane", "clocking"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--try", dest="tries", action="append", metavar="SETTINGS",
                        help="ngspice options to try, with max_step=TIME for the step limit "
                             "(default: the bench's own)")
    args = parser.parse_args()
    if args.what == "lane":
        tries = args.tries or [own_lane_settings(bench.LANE_DECK.read_text())]
        corner = spice.Corner.local(args.corner, spice.ROOT / "build" / "work" / f"settings_lane_{args.corner}")
        check_lane(corner, tries)
    else:
        tries = args.tries or [clocking.SOLVER_OPTIONS]
        cells = ["clk_buf", "clk_div", "demux4", "slicer"]
        corner = spice.Corner.local(args.corner, spice.ROOT / "build" / "work" / f"settings_clocking_{args.corner}",
                                    cells=cells)
        check_clocking(corner, tries)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"settings check failed: {error}", file=sys.stderr)
        sys.exit(1)
