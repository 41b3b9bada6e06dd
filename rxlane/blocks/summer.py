"""Summer with its five tap DACs: tap weights, response, headroom, common mode, input load and supply."""

import numpy as np

from rxlane import measure, spice

TAPS = 5
CODES = np.arange(-31, 32)
FREQ = np.arange(1, 2001) * 10e6
CAP_FREQ = 1e9
INPUT_CM = 0.7
INPUT_STEP = 0.01
INPUT_OHM = 100
CODE_OHM = "1k"
BIAS_SHUNT = "1meg"
MAIN_TAP = 1
MAIN_CODE = 24
CURVE_TAP = 1
FULL_SCALE = 31
SLICERS = 4
OUTPUT_WIRE = "16f"
REF_LEVEL = 0.6
CODE_PINS = ("s", "m4", "m3", "m2", "m1", "m0")
STACK = ("xtailp", "xtailn", "xlowp", "xlown", "xquad1", "xquad2", "xquad3", "xquad4")
HEADROOM_SETS = {"zero": [0] * TAPS, "plus": [31] * TAPS, "minus": [-31] * TAPS,
                 "main": [MAIN_CODE if k == MAIN_TAP else 0 for k in range(TAPS)]}
CELLS = ["summer", "tap_dac", "slicer"]


def code_levels(code: int) -> list[int]:
    """Sign and 5-bit magnitude of a tap code, in the order of CODE_PINS."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"tap code {code!r} is not an integer")
    if not -31 <= code <= 31:
        raise ValueError(f"tap code {code} outside -31..+31")
    magnitude = abs(int(code))
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def code_alters(codes: list[int], vdd: float) -> list[str]:
    lines = []
    for tap, code in enumerate(codes):
        for pin, level in zip(CODE_PINS, code_levels(code)):
            lines.append(f"alter vc{tap}{pin} dc = {vdd * level}")
    return lines


def input_alters(active: int | None) -> list[str]:
    """AC stimulus on one tap input (0.5 V on each side, in antiphase), none on the others."""
    lines = []
    for tap in range(TAPS):
        magnitude = 0.5 if tap == active else 0
        lines += [f"alter vx{tap}p acmag = {magnitude}", f"alter vx{tap}n acmag = {magnitude}"]
    return lines


def step_alters(tap: int, sign: int) -> list[str]:
    """DC differential step of 2 * INPUT_STEP on one tap input, with the sign given."""
    return [f"alter vx{tap}p dc = {INPUT_CM + sign * INPUT_STEP}",
            f"alter vx{tap}n dc = {INPUT_CM - sign * INPUT_STEP}"]


def bench(vdd: float) -> str:
    """Summer, five tap DACs and four slicers held in reset, each part on its own supply."""
    taps = " ".join(f"x{k}p x{k}n" for k in range(TAPS))
    weights = " ".join(f"w{k}p w{k}n" for k in range(TAPS))
    lines = [f"vsum vsum 0 {vdd}", f"vdac vdac 0 {vdd}", f"vload vload 0 {vdd}", f"vbias vbias 0 {vdd}"]

    # bias currents
    for name in ["sum"] + [f"tap{k}" for k in range(TAPS)]:
        lines += [f"i{name} vbias ib{name} 50u", f"rsh{name} vbias ib{name} {BIAS_SHUNT}"]

    # tap inputs
    for k in range(TAPS):
        lines += [f"vx{k}p sx{k}p 0 dc {INPUT_CM} ac 0", f"rx{k}p sx{k}p x{k}p {INPUT_OHM}",
                  f"vx{k}n sx{k}n 0 dc {INPUT_CM} ac 0 180", f"rx{k}n sx{k}n x{k}n {INPUT_OHM}"]

    # tap DACs and their codes
    for k in range(TAPS):
        for pin in CODE_PINS:
            lines += [f"vc{k}{pin} sc{k}{pin} 0 0", f"rc{k}{pin} sc{k}{pin} c{k}{pin} {CODE_OHM}"]
        pins = " ".join(f"c{k}{pin}" for pin in CODE_PINS)
        lines.append(f"xdac{k} {pins} w{k}p w{k}n ibtap{k} vdac 0 tap_dac")

    lines.append(f"xsum {taps} {weights} outp outn ibsum vsum 0 summer")

    # load: wire and four slicers in reset
    lines += [f"xwireop outp 0 cparasitic c={OUTPUT_WIRE}", f"xwireon outn 0 cparasitic c={OUTPUT_WIRE}",
              f"vref sref 0 {REF_LEVEL}", f"rrefp sref refp {CODE_OHM}", f"rrefn sref refn {CODE_OHM}",
              "vck sck 0 0", f"rck sck ck {CODE_OHM}"]
    lines += [f"xslice{n} outp outn refp refn ck q{n} qb{n} vload 0 slicer" for n in range(SLICERS)]
    return "\n".join(lines)


def nodesets() -> str:
    """Starting levels near the typical operating point, for every op of the deck.

    Without them each op falls back to gmin stepping and takes about five times as long. They only
    seed the first Newton iterations, so the solution does not depend on them.
    """
    levels = {"outp": 0.63, "outn": 0.63, "ibsum": 0.34, "xsum.sump": 0.73, "xsum.sumn": 0.73,
              "xsum.xtia.vref": 0.73, "xsum.xtia.cmsum": 0.73, "xsum.xtia.vbp": 0.51, "xsum.xtia.otas": 0.36,
              "xsum.xtia.otad": 0.53, "xsum.xtia.vbc": 0.42, "xsum.xtia.cmout": 0.63,
              "xsum.xtia.m3p": 0.99, "xsum.xtia.m3n": 0.99}
    for tap in range(TAPS):
        levels |= {f"xsum.xtap{tap}.ap": 0.455, f"xsum.xtap{tap}.an": 0.455, f"xsum.xtap{tap}.sp": 0.22,
                   f"xsum.xtap{tap}.sn": 0.22, f"xdac{tap}.rep": 0.46, f"xdac{tap}.vbp": 0.71,
                   f"w{tap}p": 0.965, f"w{tap}n": 0.965}
    return ".nodeset " + " ".join(f"v({node})={level}" for node, level in levels.items())


def device(tap: int, name: str) -> str:
    return f"@n.xsum.xtap{tap}.{name}.nsg13_lv_nmos"


def gain_points() -> list[tuple[str, int, int]]:
    """(label, tap, code) of every DC gain point: the whole curve on one tap, full scale on the others."""
    points = [(f"curve_{index}", CURVE_TAP, int(code)) for index, code in enumerate(CODES)]
    for tap in range(TAPS):
        if tap != CURVE_TAP:
            points += [(f"plus_{tap}", tap, FULL_SCALE), (f"minus_{tap}", tap, -FULL_SCALE)]
    return points


def control(vdd: float) -> str:
    lines = []

    # operating points
    for label, codes in HEADROOM_SETS.items():
        lines += code_alters(codes, vdd) + ["op"]
        names = []
        for tap in range(TAPS):
            for name in STACK:
                lines.append(f"let hr_{label}_{tap}_{name} = {device(tap, name)}[vds] - {device(tap, name)}[vdss]")
                names.append(f"hr_{label}_{tap}_{name}")
        lines.append(f"let cm_{label} = (v(outp) + v(outn)) / 2")
        lines.append(f"let isum_{label} = -i(vsum)")
        lines.append(f"let idac_{label} = -i(vdac)")
        lines.append(f"print cm_{label} isum_{label} idac_{label}")
        lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]

    # DC gains, two operating points each
    for label, tap, code in gain_points():
        codes = [code if k == tap else 0 for k in range(TAPS)]
        lines += code_alters(codes, vdd)
        for sign, suffix in ((1, "up"), (-1, "down")):
            lines += step_alters(tap, sign) + ["op", f"let {label}_{suffix} = v(outp) - v(outn)",
                                               f"print {label}_{suffix}"]
        lines += step_alters(tap, 0)

    # response at the representative setting
    lines += code_alters(HEADROOM_SETS["main"], vdd) + input_alters(MAIN_TAP)
    lines += [f"ac lin {len(FREQ)} {FREQ[0]} {FREQ[-1]}",
              f"wrdata shape.txt v(outp)-v(outn) v(x{MAIN_TAP}p)-v(x{MAIN_TAP}n)"]

    # input load of tap 0
    lines += input_alters(0)
    lines += [f"ac lin 1 {CAP_FREQ} {CAP_FREQ}", "wrdata input.txt i(vx0p) v(x0p)"]
    return "\n".join(lines)


def ratio(data: np.ndarray) -> np.ndarray:
    """Output over input from a wrdata table of two complex vectors."""
    output = data[:, 1] + 1j * data[:, 2]
    source = data[:, 4] + 1j * data[:, 5]
    if np.any(np.abs(source) == 0):
        raise spice.SimulationError("tap input has no AC signal")
    return output / source


def dc_gain(up: float, down: float, step: float = INPUT_STEP) -> float:
    """Differential gain from outputs at inputs of +2 step and -2 step."""
    if not step > 0:
        raise ValueError(f"input step {step!r} must be positive")
    return (up - down) / (4 * step)


def weights_from(curve, plus, minus) -> np.ndarray:
    """(5, 63) weights from the curve on CURVE_TAP and the full-scale gains of every tap.

    The five Gilbert cells and DACs are the same circuit, so each tap takes the curve of CURVE_TAP
    scaled by its own full-scale gain, positive and negative codes separately.
    """
    curve = np.asarray(curve, float)
    plus, minus = np.asarray(plus, float), np.asarray(minus, float)
    if curve.shape != CODES.shape:
        raise spice.SimulationError(f"weights: curve of {curve.shape} points, expected {CODES.shape}")
    if plus.shape != (TAPS,) or minus.shape != (TAPS,):
        raise spice.SimulationError("weights: full-scale gains need one value a tap")
    if not np.all(np.isfinite(curve)) or not np.all(np.isfinite(plus)) or not np.all(np.isfinite(minus)):
        raise spice.SimulationError("weights: gain is not a number")
    top, bottom = curve[CODES == FULL_SCALE][0], curve[CODES == -FULL_SCALE][0]
    if top <= 0 or bottom >= 0 or np.any(plus <= 0) or np.any(minus >= 0):
        raise spice.SimulationError("weights: full-scale gain with the wrong sign")
    scale = np.where(CODES > 0, plus[:, None] / top, np.where(CODES < 0, minus[:, None] / bottom, 1.0))
    return curve[None, :] * scale


def input_cap_ff(freq_hz: float, current, voltage) -> float:
    """Capacitance (fF) from the current into a node and its voltage, both complex."""
    if not freq_hz > 0:
        raise ValueError(f"frequency {freq_hz!r} must be positive")
    if voltage == 0:
        raise ValueError("input has no AC voltage")
    return float((current / voltage).imag / (2 * np.pi * freq_hz) * 1e15)


def headroom(values: dict[str, float]) -> tuple[float, str]:
    """Smallest Vds - Vdsat (V) over every stack device and code set, with its name."""
    if not values:
        raise spice.SimulationError("headroom: no devices")
    worst = min(values, key=values.get)
    return values[worst], worst


def characterise(corner: spice.Corner) -> dict:
    """Weights, response, headroom, levels and input load of the summer with its DACs at one corner.

    The tap weights come from DC operating points at +-20 mV of differential input: all 63 codes on
    tap 1, and +31 and -31 on the other taps, which scale the curve of tap 1 (weights_from).
    """
    folder = spice.run(corner, "summer", bench(corner.vdd) + "\n" + nodesets() + "\n.control\n" + control(corner.vdd) + "\n.endc\n")

    names = [f"hr_{label}_{tap}_{name}" for label in HEADROOM_SETS for tap in range(TAPS) for name in STACK]
    stack = spice.measures(folder, names)
    levels = spice.measures(folder, [f"{kind}_{label}" for label in HEADROOM_SETS
                                     for kind in ("cm", "isum", "idac")])
    margin, worst = headroom(stack)

    points = gain_points()
    outputs = spice.measures(folder, [f"{label}_{suffix}" for label, _, _ in points for suffix in ("up", "down")])
    gain = {label: dc_gain(outputs[f"{label}_up"], outputs[f"{label}_down"]) for label, _, _ in points}
    curve = [gain[f"curve_{index}"] for index in range(len(CODES))]
    plus = [curve[-1] if tap == CURVE_TAP else gain[f"plus_{tap}"] for tap in range(TAPS)]
    minus = [curve[0] if tap == CURVE_TAP else gain[f"minus_{tap}"] for tap in range(TAPS)]
    weights = weights_from(curve, plus, minus)

    data = spice.read_table(folder / "shape.txt", 6)
    if data.shape[0] != len(FREQ) or not np.allclose(data[:, 0], FREQ, rtol=1e-6):
        raise spice.SimulationError("shape: unexpected frequency grid")
    response = ratio(data)
    shape = response / response[0]
    bandwidth, peaking = measure.bandwidth_and_peaking(FREQ, shape)

    load = spice.read_table(folder / "input.txt", 6)
    if load.shape[0] != 1 or not np.isclose(load[0, 0], CAP_FREQ, rtol=1e-6):
        raise spice.SimulationError("input: expected one point at the capacitance frequency")
    # The source current flows out of the circuit, so its sign is turned for the current into x0p.
    capacitance = input_cap_ff(CAP_FREQ, -(load[0, 1] + 1j * load[0, 2]), load[0, 4] + 1j * load[0, 5])

    return {
        "tap_weight": weights,
        "freq_hz": FREQ,
        "shape": shape,
        "main_gain": float(response[0].real),
        "sum_bw_ghz": bandwidth / 1e9,
        "sum_peaking_db": peaking,
        "headroom_mv": margin * 1e3,
        "headroom_device": worst,
        "out_cm_v": levels["cm_main"],
        "out_cm_range_v": (min(levels[f"cm_{label}"] for label in HEADROOM_SETS),
                           max(levels[f"cm_{label}"] for label in HEADROOM_SETS)),
        "supply_ma": levels["isum_main"] * 1e3,
        "dac_supply_ma": levels["idac_main"] * 1e3,
        "input_cap_ff": capacitance,
    }
