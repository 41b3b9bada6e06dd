import importlib.util
import re
import subprocess
import sys

import gdstk
import pytest

from rxlane import spice

spec = importlib.util.spec_from_file_location("slicer_layout", spice.ROOT / "layout" / "slicer.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["slicer_layout"] = layout
spec.loader.exec_module(layout)

NETLIST = spice.ROOT / "circuits" / "slicer.spice"
DECK = spice.ROOT / "benches" / "slicer_resolve.sp"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


def netlist_devices() -> dict[str, int]:
    """Devices of the slicer subcircuit and their fingers, read line by line apart from the script."""
    found, inside = {}, False
    for line in NETLIST.read_text().lower().splitlines():
        words = re.sub(r"\s[$;].*", "", line).split()
        if words[:2] == [".subckt", "slicer"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            assert model in MODELS, f"{words[0]}: {model}"
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = 1 if model == "rppd" else int(params.get("ng", 1))
    return found


def fake_variants(rows, mirror) -> dict:
    """PCell outlines with a regular finger pitch, enough to place the rows without KLayout."""
    variants = {}
    for row in rows:
        for placed, _ in row.pieces(mirror):
            if placed.kind == "rppd":
                variants[placed.variant] = layout.Variant(placed.variant, "rppd", 1.0, 15.0,
                                                          pads=[(0.02, -0.43, 0.98, -0.13), (0.02, 15.13, 0.98, 15.43)])
                continue
            length = float(placed.params["l"].rstrip("u"))
            pitch = length + 0.38
            fingers = placed.params["ng"]
            variants[placed.variant] = layout.Variant(
                placed.variant, placed.kind, fingers * pitch + 0.3, 1.0,
                stripes=[0.15 + index * pitch for index in range(fingers + 1)],
                gates=[(0.34 + index * pitch, 0.34 + index * pitch + length) for index in range(fingers)])
    return variants


def modified(tmp_path, text: str, *lines: str, replace: tuple[str, str] | None = None):
    body = text.replace(*replace) if replace else text
    body = body.replace(".ends slicer", "\n".join(lines) + "\n.ends slicer")
    path = tmp_path / "slicer.spice"
    path.write_text(body)
    return path


@pytest.fixture(scope="module")
def plan():
    return layout.plan()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("slicer") / "slicer.gds"
    layout.build(path)
    return path


def test_every_device_of_the_netlist_drawn(plan):
    expected = netlist_devices()
    assert sorted(plan.devices) == sorted(expected)
    drawn = {}
    for row in plan.rows:
        for placed, _ in row.pieces(plan.mirror):
            for name, fingers in placed.parts:
                drawn[name] = drawn.get(name, 0) + fingers
    assert drawn == expected


def test_missing_fingers_found(plan):
    rows = [layout.Row(row.name, row.tie, list(row.left), row.centre) for row in plan.rows]
    first = next(row for row in rows if row.left)
    name = first.left[0].parts[0][0]
    names = "|".join(re.escape(device) for device in (name, plan.mirror.devices[name]))
    first.left = first.left[1:]
    with pytest.raises(SystemExit, match=rf"({names}): 0 of \d+ fingers drawn"):
        layout.check_drawn(plan.devices, rows, plan.mirror)


def test_every_device_has_its_mirror_image(plan):
    mirror = plan.mirror
    for name, device in plan.devices.items():
        other = plan.devices[mirror.devices[name]]
        assert (other.model, other.w, other.l, other.ng) == (device.model, device.w, device.l, device.ng)
        images = [mirror.net(net) for net in device.nets]
        swapped = [2, 1, 0, 3] if device.model != "rppd" else [1, 0, 2]
        assert images in (other.nets, [other.nets[index] for index in swapped]), name
    assert mirror.net("inp") == "inn" and mirror.net("refp") == "refn" and mirror.net("q") == "qb"
    assert mirror.net("ck") == "ck"


def test_port_pairs():
    assert layout.port_pairs(["inp", "inn", "ck", "q", "qb", "vdd"]) == {
        "inp": "inn", "inn": "inp", "ck": "ck", "q": "qb", "qb": "q", "vdd": "vdd"}


def test_input_pairs_share_their_centroid(plan):
    """Every device on an input port has its fingers' mean x on the axis, and so has its image."""
    mirror = plan.mirror
    variants = fake_variants(plan.rows, mirror)
    inputs = layout.input_ports(plan.cells, plan.devices, mirror)
    assert sorted(inputs) == ["inn", "inp", "refn", "refp"]
    on_inputs = [name for name, device in plan.devices.items() if device.nets[1] in inputs]
    assert on_inputs
    fingers = {name: [] for name in on_inputs}
    for row in plan.rows:
        for spot in layout.spots(row, variants, mirror):
            (name, _), *others = spot.placed.parts
            if name in fingers:
                assert not others
                fingers[name] += [(a + b) / 2 for a, b in spot.gates]
    for name, xs in fingers.items():
        assert len(xs) == plan.devices[name].ng
        assert abs(sum(xs) / len(xs)) < 1e-9, name
        assert min(xs) < 0 < max(xs), name


def test_pair_on_tail_crossed_between_rows(plan):
    """Each pair on a clocked source has two rows, the second the first drawn backwards."""
    rows = {row.name: row.centre for row in plan.rows if row.name.startswith("pair_")}
    assert rows and len(rows) % 2 == 0
    for name, first in rows.items():
        if name.endswith("_a"):
            second = rows[name[:-2] + "_b"]
            assert first.stripes == second.stripes[::-1]
            assert first.gates == second.gates[::-1]
            assert first.gates[0] != first.gates[-1]


def test_rows_are_mirror_images(plan):
    mirror = plan.mirror
    variants = fake_variants(plan.rows, mirror)
    for row in plan.rows:
        found = layout.spots(row, variants, mirror)
        left = [spot for spot in found if spot.side < 0]
        right = [spot for spot in found if spot.side > 0]
        assert len(left) == len(right)
        for a, b in zip(left, right):
            assert b.placed.stripes == [mirror.net(net) for net in a.placed.stripes]
            assert b.stripes == pytest.approx([-x for x in a.stripes])
            assert b.placed.parts == [(mirror.devices[name], count) for name, count in a.placed.parts]


def test_gds_has_every_port(gds, plan):
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "slicer")
    assert {label.text for label in top.labels} == set(plan.cells["slicer"].ports)
    clock = next(label for label in top.labels if label.text == "ck")
    assert clock.origin[0] == pytest.approx(0.0)


def test_gds_halves_mirror_images(gds):
    """Devices, tracks, trunks and their vias are mirror images about the axis; only the Metal4 straps,
    their vias and the pin shapes are not."""
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "slicer")
    flat = top.copy("flat").flatten()
    for layer in (layout.ACTIV, layout.GATPOLY, layout.CONT, layout.METAL1, layout.VIA1, layout.METAL2,
                  layout.VIA2, layout.METAL3, layout.NWELL, layout.PSD):
        polygons = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        assert polygons
        images = [polygon.copy().mirror((0, 0), (0, 1)) for polygon in polygons]
        difference = gdstk.boolean(polygons, images, "xor")
        assert sum(polygon.area() for polygon in difference) < 1e-6, layer


@pytest.mark.parametrize("lines, match", [
    (["xextra q vss cap_cmim w=5u l=5u"], r"cannot place xextra"),
    (["xlone q ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1"], r"cannot place xlone.*no mirror image"),
    (["cstray q vss 1f"], r"cannot place"),
])
def test_device_that_cannot_be_placed_fails(tmp_path, lines, match):
    path = modified(tmp_path, NETLIST.read_text(), *lines)
    with pytest.raises(SystemExit, match=match):
        layout.plan(path)


def test_input_pair_of_odd_fingers_fails(tmp_path, plan):
    """An input device that cannot be halved between the two rows of its quad is refused by name."""
    inputs = layout.input_ports(plan.cells, plan.devices, plan.mirror)
    name = sorted(name for name, device in plan.devices.items() if device.nets[1] in inputs)[0]
    text = NETLIST.read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (name, plan.mirror.devices[name]):
            line = re.sub(r"\bng=\d+", "ng=3", line)
        lines.append(line)
    path = tmp_path / "slicer.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match=r"cannot place .*3 fingers"):
        layout.plan(path)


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
