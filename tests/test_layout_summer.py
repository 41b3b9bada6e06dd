import importlib.util
import sys
from dataclasses import replace

import gdstk
import pytest

from rxlane import spice

sys.path.insert(0, str(spice.ROOT / "layout"))
spec = importlib.util.spec_from_file_location("summer_layout", spice.ROOT / "layout" / "summer.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["summer_layout"] = layout
spec.loader.exec_module(layout)
kit = layout.kit

PORTS = ([f"{kind}{tap}{side}" for kind in "xw" for tap in range(5) for side in "pn"]
         + ["outp", "outn", "ibias", "vdd", "vss"])


@pytest.fixture(scope="module")
def devices():
    return kit.read_devices(kit.CIRCUITS / "summer.spice", "summer")[1]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("summer") / "summer.gds"
    layout.build(path)
    return next(cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == "summer")


def column(columns, name):
    return next(column for column in columns if column.name == name)


def test_every_device_placed_once(devices):
    columns, drawn = layout.floorplan(devices)
    kit.check_placed(devices, drawn)
    assert drawn["xtap2.xtailp"] == 48 and drawn["xtia.xm3n"] == 60 and drawn["xtia.xccomp"] == 1
    assert [c.name for c in columns] == ["tap0", "tap1", "tap2", "tap3", "tia_p", "bias", "tia_n", "tap4"]


def test_omitted_row_found(devices, monkeypatch):
    tia = [row for row in layout.TIA if row[1][0] != layout.Resistor("xtia.xr2{s}")]
    below = [entry if entry[0] != "tia_n" else (entry[0], tia) + entry[2:] for entry in layout.BELOW]
    monkeypatch.setattr(layout, "BELOW", below)
    with pytest.raises(SystemExit, match=r"xtia\.xr2n: 0 of 1"):
        kit.check_placed(devices, layout.floorplan(devices)[1])


def test_missing_fingers_found(devices, monkeypatch):
    gilbert = list(layout.GILBERT)
    gilbert[1] = (gilbert[1][0], gilbert[1][1][:4]) + gilbert[1][2:]
    monkeypatch.setattr(layout, "ABOVE", [entry[:1] + (gilbert,) + entry[2:] for entry in layout.ABOVE])
    with pytest.raises(SystemExit, match=r"xtap0\.xlowp: 32 of 40"):
        kit.check_placed(devices, layout.floorplan(devices)[1])


def test_device_missing_from_netlist_found(devices):
    fewer = {name: device for name, device in devices.items() if name != "xtap2.xrdeg"}
    with pytest.raises(SystemExit, match=r"xtap2\.xrdeg: drawn but not in the netlist"):
        layout.floorplan(fewer)


def test_changed_drain_found(devices):
    changed = dict(devices)
    quad = changed["xtap1.xquad4"]
    changed["xtap1.xquad4"] = replace(quad, nets=["sumn"] + quad.nets[1:])
    with pytest.raises(SystemExit, match=r"xtap1\.xquad4: finger 1 puts sumn on a stripe of sump"):
        layout.floorplan(changed)


def test_changed_gate_found(devices):
    changed = dict(devices)
    load = changed["xtia.xm4p"]
    changed["xtia.xm4p"] = replace(load, nets=[load.nets[0], "xtia.vbc"] + load.nets[2:])
    with pytest.raises(SystemExit, match="tia_p: a row's devices"):
        layout.floorplan(changed)


def test_tails_interdigitated(devices):
    columns, _ = layout.floorplan(devices)
    rows = column(columns, "tap0").rows
    for tie, pieces, _, _ in rows[4:6]:
        (tails,) = pieces
        assert tails.stripes[0::2] == ["vss"] * 25
        drains = tails.stripes[1::2]
        assert drains[:4] == ["xtap0.sp", "xtap0.sn", "xtap0.sn", "xtap0.sp"]
        assert drains.count("xtap0.sp") == drains.count("xtap0.sn") == 12
        assert tails.request == ("nmos", {"w": "480u", "l": "0.26u", "ng": 48})


def test_quads_on_their_drains(devices):
    columns, _ = layout.floorplan(devices)
    one_four, two_three = column(columns, "tap3").rows[0][1]
    assert one_four.stripes[1::2] == ["sump"] * 16 and two_three.stripes[1::2] == ["sumn"] * 16
    assert one_four.stripes[0::2] == ["xtap3.ap", "xtap3.an"] * 8 + ["xtap3.ap"]
    assert one_four.gates[:4] == ["w3p", "w3n", "w3n", "w3p"]
    assert one_four.gates.count("w3p") == two_three.gates.count("w3p") == 16


def test_lower_pairs_dealt(devices):
    columns, _ = layout.floorplan(devices)
    rows = column(columns, "tap4").rows
    sources = [[piece.stripes[0][-1] for piece in rows[index][1]] for index in (1, 2)]
    assert sources == [list("pnpnp"), list("npnpn")]


def test_tia_halves_mirrored(gds):
    # The lower row (125.88 um) is symmetric, so the bias column's centre is at x = 62.94.
    m5 = [reference for reference in gds.references if reference.cell.name == "pmos_l0p13u_ng24_w192u"]
    assert len(m5) == 2
    (left, right) = sorted(m5, key=lambda reference: reference.origin[0])
    assert left.origin[0] + right.origin[0] == pytest.approx(2 * 62.94)
    assert left.origin[1] == pytest.approx(right.origin[1])
    assert left.rotation == 0 and right.rotation == pytest.approx(3.14159, abs=1e-4)


def test_every_port_labelled(gds):
    labels = {label.text: label for label in gds.labels}
    assert set(labels) == set(PORTS)
    pins = [polygon for polygon in gds.polygons if polygon.datatype == kit.PIN]
    for net, label in labels.items():
        assert label.texttype == kit.TEXT
        assert any(pin.layer == label.layer and pin.contain(label.origin) for pin in pins), net
    assert labels["vss"].layer == kit.METAL4[0] and labels["outp"].layer == kit.METAL2[0]


def test_longer_cascode_widens_its_column(tmp_path, monkeypatch):
    # The planted fault tia_cascode_length draws the cascodes at L = 1.3 um, which widens their row.
    ports, devices = kit.read_devices(kit.CIRCUITS / "summer.spice", "summer")
    for name in ("xtia.xm3cp", "xtia.xm3cn"):
        devices[name] = replace(devices[name], l=1.3)
    monkeypatch.setattr(kit, "read_devices", lambda netlist, top: (ports, devices))
    layout.build(tmp_path / "summer.gds")
    top = next(cell for cell in gdstk.read_gds(str(tmp_path / "summer.gds")).top_level() if cell.name == "summer")
    (x0, _), (x1, _) = top.bounding_box()
    assert x1 - x0 > 130.0
    assert {label.text for label in top.labels} == set(PORTS)
