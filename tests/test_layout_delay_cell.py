import importlib.util
import math
import sys
from dataclasses import replace

import gdstk
import pytest

from rxlane import spice

spec = importlib.util.spec_from_file_location("delay_cell_layout", spice.ROOT / "layout" / "delay_cell.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["delay_cell_layout"] = layout
spec.loader.exec_module(layout)
kit = layout.kit

PORTS = ["inp", "inn", "outp", "outn", "en", "ibias", "itune", "vdd", "vss"]
QUADS = [("xin3ap", "xin3bp", "xin3an", "xin3bn"), ("xin3cap", "xin3can", "xin3cbp", "xin3cbn")]


@pytest.fixture(scope="module")
def devices():
    return kit.read_devices(layout.NETLIST, layout.CELL)[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("delay_cell") / "delay_cell.gds"
    figures = layout.build(path)
    top = next(cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == "delay_cell")
    return figures, top


def counts(rows):
    drawn = {}
    for _, _, pieces, _, _ in rows:
        for piece in pieces:
            for name in filter(None, piece.owners):
                drawn[name] = drawn.get(name, 0) + 1
    return drawn


def without(rows, name):
    return [(row[0], row[1], [item for item in row[2] if name not in getattr(item, "devices", "").split()], *row[3:])
            if isinstance(row[2], list) else row for row in rows]


def test_every_device_placed_once(devices):
    drawn = counts(layout.floorplan(devices))
    for name, device in devices.items():
        expected = 0 if device.model == "cap_cmim" else (1 if device.model == "rppd" else device.ng)
        assert drawn.get(name, 0) == expected, name


def test_omission_found(devices):
    with pytest.raises(SystemExit, match="xcasbn: 0 of 15 fingers drawn"):
        layout.floorplan(devices, without(layout.ROWS, "xcasbn"))


def test_device_without_place_found(devices):
    grown = dict(devices, xextra=kit.Device("xextra", "sg13_lv_nmos", ["ap", "vcm", "vss", "vss"], 1, 0.13, 1))
    with pytest.raises(SystemExit, match="xextra: 0 of 1 fingers drawn"):
        layout.floorplan(grown)


def test_device_gone_from_netlist_found(devices):
    fewer = {name: device for name, device in devices.items() if name != "xt2bn"}
    with pytest.raises(SystemExit, match="xt2bn: placed by the floorplan but not in the netlist"):
        layout.floorplan(fewer)


def test_arrays_follow_the_netlist(devices):
    grown = dict(devices)
    for name in ("xsrcap", "xsrcan"):
        grown[name] = replace(devices[name], w=devices[name].w * 350 / 219, ng=350)
    rows = layout.floorplan(grown)
    assert counts(rows)["xsrcap"] == 350
    (array,) = [entry[2] for entry in layout.ROWS if entry[0] == "sources_a"]
    assert len([row for row in rows if row[0].startswith("sources_a")]) == math.ceil(700 / array.fingers)
    for row in rows:
        if row[0].startswith("sources_a"):
            (piece,) = row[2]
            assert piece.owners[0] == piece.owners[-1] == ""
            assert piece.gates[0] == piece.stripes[0] and piece.gates[-1] == piece.stripes[-1]


def test_quad_of_odd_finger_count_refused(devices):
    changed = dict(devices, xin3ap=replace(devices["xin3ap"], w=devices["xin3ap"].w * 5 / 4, ng=5))
    with pytest.raises(SystemExit, match="xin3ap: the mirrored pair"):
        layout.floorplan(changed)


def test_quad_of_odd_halves_turned_round(devices):
    changed = dict(devices)
    for name in QUADS[0]:
        changed[name] = replace(devices[name], w=devices[name].w * 6 / 4, ng=6)
    rows = {row[0]: row for row in layout.floorplan(changed)}
    first = [owner for piece in rows["gm3a_a"][2] for owner in piece.owners]
    second = [owner for piece in rows["gm3a_b"][2] for owner in piece.owners]
    assert second == first[::-1]
    assert all(first.count(name) == 3 for name in QUADS[0])


def test_stack_carried_on_to_rows_of_its_own(devices):
    grown = dict(devices)
    for name in ("xcmtap", "xcmtan", "xtail3ap", "xtail3an", "xcmtbp", "xcmtbn"):
        grown[name] = replace(devices[name], w=devices[name].w * 2, ng=devices[name].ng * 2)
    rows = [row for row in layout.floorplan(grown) if row[0] in ("tail3", "tail30", "tail31", "tail32")]
    assert [row[0] for row in rows] == ["tail30", "tail31", "tail32"]
    assert [row[3] for row in rows] == ["scmap scman |", "| s3ap s3an", "| scmbp scmbn"]


def test_changed_source_found(devices):
    changed = dict(devices, xin0n=replace(devices["xin0n"], nets=["ap", "inn", "s2a", "vss"]))
    with pytest.raises(SystemExit, match="puts s2a on a stripe of s0"):
        layout.floorplan(changed)


def test_resistors_in_um(devices):
    assert devices["xrpc"].w == pytest.approx(1.0) and devices["xrpc"].l == pytest.approx(7.0)


def test_quads_common_centroid(built):
    fingers = built[0]["fingers"]
    for quad in QUADS:
        centres = []
        for name in quad:
            xs, ys = zip(*fingers[name])
            centres.append((sum(xs) / len(xs), sum(ys) / len(ys)))
        for x, y in centres[1:]:
            assert x == pytest.approx(centres[0][0], abs=1e-3) and y == pytest.approx(centres[0][1], abs=1e-3)


def test_pairs_interleaved(devices):
    (_, _, pieces, _, _), = [row for row in layout.floorplan(devices) if row[0] == "gm0"]
    pair = pieces[0].owners
    assert pair[:8] == ["xin0p"] * 2 + ["xin0n"] * 4 + ["xin0p"] * 2
    assert pair == pair[::-1]


def test_every_port_labelled(built):
    top = built[1]
    labels = {label.text: label for label in top.labels}
    assert set(labels) == set(PORTS)
    pins = [polygon for polygon in top.polygons if polygon.datatype == kit.PIN]
    for net, label in labels.items():
        assert label.layer == kit.METAL3[0] and label.texttype == kit.TEXT
        assert any(pin.layer == label.layer and pin.contain(label.origin) for pin in pins), net
