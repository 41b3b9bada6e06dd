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


def test_netlist_sizes(devices):
    tail = devices["xtap2.xtailp"]
    assert (tail.model, tail.w, tail.l, tail.ng) == ("sg13_lv_nmos", 480, 0.26, 48)
    assert tail.nets == ["xtap2.sp", "ibias", "vss", "vss"]
    assert devices["xtia.xccomp"].nets[:2] == ["xtia.vbp", "vdd"]
    cap = devices["xtap4.xcdeg"]
    assert (cap.model, cap.w, cap.l, cap.nets) == ("cap_cmim", 18.5, 18.5, ["xtap4.sp", "xtap4.sn"])


def test_every_device_drawn(devices):
    layout.check_drawn(devices, layout.floorplan(devices))
    assert sum(device.model == "cap_cmim" for device in devices.values()) == 6


@pytest.mark.parametrize("name", ["xtap0.xrdeg", "xtap3.xcdeg", "xtia.xccomp"])
def test_missing_device_found(devices, name):
    columns = layout.floorplan(devices)
    for column in columns:
        column.rows = [(tie, [placed for placed in row if name not in dict(placed.parts)]) for tie, row in column.rows]
        column.caps = [cap for cap in column.caps if name not in dict(cap.parts)]
    with pytest.raises(SystemExit, match=name.replace(".", r"\.")):
        layout.check_drawn(devices, columns)


def test_missing_fingers_found(devices):
    columns = layout.floorplan(devices)
    tap = columns[1]
    tap.rows[1] = (tap.rows[1][0], tap.rows[1][1][1:])
    with pytest.raises(SystemExit, match=r"xtap1\.xlowp: 32 of 40"):
        layout.check_drawn(devices, columns)


def test_tails_interdigitated(devices):
    pieces = layout.common_source([devices["xtap0.xtailp"], devices["xtap0.xtailn"]], pieces=2)
    assert len(pieces) == 2
    for tails in pieces:
        assert tails.stripes[0::2] == ["vss"] * 25
        drains = tails.stripes[1::2]
        assert drains[:4] == ["xtap0.sp", "xtap0.sn", "xtap0.sn", "xtap0.sp"]
        assert drains.count("xtap0.sp") == drains.count("xtap0.sn") == 12
        assert tails.params == {"w": "480u", "l": "0.26u", "ng": 48}


def test_quads_on_their_drains(devices):
    piece = layout.common_drain(devices["xtap0.xquad1"], devices["xtap0.xquad4"])
    assert piece.stripes[1::2] == ["sump"] * 16
    assert piece.stripes[0::2] == ["xtap0.ap", "xtap0.an"] * 8 + ["xtap0.ap"]
    # quad 1 (gate w0p) on either side of each ap stripe, quad 4 (gate w0n) round each an stripe
    assert piece.gates[:4] == ["w0p", "w0n", "w0n", "w0p"]
    assert piece.gates.count("w0p") == piece.gates.count("w0n") == 16
    assert piece.params == {"w": "256u", "l": "0.13u", "ng": 32}
    assert piece.parts == [("xtap0.xquad1", 16), ("xtap0.xquad4", 16)]

    swapped = layout.common_drain(devices["xtap0.xquad4"], devices["xtap0.xquad1"])
    assert swapped.stripes[:3] == ["xtap0.an", "sump", "xtap0.ap"]
    assert swapped.gates[:2] == ["w0n", "w0p"]


def test_quads_on_different_drains_refused(devices):
    with pytest.raises(SystemExit, match="differ"):
        layout.common_drain(devices["xtap0.xquad1"], devices["xtap0.xquad2"])


def test_short_between_nets_found():
    trunk = (layout.METAL3, "sump", (0.0, 0.0, 0.3, 5.0))
    layout.check_shorts([trunk, (layout.METAL3, "sumn", (0.51, 0.0, 0.81, 5.0))])
    layout.check_shorts([trunk, (layout.METAL3, "sump", (0.2, 0.0, 0.5, 5.0))])
    layout.check_shorts([trunk, (layout.METAL4, "sumn", (0.0, 0.0, 0.3, 5.0))])
    for near in ((0.4, 0.0, 0.7, 5.0), (0.0, 5.1, 0.3, 6.0)):
        for order in (1, -1):
            with pytest.raises(SystemExit, match="within"):
                layout.check_shorts([trunk, (layout.METAL3, "sumn", near)][::order])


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
