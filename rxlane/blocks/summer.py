"""Summer with its five tap DACs: tap weights, response, headroom, common mode and supply."""

import numpy as np

from rxlane import measure, spice

TAPS = 5
CODES = np.arange(-31, 32)
FREQ = np.arange(1, 2001) * 10e6
WEIGHT_FREQ = 1e6
INPUT_CM = 0.7
INPUT_OHM = 100
CODE_OHM = "1k"
BIAS_SHUNT = "1meg"
MAIN_TAP = 1
MAIN_CODE = 24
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


def device(tap: int, name: str) -> str:
    return f"@n.xsum.xtap{tap}.{name}.nsg13_lv_nmos"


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

    # tap weights, every code on all taps at once, one stimulated tap at a time
    lines.append("set appendwrite")
    for code in CODES:
        lines += code_alters([int(code)] * TAPS, vdd)
        for tap in range(TAPS):
            lines += input_alters(tap)
            lines += [f"ac lin 1 {WEIGHT_FREQ} {WEIGHT_FREQ}",
                      f"wrdata weights.txt v(outp)-v(outn) v(x{tap}p)-v(x{tap}n)"]
    lines.append("unset appendwrite")

    # response at the representative setting
    lines += code_alters(HEADROOM_SETS["main"], vdd) + input_alters(MAIN_TAP)
    lines += [f"ac lin {len(FREQ)} {FREQ[0]} {FREQ[-1]}",
              f"wrdata shape.txt v(outp)-v(outn) v(x{MAIN_TAP}p)-v(x{MAIN_TAP}n)"]
    return "\n".join(lines)


def ratio(data: np.ndarray) -> np.ndarray:
    """Output over input from a wrdata table of two complex vectors."""
    output = data[:, 1] + 1j * data[:, 2]
    source = data[:, 4] + 1j * data[:, 5]
    if np.any(np.abs(source) == 0):
        raise spice.SimulationError("tap input has no AC signal")
    return output / source


def weights_from(data: np.ndarray) -> np.ndarray:
    """(5, 63) real DC gains from rows ordered code by code, tap by tap."""
    if data.shape[0] != len(CODES) * TAPS:
        raise spice.SimulationError(f"weights: {data.shape[0]} rows, expected {len(CODES) * TAPS}")
    gain = ratio(data).reshape(len(CODES), TAPS).T
    if np.any(np.abs(gain.imag) > 0.05 * np.abs(gain).max() + 1e-6):
        raise spice.SimulationError("weights: gain at the weight frequency is not real")
    return gain.real


def headroom(values: dict[str, float]) -> tuple[float, str]:
    """Smallest Vds - Vdsat (V) over every stack device and code set, with its name."""
    if not values:
        raise spice.SimulationError("headroom: no devices")
    worst = min(values, key=values.get)
    return values[worst], worst


def characterise(corner: spice.Corner) -> dict:
    body = bench(corner.vdd) + "\n.control\n" + control(corner.vdd) + "\n.endc\n"

    # The weights file is appended to, so a file left by an earlier run must go first.
    for stale in ("weights.txt", "shape.txt"):
        (corner.workdir / "summer" / stale).unlink(missing_ok=True)
    folder = spice.run(corner, "summer", body)

    names = [f"hr_{label}_{tap}_{name}" for label in HEADROOM_SETS for tap in range(TAPS) for name in STACK]
    stack = spice.measures(folder, names)
    levels = spice.measures(folder, [f"{kind}_{label}" for label in HEADROOM_SETS
                                     for kind in ("cm", "isum", "idac")])
    margin, worst = headroom(stack)

    weights = weights_from(spice.read_table(folder / "weights.txt", 6))

    data = spice.read_table(folder / "shape.txt", 6)
    if data.shape[0] != len(FREQ) or not np.allclose(data[:, 0], FREQ, rtol=1e-6):
        raise spice.SimulationError("shape: unexpected frequency grid")
    response = ratio(data)
    shape = response / response[0]
    bandwidth, peaking = measure.bandwidth_and_peaking(FREQ, shape)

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
    }
