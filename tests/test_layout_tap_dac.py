import dataclasses
import importlib.util
import sys

import gdstk
import pytest

from rxlane import spice

spec = importlib.util.spec_from_file_location("tap_dac_layout", spice.ROOT / "layout" / "tap_dac.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["tap_dac_layout"] = layout
spec.loader.exec_module(layout)

PORTS = ["s", "m4", "m3", "m2", "m1", "m0", "wp", "wn", "ibias", "vdd", "vss"]
UNITS = {"xbiasp": 32, "xsrc32": 32, "xsrc16": 16, "xsrc8": 8, "xsrc4": 4, "xsrc2": 2, "xsrc1": 1, "xsrcbal": 1}


@pytest.fixture(scope="module")
def devices():
    return layout.kit.read_devices(layout.NETLIST, "tap_dac")[1]


def finger_owners(piece, devices, gate):
    """The device of each finger of a piece whose fingers share a source, found by its drain stripe."""
    by_drain = {devices[name].nets[0]: name for name in piece.parts}
    source = devices[next(iter(piece.parts))].nets[2]
    owners = []
    for index, net in enumerate(piece.gates):
        drains = {piece.stripes[index], piece.stripes[index + 1]} - {source}
        owners.append(by_drain[drains.pop()] if net in gate and len(drains) == 1 else "")
    return owners


def test_every_device_drawn_once(devices):
    pieces = layout.floorplan(devices)
    assert len(devices) == 39
    drawn = {}
    for row in pieces:
        for piece in row:
            for name, fingers in piece.parts.items():
                drawn[name] = drawn.get(name, 0) + fingers
    assert drawn == {name: 1 if device.model == "rppd" else device.ng for name, device in devices.items()}
    assert [piece.params for piece in pieces[0] + pieces[1]] == [{"w": "50u", "l": "0.5u", "ng": 50}] * 2


@pytest.mark.parametrize("entry", [("twins", "xinvn_m1", "xinvn_m0"), ("resistor", "xrrep")])
def test_omission_found(devices, entry):
    rows = [(tie, [piece for piece in pieces if piece != entry], below, above)
            for tie, pieces, below, above in layout.ROWS]
    with pytest.raises(SystemExit, match=f"{entry[1]}: 0 of 1 fingers drawn"):
        layout.floorplan(devices, rows)


def test_device_without_place_found(devices):
    grown = dict(devices, xextra=layout.kit.Device("xextra", "sg13_lv_nmos", ["wp", "s", "vss", "vss"], 1, 0.13, 1))
    with pytest.raises(SystemExit, match="xextra: 0 of 1"):
        layout.floorplan(grown)


def test_net_not_wired_found(devices):
    changed = dict(devices, xinvp_s=dataclasses.replace(devices["xinvp_s"], nets=["sbx", "s", "vdd", "vdd"]))
    with pytest.raises(SystemExit, match="source and drain tracks"):
        layout.check_tracks(layout.ROWS, layout.floorplan(changed), PORTS)


def test_unit_of_another_length_refused(devices):
    changed = dict(devices, xsrc8=dataclasses.replace(devices["xsrc8"], l=1.0))
    with pytest.raises(SystemExit, match="xsrc8 and xbiasp differ"):
        layout.floorplan(changed)


def test_array_common_centroid(devices):
    rows = [row[0] for row in layout.floorplan(devices)[:2]]
    fingers = [(owner, row, index) for row, piece in enumerate(rows)
               for index, owner in enumerate(finger_owners(piece, devices, {"vbp"}))]
    assert layout.DEAL.split() == layout.DEAL.split()[::-1]
    for name, count in UNITS.items():
        mine = [(row, index) for owner, row, index in fingers if owner == name]
        assert len(mine) == count, name
        if count > 1:
            assert sum(row for row, _ in mine) * 2 == count, name
            assert sum(index for _, index in mine) / count == pytest.approx(24.5), name


def test_array_ends(devices):
    rows = [row[0] for row in layout.floorplan(devices)[:2]]
    ends = [finger_owners(piece, devices, {"vbp"})[index] for piece in rows for index in (0, 1, 48, 49)]
    assert ends == ["", "xsrc2", "xsrc1", "", "", "xsrcbal", "xsrc2", ""]
    # a dummy lies between two stripes of its gate's net, so LVS drops it
    for piece in rows:
        for index in (0, 49):
            assert piece.stripes[index] == piece.stripes[index + 1] == piece.gates[index] != "vdd"
    assert rows[0].stripes[25] == "d2"
    assert rows[0].stripes[2:-2:2] == ["vdd"] * 24


def test_sign_switches_interleaved(devices):
    switches = layout.floorplan(devices)[2]
    for piece, names in ((switches[0], ("xplusp", "xplusn")), (switches[-1], ("xminusn", "xminusp"))):
        owners = finger_owners(piece, devices, {"s", "sb"})
        assert owners[:8] == [names[0]] * 2 + [names[1]] * 4 + [names[0]] * 2
        for name in names:
            mine = [index for index, owner in enumerate(owners) if owner == name]
            assert len(mine) == 12 and sum(mine) / 12 == pytest.approx(11.5)


def test_gds_ports_labelled(tmp_path):
    gds = tmp_path / "tap_dac.gds"
    figures = layout.build(gds)
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "tap_dac")
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert set(labels) == set(PORTS)
    assert set(labels.values()) == {(30, 25)}
    assert len(top.get_polygons(layer=30, datatype=2)) == len(PORTS)
    assert figures["devices"] == 39 and figures["ports"] == len(PORTS)
