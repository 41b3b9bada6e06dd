"""Slicer and threshold DAC sizing: offset estimate, DAC arithmetic and a junction check of both circuits.

    python3 sizing/slicer.py
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Threshold-voltage mismatch of sg13_lv_nmos in the kit (sg13g2_lv_nmos_delvto_mm), mV um
AVT_NMOS_MV_UM = 3.9

PREAMP_PAIR_UM = (8.0, 0.26)
LATCH_PAIR_UM = (6.0, 0.26)
LATCH_NMOS_UM = (3.0, 0.18)
# Preamplifier gain (0.70 to 0.83 over corners and input common mode, from a DC sweep) and the
# latch pair's integration gain from op/on to dn/dp (about 2 in a 1 mV transient at tt)
PREAMP_GAIN = 0.75
INTEGRATION_GAIN = 2.0

# Junction expressions of the kit model, um
Z_END_UM = 0.34
Z_SHARED_UM = 0.38

BIAS_A = 50e-6
UNITS_PER_SIDE = 255


def pair_sigma_mv(width_um: float, length_um: float) -> float:
    return math.sqrt(2) * AVT_NMOS_MV_UM / math.sqrt(width_um * length_um)


def offset_estimate() -> dict[str, float]:
    """Pelgrom estimate of the raw offset sigma referred to the slicer input."""
    pair = pair_sigma_mv(*PREAMP_PAIR_UM)
    # The threshold pair is a copy of the input pair and counts with a gain of one.
    pairs = math.sqrt(2) * pair
    latch_pair = pair_sigma_mv(*LATCH_PAIR_UM) / PREAMP_GAIN
    latch = pair_sigma_mv(*LATCH_NMOS_UM) / (PREAMP_GAIN * INTEGRATION_GAIN)
    return {"preamp_pair_mv": pair, "both_preamp_pairs_mv": pairs, "latch_pair_mv": latch_pair,
            "latch_mv": latch, "total_mv": math.sqrt(pairs ** 2 + latch_pair ** 2 + latch ** 2)}


def dac(load_ohm: float) -> dict[str, float]:
    """Step and swing of thr_dac for a load resistance, all units of 50 uA / 255."""
    unit = BIAS_A / UNITS_PER_SIDE
    return {"unit_ua": unit * 1e6, "step_mv": 2 * unit * load_ohm * 1e3,
            "full_scale_mv": 2 * UNITS_PER_SIDE * unit * load_ohm * 1e3,
            "cm_above_cmref_mv": BIAS_A * load_ohm * 1e3}


def junctions(width_um: float, fingers: int) -> str:
    """Drain and source junctions from the kit model's expressions (drain shared for an even count)."""
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (Z_END_UM + (fingers - 1) / 2 * Z_SHARED_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z_END_UM + (fingers - 1) / 2 * Z_SHARED_UM)
        source = drain = (area, perimeter)
    else:
        inner = max(fingers - 2, 0) / 2
        source = (finger * (2 * Z_END_UM + inner * Z_SHARED_UM),
                  2 * (finger * (2 + inner) + 2 * Z_END_UM + inner * Z_SHARED_UM))
        drain = (finger * Z_SHARED_UM / 2 * fingers, (finger + Z_SHARED_UM) * fingers)
    return f"as={source[0]:.4g}p ad={drain[0]:.4g}p ps={source[1]:.4g}u pd={drain[1]:.4g}u"


def check_junctions(path: Path) -> list[str]:
    """Devices whose as/ad/ps/pd differ from the kit's expressions for their w and ng."""
    problems = []
    for line in path.read_text().splitlines():
        if not re.search(r"\bsg13_lv_[np]mos\b", line):
            continue
        fields = dict(re.findall(r"(\w+)=([0-9.]+[pu]?)", line))
        width = float(fields["w"].rstrip("u"))
        expected = dict(re.findall(r"(\w+)=([0-9.]+[pu])", junctions(width, int(fields["ng"]))))
        for key, value in expected.items():
            if key not in fields or not math.isclose(float(fields[key][:-1]), float(value[:-1]), rel_tol=1e-3):
                problems.append(f"{path.name}: {line.split()[0]} {key}={fields.get(key)} expected {value}")
    return problems


def main() -> None:
    estimate = offset_estimate()
    print("raw offset sigma (Pelgrom), mV: " + ", ".join(f"{k} {v:.2f}" for k, v in estimate.items()))
    for load in (2.2e3, 2.4e3, 2.6e3):
        figures = dac(load)
        print(f"thr_dac with {load / 1e3:.1f} kohm loads: " + ", ".join(f"{k} {v:.3f}" for k, v in figures.items()))
    problems = [p for name in ("slicer", "thr_dac") for p in check_junctions(ROOT / "circuits" / f"{name}.spice")]
    print("\n".join(problems) if problems else "junctions agree with the kit expressions")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
