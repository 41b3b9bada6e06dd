"""Sweeps the transistor lane's sampling phase around the model's pick and records the result.

    python3 -m rxlane.phase_sweep CORNER RECORD
"""

import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from rxlane import bench, model, spice

OFFSETS_PS = list(range(-100, 101, 25))
WORKERS = 4


def lane_at(corner: spice.Corner, data: model.LaneData, codes: dict, guess: str,
            offset_ps: int) -> tuple[int, int, float]:
    shifted = dict(codes, phase_s=codes["phase_s"] + offset_ps * 1e-12)
    folder = corner.workdir / f"offset_{offset_ps:+d}"
    shifted_corner = spice.Corner(corner.name, corner.vdd, corner.temp, corner.header, corner.netlist, folder)
    bits = bench.sent_bits()
    wave = bench.run_lane(shifted_corner, data, shifted, bits, guess)
    # the eye is read where the slicers sampled, so it follows the shifted phase
    result = bench.compare(data, shifted, wave, bits, corner.vdd)
    return offset_ps, result["errors"], result["eye"]


def main() -> None:
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    name, record = sys.argv[1], Path(sys.argv[2])
    corner = spice.Corner.local(name, spice.ROOT / "build" / "work" / f"phase_sweep_{name}")
    data, blocks = bench.characterise(corner)
    codes = bench.trained(corner, data, blocks)

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lane_at, [corner] * len(OFFSETS_PS), [data] * len(OFFSETS_PS),
                                [codes] * len(OFFSETS_PS), [blocks["nodesets"]] * len(OFFSETS_PS),
                                OFFSETS_PS))

    clean = [(eye, offset) for offset, errors, eye in results if errors == 0]
    best = max(clean)[1] if clean else None
    lines = [f"# Lane phase sweep at {name}, schematic, made by `make phase-sweep` (rxlane/phase_sweep.py)",
             f"# run {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC; {bench.PRBS_BITS} PRBS7 bits a run, noiseless",
             f"# codes: taps {codes['taps']}, delay {codes['delay']}, h1 {codes['h1']}, "
             f"model phase {codes['phase_s'] * 1e12:.1f} ps",
             "offset_ps errors tia_eye_mv"]
    lines += [f"{offset:+d} {errors} {eye * 1e3:.1f}" for offset, errors, eye in results]
    if best is None:
        lines.append("best: no offset was error-free")
    else:
        verdict = "within" if abs(best) <= 25 else "NOT within"
        lines.append(f"best: offset {best:+d} ps (widest error-free eye), {verdict} 25 ps of the model's phase")
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
