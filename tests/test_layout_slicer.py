import dataclasses
import importlib.util
import re
import sys

import gdstk
import pytest

from rxlane import spice

spec = importlib.util.spec_from_file_location("slicer_layout", spice.ROOT / "layout" / "slicer.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["slicer_layout"] = layout
spec.loader.exec_module(layout)
kit = layout.kit

NETLIST = spice.ROOT / "circuits" / "slicer.spice"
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


def drawn(rows) -> dict[str, int]:
    fingers = {}
    for _, pieces in rows:
        for item in pieces:
            for name, count in item.parts:
                fingers[name] = fingers.get(name, 0) + count
    return fingers


def edited_netlist(tmp_path, old: str, new: str):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "slicer.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def plan():
    return layout.floorplan()


@pytest.fixture(scope="module")
def placed(plan):
    """The rows placed with the kit's PCells, as the script places them."""
    _, _, rows = plan
    _, variants = kit.evaluate_pcells([(item.kind, item.params) for _, pieces in rows for item in pieces])
    for _, pieces in rows:
        layout.place_row(pieces, variants)
    return {row.name: pieces for row, pieces in rows}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("slicer") / "slicer.gds"
    layout.build(path)
    return next(cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == "slicer")


# placement

def test_every_device_drawn_once_with_all_fingers(plan):
    assert drawn(plan[2]) == netlist_devices()


def test_device_left_out_of_the_floorplan_found():
    rows = [dataclasses.replace(row, pairs=row.pairs[:-1]) if row.name == "resistors" else row
            for row in layout.ROWS]
    with pytest.raises(SystemExit, match=r"xdeg(refn|refp): 0 of 1 fingers drawn"):
        layout.floorplan(rows=rows)


def test_device_not_in_the_floorplan_found(tmp_path):
    path = edited_netlist(tmp_path, ".ends slicer", "xextra q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends slicer")
    with pytest.raises(SystemExit, match=r"xextra: 0 of 1 fingers drawn"):
        layout.floorplan(path)


def test_floorplan_device_missing_from_the_netlist_found(tmp_path):
    path = edited_netlist(tmp_path, "xkeepqbp qb q vdd vdd", "* xkeepqbp qb q vdd vdd")
    with pytest.raises(SystemExit, match=r"places \['xkeepqbp'\]"):
        layout.floorplan(path)


def test_net_that_the_floorplan_does_not_wire_found(tmp_path):
    path = edited_netlist(tmp_path, "xqdown q setp vss", "xqdown q setpb vss")
    with pytest.raises(SystemExit, match=r"xqbdown .* is not the mirror image of xqdown"):
        layout.floorplan(path)


def test_net_without_a_track_found(tmp_path):
    path = edited_netlist(tmp_path, "xtail tail ck vss vss", "xtail tail ck vss2 vss")
    with pytest.raises(SystemExit, match=r"row tail: \[\('vss2', 0\)\] have no lower track"):
        layout.build(tmp_path / "slicer.gds", path)


def test_pair_images_are_the_mirror_image_nets(plan):
    _, devices, rows = plan
    for row, _ in rows:
        for left, right in row.pairs:
            assert devices[right].nets == [layout.image(net) for net in devices[left].nets], left
    assert layout.image("inp") == "inn" and layout.image("refn") == "refp" and layout.image("qb") == "q"
    assert layout.image("ck") == "ck" and layout.image("tail") == "tail"


def test_input_pairs_share_their_centroid(plan, placed):
    """Every device on an input has its fingers' mean x on the axis, with fingers on both sides."""
    _, devices, _ = plan
    inputs = {"inp", "inn", "refp", "refn"}
    fingers = {name: [] for name, device in devices.items() if device.nets[1] in inputs}
    assert len(fingers) == 4
    for pieces in placed.values():
        for item in pieces:
            name = item.parts[0][0]
            if name in fingers:
                fingers[name] += [(a + b) / 2 for a, b in item.gate_xs]
    for name, xs in fingers.items():
        assert len(xs) == devices[name].ng
        assert sum(xs) / len(xs) == pytest.approx(0.0, abs=1e-9), name
        assert min(xs) < 0 < max(xs), name


def test_pair_on_the_tail_exchanges_its_drains_between_rows(plan):
    rows = {row.name: pieces for row, pieces in plan[2]}
    first, second = rows["pair_a"][0], rows["pair_b"][0]
    assert first.stripes == ["tail", "dp", "tail", "dn", "tail"]
    assert second.stripes == first.stripes[::-1]
    assert second.gates == first.gates[::-1] and first.gates[0] != first.gates[-1]


def test_right_pieces_mirror_the_left_ones(placed):
    for pieces in placed.values():
        for left, right in zip(pieces, pieces[1:]):
            if left.side == -1 and right.side == 1:
                assert right.stripes == [layout.image(net) for net in left.stripes]
                assert right.xs == pytest.approx([-x for x in left.xs])


# drawing

def test_ports_labelled(gds):
    assert sorted(label.text for label in gds.labels) == sorted(["inp", "inn", "refp", "refn", "ck", "q", "qb",
                                                                 "vdd", "vss"])
    assert next(label for label in gds.labels if label.text == "ck").origin[0] == pytest.approx(0.0)


def test_halves_mirror_images_down_to_the_last_via(gds):
    """Devices, tracks, trunks and their vias mirror about the axis; only the Metal4 straps, their
    vias and the pin shapes do not."""
    flat = gds.copy("flat").flatten()
    for layer in (kit.ACTIV, kit.GATPOLY, kit.CONT, kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3,
                  kit.NWELL, kit.PSD):
        polygons = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        assert polygons
        images = [polygon.copy().mirror((0, 0), (0, 1)) for polygon in polygons]
        assert sum(polygon.area() for polygon in gdstk.boolean(polygons, images, "xor")) < 1e-6, layer


def test_each_strap_joins_the_two_halves_of_its_net(gds):
    straps = [polygon.bounding_box() for polygon in gds.polygons if (polygon.layer, polygon.datatype) == kit.METAL4]
    assert len(straps) == len(layout.STRAPS)
    trunks = layout.TRUNKS
    for net in layout.STRAPS:
        (left,), (right,) = trunks[(net, -1)], trunks[(net, 1)]
        assert any(x0 < min(left, right) and x1 > max(left, right) for (x0, _), (x1, _) in straps), net
