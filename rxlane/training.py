"""Lane training: the firmware on the bit-level lane at the model's sampling phase."""

import numpy as np

from rxlane import bitlevel, firmware, model


def train(data: model.LaneData, noise_v=1.5e-3, seed=1, phase_offset_s=0.0, **lane_options) -> dict:
    """Trains from the reset codes at the pulse peak (plus phase_offset_s), as the lane will be trained.

    The phase is picked again at the trained codes, and where it moved by more than 25 ps the
    firmware runs once more from the trained codes at the new phase. The trace holds the lines of
    every run in order. Any status other than trained raises RuntimeError.

    Data taken with en_long 0 is trained in the short-channel mode, set before the firmware starts,
    so taps 3 and 4 come back 0. The codes carry en_long for the lane deck.
    """
    reset = model.RESET_CODES
    reset_phase = model.peak_phase(data, reset["taps"], reset["delay"]) + model._check_phase(phase_offset_s)
    block, result = _train_at(data, reset_phase, None, noise_v, seed, lane_options)
    runs = [list(result.trace)]

    phase = model.peak_phase(data, result.taps, result.delay)
    retrained = abs(phase - reset_phase) > model.RETRAIN_S
    if retrained:
        block, result = _train_at(data, phase, result, noise_v, seed, lane_options)
        runs.append(list(result.trace))

    sums = [trim + sign * result.h1 + result.scan for trim, sign in zip(result.trims, model.SLICER_SIGN)]
    return {"taps": result.taps, "delay": result.delay, "h1": result.h1, "scan": result.scan,
            "trims": result.trims, "thresholds": [int(np.clip(total, *model.THRESHOLD_RANGE)) for total in sums],
            "status": result.status, "phase_s": phase, "reset_phase_s": reset_phase, "retrained": retrained,
            "scan_width": result.scan_width, "trace": [line for run in runs for line in run],
            "trace_runs": runs, "block": block, "en_long": data.en_long}


def _train_at(data, phase_s, start, noise_v, seed, lane_options):
    block = bitlevel.RegisterBlock(bitlevel.BitLane(data, phase_s, noise_v=noise_v, seed=seed, **lane_options))
    if data.en_long == 0:
        block.write(bitlevel.CONTROL, bitlevel.SHORT_CHANNEL)
    if start is not None:
        for k, tap in enumerate(start.taps):
            block.write(bitlevel.TAP0 + k, tap & 0xFFFF)
        block.write(bitlevel.DELAY, start.delay)
        block.write(bitlevel.H1, start.h1)

    result = firmware.run_firmware(block, trace=True)
    if result.status != "trained":
        raise RuntimeError(f"training at {phase_s * 1e12:.1f} ps ended with status {result.status}: "
                           f"taps {result.taps}, delay {result.delay}, h1 {result.h1}, trims {result.trims}")
    if data.en_long == 0 and any(result.taps[k] for k in model.LONG_TAPS):
        raise RuntimeError(f"training in the short-channel mode returned taps {result.taps}")
    return block, result
