"""CPU time of each characterisation that the lane's benches run, one after another at one corner.

    python3 -m rxlane.cpu_time CORNER
"""

import resource
import sys
import time

import numpy as np

from rxlane import bench, model, spice, stateye, training
from rxlane.blocks import clocking, delay, slicer, summer


class Clock:
    """Wall and CPU seconds of each step, the CPU of its child processes (ngspice, the firmware's host
    program) and of Python apart.

    Steps must run one at a time, since the children's time is read for the whole process.
    """

    def __init__(self):
        self.steps = []

    def __call__(self, label: str, run, *arguments, **options):
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        began = time.monotonic()
        result = run(*arguments, **options)
        wall = time.monotonic() - began
        children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        own_after = resource.getrusage(resource.RUSAGE_SELF)
        step = {"label": label, "wall_s": wall,
                "children_s": _cpu(children_after) - _cpu(children), "python_s": _cpu(own_after) - _cpu(own)}
        self.steps.append(step)
        print(f"{label}: wall {wall:.1f} s, child processes {step['children_s']:.1f} s, "
              f"python {step['python_s']:.1f} s",
              flush=True)
        return result


def _cpu(usage) -> float:
    return usage.ru_utime + usage.ru_stime


def lane_data(corner, summed, sliced, clocked, response, en_long) -> model.LaneData:
    return model.LaneData(
        corner=corner.name, freq_hz=bench.FREQ, tap_inputs=response, tap_weight=np.asarray(summed["tap_weight"]),
        summer_shape=bench.resample(summed["freq_hz"], summed["shape"], bench.FREQ),
        threshold_step_v=sliced["threshold_step_mv"] * 1e-3, slicer_offset_v=np.full(4, sliced["offset_mv"] * 1e-3),
        sampling_delay_s={phase: clocked["sampling_delay_ps"][phase] * 1e-12 for phase in ("ck0", "ck180")},
        bit_rate=1 / bench.UI, tx_swing_v=bench.TX_SWING, tx_edge_s=bench.TX_EDGE, en_long=en_long)


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    corner = spice.Corner.local(sys.argv[1], spice.ROOT / "build" / "work" / f"cpu_time_{sys.argv[1]}")
    clock = Clock()

    summed = clock("summer", summer.characterise, corner)
    sliced = clock("slicer thresholds", slicer.characterise, corner, summed["out_cm_v"], full=False)
    clock("slicer full", slicer.characterise, corner, summed["out_cm_v"])
    clocked = clock("clocking sampling delay", clocking.characterise, corner, full=False, side_by_side=False)
    clock("clocking full", clocking.characterise, corner, side_by_side=False)
    reset = bench.reset_codes()
    for channel, en_long in (("channel_14db", 1), ("channel_18db", 1), ("channel_6db", 0)):
        response = clock(f"delay line in place, {channel}, en_long {en_long}", bench.chain_response, corner,
                         reset, channel, en_long)[0]
        if channel == "channel_14db":
            nearest = bench.nearest_code(bench.inplace_delays(response)[0])
            clock("delay cell linearity", delay.characterise, corner, codes=[nearest])
        if not en_long:
            clock("operating point with en_long high", spice.operating_point, corner, "chain_op_enabled",
                  bench.chain_circuit(corner, reset, channel, 1))
        data = lane_data(corner, summed, sliced, clocked, response, en_long)
        codes = clock(f"training, {channel}", training.train, data)
        clock(f"statistical eye, {channel}", stateye.statistical_eye, data, codes, codes["phase_s"])


if __name__ == "__main__":
    main()
