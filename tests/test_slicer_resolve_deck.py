import re
import subprocess

import pytest

from rxlane import spice

DECK = spice.ROOT / "benches" / "slicer_resolve.sp"


# the deck's measurement, on waves with known crossings

def run_measure(tmp_path, rise_ps: float | None, fall_ps: float | None, vdd: float = 1.2) -> str:
    """The deck's control block on a clock of 30 ps edges from 0.2 ns and a q that crosses vdd/2
    rise_ps after the third rising clock edge and fall_ps after the fourth (None: it does not)."""
    control = DECK.read_text()
    control = control[control.index(".control"):control.index(".endc") + 5]
    edge = lambda count: 0.2e-9 + 15e-12 + (count - 1) * 1e-9
    points = [(0.0, 0.0)]
    if rise_ps is not None:
        at = edge(3) + rise_ps * 1e-12
        points += [(at - 10e-12, 0.0), (at + 10e-12, vdd)]
        if fall_ps is not None:
            at = edge(4) + fall_ps * 1e-12
            points += [(at - 10e-12, vdd), (at + 10e-12, 0.0)]
    elif fall_ps is not None:
        raise ValueError("a fall needs a rise before it")
    points.append((5e-9, points[-1][1]))
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    deck = f"""measure check
vvdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
vq q 0 pwl({wave})
rq q 0 1k
{control}
.end
"""
    (tmp_path / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def figure(output: str, name: str) -> float | None:
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    return float(match.group(1)) if match else None


@pytest.mark.parametrize("rise, fall", [(300.0, 150.0), (150.0, 300.0)])
def test_measure_takes_the_worse_sign(tmp_path, rise, fall):
    output = run_measure(tmp_path, rise, fall)
    assert figure(output, "resolve_rise_ps") == pytest.approx(rise, abs=0.5)
    assert figure(output, "resolve_fall_ps") == pytest.approx(fall, abs=0.5)
    assert figure(output, "resolve_ps") == pytest.approx(max(rise, fall), abs=0.5)


def test_measure_without_the_second_decision_fails(tmp_path):
    output = run_measure(tmp_path, 300.0, None)
    assert figure(output, "resolve_ps") is None
    assert re.search(r"q_fall.*failed", output)


def test_measure_at_an_unknown_supply_fails(tmp_path):
    output = run_measure(tmp_path, 300.0, 150.0, vdd=1.3)
    assert figure(output, "resolve_ps") is None
    assert "error: the drive is set for" in output
