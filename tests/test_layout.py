import importlib.util
import subprocess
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
    assert (tail.model, tail.w, tail.l, tail.ng) == ("sg13_lv_nmos", 480, 0.26, 48)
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
    assert tails.stripes[0::2] == ["vss"] * 49
    drains = tails.stripes[1::2]
    assert drains[:4] == ["xtap0.sp", "xtap0.sn", "xtap0.sn", "xtap0.sp"]
    assert drains.count("xtap0.sp") == drains.count("xtap0.sn") == 24
    assert tails.params == {"w": "960u", "l": "0.26u", "ng": 96}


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


def test_pcells_preprocessed_in_own_folder(tmp_path):
    """The kit's library preprocesses some PCell modules into <temp dir>/<module>_pre.py, a name every
    process shares. A directory of each such name in the shared temp dir makes a write there fail, so the
    build passes only if it preprocesses in its own folder (two layouts built at once, as two planted
    faults are, otherwise delete each other's file)."""
    shared = tmp_path / "shared"
    own = tmp_path / "own"
    shared.mkdir()
    own.mkdir()
    kit = layout.Path(layout.kit_python_path()[0]) / "sg13g2_pycell_lib" / "ihp"
    for module in kit.glob("*_code.py"):
        (shared / f"{module.stem}_pre.py").mkdir()
    script = ("import importlib.util, sys, pathlib\n"
              f"spec = importlib.util.spec_from_file_location('summer_layout', {str(spice.ROOT / 'layout' / 'summer.py')!r})\n"
              "module = importlib.util.module_from_spec(spec)\n"
              "spec.loader.exec_module(module)\n"
              "_, variants = module.evaluate_pcells({'probe': ('nmos', {'w': '1u', 'l': '0.13u', 'ng': 1})}, "
              f"pathlib.Path({str(own)!r}))\n"
              "print(sorted(variants))\n")
    env = dict(layout.os.environ, TMPDIR=str(shared))
    result = subprocess.run([sys.executable, "-c", script], env=env, capture_output=True, text=True,
                            cwd=spice.ROOT, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "['probe']" in result.stdout
    assert not list(own.glob("*_pre.py"))
