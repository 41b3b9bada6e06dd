import importlib.util
import subprocess
import sys

import gdstk
import pytest

from rxlane import spice

spec = importlib.util.spec_from_file_location("layout_kit", spice.ROOT / "layout" / "kit.py")
kit = importlib.util.module_from_spec(spec)
sys.modules["layout_kit"] = kit
spec.loader.exec_module(kit)

PAIR = spice.ROOT / "tests" / "cases" / "layout_kit_pair.spice"


def test_sizes_in_um():
    assert kit.value("480u") == 480
    assert kit.value("130n") == pytest.approx(0.13)
    assert kit.value("12e-6") == pytest.approx(12)
    with pytest.raises(SystemExit, match="unreadable size"):
        kit.value("5meg")


def test_devices_flat_with_top_nets():
    ports, devices = kit.read_devices(PAIR, "block")
    assert ports == ["inp", "inn", "outp", "outn", "bias", "vdd", "vss"]
    assert sorted(devices) == ["xcc", "xpair.xm1", "xpair.xm2", "xrl", "xtail"]
    left = devices["xpair.xm1"]
    assert (left.nets, left.w, left.l, left.ng, left.finger) == (["outp", "inp", "tail", "vss"], 4, 0.13, 4, 1)
    assert devices["xtail"].nets[0] == "tail"
    assert devices["xcc"].nets == ["outp", "outn"]


def test_unknown_subcircuit_refused():
    with pytest.raises(SystemExit, match="no subcircuit nokit"):
        kit.read_devices(PAIR, "nokit")


def test_every_finger_placed():
    _, devices = kit.read_devices(PAIR, "block")
    drawn = {"xpair.xm1": 4, "xpair.xm2": 4, "xtail": 2, "xrl": 1, "xcc": 1}
    kit.check_placed(devices, drawn)
    with pytest.raises(SystemExit, match=r"xpair\.xm2: 3 of 4 fingers drawn"):
        kit.check_placed(devices, drawn | {"xpair.xm2": 3})
    with pytest.raises(SystemExit, match=r"xtail: 0 of 2"):
        kit.check_placed(devices, {name: count for name, count in drawn.items() if name != "xtail"})
    with pytest.raises(SystemExit, match="not in the netlist: \\['xspare'\\]"):
        kit.check_placed(devices, drawn | {"xspare": 1})


def test_bulk_rule():
    device = kit.Device("xm", "sg13_lv_pmos", ["d", "g", "s", "vss"], 1, 0.13, 1)
    with pytest.raises(SystemExit, match="bulk on vss"):
        kit.check_bulk(device)
    kit.check_bulk(kit.Device("xr", "rppd", ["a", "b", "vss"], 1, 5, 1))
    with pytest.raises(SystemExit, match="xr: body on vdd"):
        kit.check_bulk(kit.Device("xr", "rppd", ["a", "b", "vdd"], 1, 5, 1))


def test_gate_head_over_a_finger():
    drawing = kit.Drawing("head", gdstk.Library(), {})
    drawing.gate_head(1.0, 1.13, 4.0)
    boxes = sorted((polygon.layer, tuple(polygon.bounding_box()[0]) + tuple(polygon.bounding_box()[1]))
                   for polygon in drawing.top.polygons)
    assert [layer for layer, _ in boxes] == [5, 5, 6]
    assert boxes[0][1] == pytest.approx((0.915, 4.18, 1.215, 4.48))      # head, 0.30 wide
    assert boxes[1][1] == pytest.approx((1.0, 4.0, 1.13, 4.18))          # poly up from the finger
    assert boxes[2][1] == pytest.approx((0.985, 4.25, 1.145, 4.41))      # contact in the head


def test_frame_mirrors_boxes():
    drawing = kit.Drawing("frame", gdstk.Library(), {})
    drawing.frame = (10.0, 0.0, -1, -1)
    assert drawing.box(kit.METAL2, 1.0, 2.0, 3.0, 2.3, "a") == pytest.approx((7.0, -2.3, 9.0, -2.0))


def test_stack_draws_every_layer_between():
    drawing = kit.Drawing("stack", gdstk.Library(), {})
    drawing.stack(0, 0, kit.METAL2, kit.METAL4)
    layers = {(polygon.layer, polygon.datatype) for polygon in drawing.top.polygons}
    assert layers == {kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4}


def test_spacing_between_nets():
    drawing = kit.Drawing("spacing", gdstk.Library(), {})
    drawing.box(kit.METAL3, 0, 0, 1, 1, "a")
    drawing.box(kit.METAL3, 1.2, 0, 2, 1, "a")
    drawing.check_spacing()
    drawing.box(kit.METAL3, 0, 1.1, 1, 2, "b")
    with pytest.raises(SystemExit, match="b at .* comes within 0.21 um of a|a at .* comes within 0.21 um of b"):
        drawing.check_spacing()


def test_variant_names_are_gds_safe():
    assert kit.variant_name("nmos", {"w": "4u", "l": "0.13u", "ng": 4}) == "nmos_l0p13u_ng4_w4u"


def test_pcell_read_back():
    device = kit.Device("xm", "sg13_lv_nmos", ["d", "g", "s", "vss"], 4, 0.26, 1)
    library, variants = kit.evaluate_pcells([kit.mos(device, 1), kit.tie("ptap1", 5.0, 0.6)])
    variant = variants["nmos_l0p26u_ng1_w4u"]
    assert (variant.width, variant.height) == pytest.approx((0.94, 4.0))
    assert variant.stripes == pytest.approx([0.15, 0.79])
    assert variant.gates == [pytest.approx((0.34, 0.60))]
    assert {cell.name for cell in library.cells} == {"nmos_l0p26u_ng1_w4u", "ptap1_l0p60u_w5p000u"}


def test_pcells_preprocessed_in_own_folder(tmp_path):
    """The kit's library preprocesses some PCell modules into <temp dir>/<module>_pre.py, a name every
    process shares. A directory of each such name in the shared temp dir makes a write there fail, so the
    build passes only if it preprocesses in its own folder (two layouts built at once, as two planted
    faults are, otherwise delete each other's file)."""
    shared = tmp_path / "shared"
    shared.mkdir()
    library = kit.Path(kit.os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "ihp"
    for module in library.glob("*_code.py"):
        (shared / f"{module.stem}_pre.py").mkdir()
    script = (f"import sys; sys.path.insert(0, {str(spice.ROOT / 'layout')!r}); import kit\n"
              "_, variants = kit.evaluate_pcells([('nmos', {'w': '1u', 'l': '0.13u', 'ng': 1})])\n"
              "print(sorted(variants))\n")
    result = subprocess.run([sys.executable, "-c", script], env=dict(kit.os.environ, TMPDIR=str(shared)),
                            capture_output=True, text=True, cwd=spice.ROOT, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "nmos_l0p13u_ng1_w1u" in result.stdout
