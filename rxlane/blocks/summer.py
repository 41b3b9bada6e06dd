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


class CellNames:
    """Inner nets and devices of one cell, by the names that the netlist of a run gives them.

    The schematic is hierarchical, as in circuits/. An extracted cell is flat: the net x1/n is x1_n,
    devices are renumbered and every finger is its own device, so a schematic device is found as a
    finger on the same drain, gate and source nets. Every finger of a device has the same bias.
    """

    def __init__(self, netlist: str, schematic: str, cell: str):
        cells = spice.subcircuits(netlist)
        drawn = spice.subcircuits(schematic)
        for source, where in ((cells, "the netlist of the run"), (drawn, "the schematic")):
            if cell not in source:
                raise spice.SimulationError(f"{where} has no subcircuit {cell}")
        self.cell = cell

        # hierarchical: the cell still holds instances of the schematic's own subcircuits
        inner = {element.model for element in cells[cell].elements} & (set(drawn) - {cell})
        missing = sorted(inner - set(cells))
        if missing:
            raise spice.SimulationError(f"{cell} instantiates {', '.join(missing)}, which the netlist does not define")
        self.hierarchical = bool(inner)

        self._nets = {}
        self._devices = {}
        _walk(cells if self.hierarchical else drawn, cell, "", "", None, self._nets, self._devices)

        # extracted fingers by model, gate and the pair of drain and source
        self._flat_nets = cells[cell].nets()
        self._fingers = {}
        if not self.hierarchical:
            for element in cells[cell].elements:
                if element.model and len(element.nodes) >= 3:
                    drain, gate, source = (_whole(net) for net in element.nodes[:3])
                    self._fingers.setdefault((element.model, gate, frozenset((drain, source))), element.name)

    @classmethod
    def of(cls, netlist: str, cell: str) -> "CellNames":
        """Names in a run's netlist, against the schematic of circuits/CELL.spice."""
        return cls(netlist, spice.read_netlist(spice.ROOT / "circuits" / f"{cell}.spice"), cell)

    def net(self, path: str) -> str:
        """The run's name of an inner net, given by its schematic path (xtap0.ap), below the instance."""
        key = path.lower()
        if key not in self._nets:
            raise spice.SimulationError(f"schematic {self.cell} has no net {path}")
        probe, flat = self._nets[key]
        if probe is None:
            raise spice.SimulationError(f"{path} is the port {flat} of {self.cell}, a net of the level above")
        if self.hierarchical:
            return probe
        if flat not in self._flat_nets:
            raise spice.SimulationError(f"extracted {self.cell} has no net {flat} (schematic {path})")
        return flat

    def device(self, path: str) -> tuple[str, str]:
        """(instance path below the cell's instance, model) of a schematic device (xtap0.xtailp)."""
        key = path.lower()
        if key not in self._devices:
            raise spice.SimulationError(f"schematic {self.cell} has no device {path}")
        model, nodes = self._devices[key]
        if self.hierarchical:
            return key, model
        if len(nodes) < 3:
            raise spice.SimulationError(f"{self.cell}: {path} has no drain, gate and source")
        drain, gate, source = nodes[:3]
        finger = self._fingers.get((model, gate, frozenset((drain, source))))
        if finger is None:
            raise spice.SimulationError(f"extracted {self.cell} has no {model} finger for {path} "
                                        f"(drain {drain}, gate {gate}, source {source})")
        return finger, model


def _whole(net: str) -> str:
    """The net that an RC piece (NET__3) belongs to."""
    return net.split("__")[0] or net


