"""The offset deck's searches and calibration, run on a behavioural slicer with a known offset."""

import math
import re

import pytest

from rxlane import spice

DECK = spice.ROOT / "benches" / "offset.sp"
VDD = 1.2
PINS = ["s"] + [f"m{bit}" for bit in range(7, -1, -1)]
# search window of the deck, +-128 mV in twelve halvings
RESOLUTION_MV = 256 / 2 ** 12


def control_block() -> str:
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{DECK} has no .control block")
    return match.group(0)


def stand_in(offset_mv: float, stuck: bool = False) -> str:
    """Supply, code pins and input as in the deck, and a q that turns high once inp - inn exceeds
    the offset plus 1 mV per threshold code."""
    code = " + ".join(f"{2 ** bit}*(v(cs_m{bit}) > {VDD / 2})" for bit in range(8))
    level = "0" if stuck else f"(v(inp) - v(inn) > {offset_mv * 1e-3} + 1e-3 * (1 - 2*(v(cs_s) > {VDD / 2})) * ({code}) ? {VDD} : 0)"
    codes = "\n".join(f"vcode_{pin} cs_{pin} 0 0" for pin in PINS)
    return f"""
vvdd vdd 0 {VDD}
{codes}
vinp inps 0 dc 0.594
vinn inns 0 dc 0.594
rinp inps inp 519
rinn inns inn 519
bq q 0 v = {level}
"""


def run(name: str, circuit: str) -> dict[str, float]:
    corner = spice.Corner.local("tt", spice.ROOT / "build" / "work" / "offset_deck" / "tests", cells=[])
    folder = spice.run(corner, name, circuit + control_block())
    return spice.measures(folder, ["raw_mv", "raw_signed_mv", "trimmed_mv", "trim_code", "trim_fail"])


@pytest.mark.parametrize("offset_mv", [12.3, -7.6])
def test_known_offset_is_found_with_its_sign_and_trimmed(offset_mv):
    result = run(f"offset_{'plus' if offset_mv > 0 else 'minus'}", stand_in(offset_mv))
    assert result["raw_signed_mv"] == pytest.approx(offset_mv, abs=RESOLUTION_MV)
    assert result["raw_mv"] == pytest.approx(abs(offset_mv), abs=RESOLUTION_MV)
    # the successive approximation keeps the largest code that leaves the threshold below the quiet input
    assert result["trim_code"] == math.floor(-offset_mv)
    assert result["trimmed_mv"] == pytest.approx(abs(offset_mv + result["trim_code"]), abs=RESOLUTION_MV)
    assert result["trim_fail"] == 0


def test_a_slicer_that_never_decides_high_fails_the_trim():
    result = run("offset_stuck", stand_in(0.0, stuck=True))
    assert result["raw_signed_mv"] == pytest.approx(128, abs=2 * RESOLUTION_MV)
    assert result["trim_fail"] == 1


def test_a_deck_without_the_slicer_output_stops():
    circuit = stand_in(5.0).replace("bq q 0", "bq qx 0")
    with pytest.raises(spice.SimulationError):
        run("offset_no_q", circuit)
