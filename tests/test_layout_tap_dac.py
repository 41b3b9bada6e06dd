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
    return layout.tap_dac_devices()


def array_fingers(rows, devices):
    """(device or '', row, finger index) of every finger of the array rows; '' for a dummy."""
    found = []
    for row, piece in enumerate(rows):
        owners = dict(piece.parts)
        for index, gate in enumerate(piece.gates):
            drain = [net for net in piece.stripes[index:index + 2] if net != "vdd"]
            if gate != "vbp":
                found.append(("", row, index))
                continue
            names = [name for name in owners if devices[name].nets[0] in drain]
            assert len(names) == 1, (row, index, drain)
            found.append((names[0], row, index))
    return found


def test_device_count_against_netlist(devices):
    netlist = spice.subcircuits(spice.read_netlist(spice.ROOT / "circuits" / "tap_dac.spice"))["tap_dac"]
    assert len(devices) == len(netlist.elements) == 39
    assert {name: device.ng for name, device in devices.items() if name in UNITS} == UNITS
    assert [device.name for device in layout.unit_sources(devices)] == list(UNITS)


def test_every_device_drawn(devices):
    columns = layout.floorplan(devices)
    layout.check_drawn(devices, columns)
    rows = [piece for _, row in columns[0].rows[:2] for piece in row]
    assert [layout.dummies(piece) for piece in rows] == [2, 2]
    assert sum(count for piece in rows for _, count in piece.parts) == sum(UNITS.values())
    assert all(piece.params == {"w": "50u", "l": "0.5u", "ng": 50} for piece in rows)


@pytest.mark.parametrize("name", ["xsrc16", "xrrep", "xinvn_m0", "xminusp"])
def test_missing_device_found(devices, name):
    column = layout.floorplan(devices)[0]
    for _, row in column.rows:
        for piece in row:
            piece.parts = [part for part in piece.parts if part[0] != name]
    with pytest.raises(SystemExit, match=f"{name}: 0 of"):
        layout.check_drawn(devices, [column])


def test_device_without_place_found(devices):
    grown = dict(devices)
    grown["xextra"] = layout.Device("xextra", "sg13_lv_nmos", ["wp", "s", "vss", "vss"], 1, 0.13, 1, 1)
    with pytest.raises(SystemExit, match="xextra: 0 of 1"):
        layout.check_drawn(grown, layout.floorplan(devices))


def test_array_common_centroid(devices):
    rows = layout.unit_array(devices)
    fingers = array_fingers(rows, devices)
    width = len(rows[0].gates)
    for name, count in UNITS.items():
        mine = [(row, index) for owner, row, index in fingers if owner == name]
        assert len(mine) == count, name
        if count < 2:
            continue
        assert sum(row for row, _ in mine) * 2 == count, name
        assert sum(index for _, index in mine) / count == pytest.approx((width - 1) / 2), name


def test_array_ends(devices):
    rows = layout.unit_array(devices)
    fingers = array_fingers(rows, devices)
    ends = [(owner, row, index) for owner, row, index in fingers if index in (0, 1, 48, 49)]
    assert ends == [("", 0, 0), ("xsrc2", 0, 1), ("xsrc1", 0, 48), ("", 0, 49),
                    ("", 1, 0), ("xsrcbal", 1, 1), ("xsrc2", 1, 48), ("", 1, 49)]
    # every dummy lies between two stripes of its own gate's net, so LVS drops it
    for piece in rows:
        for index in (0, len(piece.gates) - 1):
            assert piece.stripes[index] == piece.stripes[index + 1] == piece.gates[index]
    # the 4-unit source is each row's centre pair, and every pair shares its vdd stripes
    assert rows[0].stripes[25] == "d2"
    assert rows[0].stripes[2:-2:2] == ["vdd"] * 24


def test_spread_known_answer():
    assert layout.spread({"a": 4, "b": 4, "c": 2, "d": 1}) == ["a", "b", "c", "a", "b", "d", "a", "b", "c", "a", "b"]
    assert layout.spread({"b": 2, "a": 1}) == ["b", "a", "b"]


def test_unit_of_another_length_refused(devices):
    changed = dict(devices)
    changed["xsrc8"] = layout.Device("xsrc8", "sg13_lv_pmos", ["d3", "vbp", "vdd", "vdd"], 8, 1.0, 8, 1)
    with pytest.raises(SystemExit, match="xsrc8.*not a unit"):
        layout.unit_array(changed)


def test_too_many_lone_fingers_refused():
    with pytest.raises(SystemExit, match="do not fit"):
        layout.array_plan({"a": 8, "b": 1, "c": 1, "d": 1, "e": 2})
    with pytest.raises(SystemExit, match="centre"):
        layout.array_plan({"a": 4, "b": 4})


def test_gds_ports_labelled(tmp_path):
    gds = tmp_path / "tap_dac.gds"
    figures = layout.build(gds)
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "tap_dac")
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert set(labels) == set(PORTS)
    assert set(labels.values()) == {(30, 25)}
    pins = top.get_polygons(layer=30, datatype=2)
    assert len(pins) == len(PORTS)
    assert figures["devices"] == 39 and figures["ports"] == len(PORTS)