def _walk(cells: dict, name: str, path: str, prefix: str, outer: dict | None, nets: dict, devices: dict) -> None:
    """Every net and device below one instance: (probe name, flat name) of each net, (model, flat nodes)
    of each device. A port of the top cell has no probe name below it."""
    cell = cells[name]
    local = {}
    for net in cell.nets():
        if net in cell.ports:
            local[net] = outer[net] if outer is not None else (None, net)
        else:
            local[net] = (path + net, prefix + net)
        nets[path + net] = local[net]

    for element in cell.elements:
        if element.model in cells:
            child = cells[element.model]
            if len(element.nodes) != len(child.ports):
                raise spice.SimulationError(f"{name}: {element.name} has {len(element.nodes)} nodes, "
                                            f"{element.model} has {len(child.ports)} ports")
            ports = {port: local[net] for port, net in zip(child.ports, element.nodes)}
            _walk(cells, element.model, f"{path}{element.name}.", f"{prefix}{element.name}_", ports, nets, devices)
        elif element.model:
            devices[path + element.name] = (element.model, [local[net][1] for net in element.nodes])


def nodesets(summer_names: CellNames, dac_names: CellNames) -> str:
    """Starting levels near the typical operating point, for every op of the deck.

    Without them each op falls back to gmin stepping and takes about five times as long. They only
    seed the first Newton iterations, but the solution still moves within the op's tolerance: at tt
    the main gain is 0.9433 with them and 0.9452 without, and 0.9452 either way at reltol=1e-5.
    """
    levels = {"outp": 0.63, "outn": 0.63, "ibsum": 0.34}
    inner = {"sump": 0.73, "sumn": 0.73, "xtia.vref": 0.73, "xtia.cmsum": 0.73, "xtia.vbp": 0.51,
             "xtia.otas": 0.36, "xtia.otad": 0.53, "xtia.vbc": 0.42, "xtia.cmout": 0.63,
             "xtia.m3p": 0.99, "xtia.m3n": 0.99}
    for tap in range(TAPS):
        inner |= {f"xtap{tap}.ap": 0.455, f"xtap{tap}.an": 0.455, f"xtap{tap}.sp": 0.22, f"xtap{tap}.sn": 0.22}
        levels |= {f"xdac{tap}.{dac_names.net('rep')}": 0.46, f"xdac{tap}.{dac_names.net('vbp')}": 0.71,
                   f"w{tap}p": 0.965, f"w{tap}n": 0.965}
    levels |= {f"xsum.{summer_names.net(path)}": level for path, level in inner.items()}
    return ".nodeset " + " ".join(f"v({node})={level}" for node, level in levels.items())


def device(names: CellNames, tap: int, name: str) -> str:
    """Probe prefix of one stack device of a tap, on either netlist."""
    instance, model = names.device(f"xtap{tap}.{name}")
    if model != "sg13_lv_nmos":
        raise spice.SimulationError(f"summer: xtap{tap}.{name} is a {model}, not an sg13_lv_nmos")
    return f"@n.xsum.{instance}.nsg13_lv_nmos"


def gain_points() -> list[tuple[str, int, int]]:
    """(label, tap, code) of every DC gain point: the whole curve on one tap, full scale on the others."""
    points = [(f"curve_{index}", CURVE_TAP, int(code)) for index, code in enumerate(CODES)]
    for tap in range(TAPS):
        if tap != CURVE_TAP:
            points += [(f"plus_{tap}", tap, FULL_SCALE), (f"minus_{tap}", tap, -FULL_SCALE)]
    return points


def control(vdd: float, summer_names: CellNames) -> str:
    lines = []
    probes = {(tap, name): device(summer_names, tap, name) for tap in range(TAPS) for name in STACK}

    # operating points
    for label, codes in HEADROOM_SETS.items():
        lines += code_alters(codes, vdd) + ["op"]
        names = []
        for tap in range(TAPS):
            for name in STACK:
                probe = probes[tap, name]
                lines.append(f"let hr_{label}_{tap}_{name} = {probe}[vds] - {probe}[vdss]")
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
    netlist = spice.read_netlist(corner.netlist)
    summer_names = CellNames.of(netlist, "summer")
    dac_names = CellNames.of(netlist, "tap_dac")
    folder = spice.run(corner, "summer", bench(corner.vdd) + "\n" + nodesets(summer_names, dac_names)
                       + "\n.control\n" + control(corner.vdd, summer_names) + "\n.endc\n")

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
