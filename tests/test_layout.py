import importlib.util
import sys

import gdstk
import pytest

from rxlane import spice

spec = importlib.util.spec_from_file_location("summer_layout", spice.ROOT / "layout" / "summer.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["summer_layout"] = layout
spec.loader.exec_module(layout)

PORTS = ([f"{kind}{tap}{side}" for kind in "xw" for tap in range(5) for side in "pn"]
         + ["outp", "outn", "ibias", "vdd", "vss"])


@pytest.fixture(scope="module")
def devices():
    return layout.summer_devices()


def floorplan(devices):
    return [layout.gilbert_column(devices, tap) for tap in range(5)] + [layout.tia_column(devices),
                                                                       layout.resistor_column(devices)]


def test_netlist_sizes(devices):
    tail = devices["xtap2.xtailp"]
    assert (tail.model, tail.w, tail.l, tail.ng) == ("sg13_lv_nmos", 240, 0.26, 24)
    assert tail.nets == ["xtap2.sp", "ibias", "vss", "vss"]
    assert devices["xtia.xccomp"].nets[:2] == ["xtia.vbp", "vdd"]


def test_every_finger_drawn(devices):
    drawn = {name: device for name, device in devices.items() if device.model != "cap_cmim"}
    layout.check_drawn(drawn, floorplan(devices))


def test_missing_device_found(devices):
    columns = floorplan(devices)
    columns[0] = [row for row in columns[0] if not any(part[0].endswith("xrdeg") for placed in row[1]
                                                        for part in placed.parts)]
    drawn = {name: device for name, device in devices.items() if device.model != "cap_cmim"}
    with pytest.raises(SystemExit, match="xrdeg"):
        layout.check_drawn(drawn, columns)


def test_tails_interdigitated(devices):
    (tails,) = layout.common_source([devices["xtap0.xtailp"], devices["xtap0.xtailn"]])
    assert tails.stripes[0::2] == ["vss"] * 25
    drains = tails.stripes[1::2]
    assert drains[:4] == ["xtap0.sp", "xtap0.sn", "xtap0.sn", "xtap0.sp"]
    assert drains.count("xtap0.sp") == drains.count("xtap0.sn") == 12
    assert tails.params == {"w": "480u", "l": "0.26u", "ng": 48}


def test_odd_split_refused(devices):
    with pytest.raises(SystemExit, match="pieces"):
        layout.split(devices["xtap0.xlowp"], 3)


def test_pair_tracks_apart():
    assert layout.apart(["ap", "sump", "sumn", "an"]) == ["ap", "sump", "", "sumn", "an"]
    assert layout.apart(["outp", "vss", "outn"]) == ["outp", "vss", "outn"]
    assert layout.apart(["vdd", "xtia.vbp"]) == ["vdd", "xtia.vbp"]


def test_unit_refused():
    with pytest.raises(ValueError):
        layout.value("3k")


def test_gds_has_every_port(tmp_path):
    gds = tmp_path / "summer.gds"
    layout.build(gds)
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "summer")
    labels = {label.text for label in top.labels}
    assert labels == set(PORTS)
