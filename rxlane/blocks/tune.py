"""bias_gen's tune current at every delay code against the design current of the delay cell's deck."""

import re
from pathlib import Path

import numpy as np

from rxlane import spice
from rxlane.blocks import delay

# the design current is written once, in the delay cell deck beside its reason
DECK = spice.ROOT / "benches" / "delay_cell.sp"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    """A SPICE value with an optional scale suffix (5u, 1.5meg, 2e-6); anything after it is refused."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _parameter(text: str, name: str, source: str) -> str:
    lines = re.findall(rf"^\s*\.param\s+{name}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        found = "no" if not lines else f"{len(lines)}"
        raise ValueError(f"{source}: {found} '.param {name} = ...' lines, expected one")
    value = re.fullmatch(r"\s*=\s*(\S+)\s*", lines[0])
    if not value:
        raise ValueError(f"{source}: garbled line '.param {name}{lines[0]}'")
    return value.group(1)


def design_current(path: Path = DECK) -> tuple[float, int]:
    """The tune unit (A) and the fixed unit count, from the deck's tune_unit and tune_fixed lines."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing {path}, which holds the tune DAC's design current")
    text = path.read_text()
    source = path.name
    unit_text = _parameter(text, "tune_unit", source)
    fixed_text = _parameter(text, "tune_fixed", source)
    try:
        unit = spice_number(unit_text)
    except ValueError as error:
        raise ValueError(f"{source}: tune_unit {error}") from None
    if not re.fullmatch(r"\d+", fixed_text):
        raise ValueError(f"{source}: tune_fixed {fixed_text!r} is not a whole number of units")
    if not 0 < unit < 1e-3:
        raise ValueError(f"{source}: tune_unit {unit_text} is not a current between 0 and 1 mA")
    return unit, int(fixed_text)


def design_currents(unit: float, fixed: int, codes=delay.CODES) -> np.ndarray:
    return np.array([unit * (fixed + code) for code in codes])


def worst_error_pct(measured, design) -> float:
    """The signed error of largest magnitude, in % of the design current."""
    measured, design = np.asarray(measured, dtype=float), np.asarray(design, dtype=float)
    if measured.shape != design.shape or measured.ndim != 1 or measured.size == 0:
        raise ValueError(f"{measured.shape} measured against {design.shape} design currents")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(design))) or np.any(design <= 0):
        raise ValueError("currents not finite or a design current not positive")
    errors = 100 * (measured / design - 1)
    return float(errors[np.argmax(np.abs(errors))])


def _sweep_deck(vdd: float) -> str:
    """The delay fixture with its five code bits taken from one swept code voltage.

    A DC sweep starts each code from the last one's solution, where 32 separate operating points would
    each start cold.
    """
    text = delay._fixture(vdd, 0)
    for bit in range(5):
        level = (f"{vdd} * (floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
        text, count = re.subn(rf"^vd{bit} d{bit}s 0 \S+$", f"bd{bit} d{bit}s 0 v = {level}", text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"the delay fixture has {count} sources for code bit {bit}, expected one")
    last = len(delay.CODES) - 1
    return (text + delay._unused_loads() + "vsp sp cm dc 0\nvsn sn cm dc 0\nvcode code 0 0\n"
            f".control\ndc vcode 0 {last} 1\nwrdata tune.txt i(vmit)\n.endc\n")


def characterise(corner: spice.Corner) -> dict:
    """The tune current into the delay cell's tune input at the 32 codes, in the delay cell's fixture."""
    unit, fixed = design_current()
    folder = spice.run(corner, "tune_dc", _sweep_deck(corner.vdd))
    data = spice.read_table(folder / "tune.txt", 2)
    codes = np.array(delay.CODES, dtype=float)
    if data.shape[0] != codes.size or not np.allclose(data[:, 0], codes):
        raise spice.SimulationError(f"tune_dc at {corner.name}: the sweep did not give the {codes.size} codes")
    measured = data[:, 1]
    design = design_currents(unit, fixed)
    return {"itune_ua": measured * 1e6, "design_ua": design * 1e6,
            "error_pct": worst_error_pct(measured, design)}


def main() -> None:
    """Tune current error at locked or crossed corners: python3 -m rxlane.blocks.tune CORNER..."""
    import sys

    from rxlane import crossed

    for name in sys.argv[1:] or ["tt", "slow", "fast"]:
        workdir = spice.ROOT / "build" / "work" / "tune" / name
        if name in crossed.CORNERS:
            corner = spice.Corner.crossed(name, *crossed.CORNERS[name], workdir)
        else:
            corner = spice.Corner.local(name, workdir)
        result = characterise(corner)
        errors = 100 * (result["itune_ua"] / result["design_ua"] - 1)
        print(f"{name:20s} {result['error_pct']:+6.2f}% (codes {errors.min():+.2f} to {errors.max():+.2f}%), "
              f"{result['itune_ua'][0]:.1f} uA at code 0, {result['itune_ua'][-1]:.1f} uA at code 31")


if __name__ == "__main__":
    main()
