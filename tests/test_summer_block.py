"""Known-answer cases for the summer measurement helpers."""

import numpy as np
import pytest

from rxlane import spice
from rxlane.blocks import summer


# code levels

def test_code_levels_known_answers():
    assert summer.code_levels(0) == [0, 0, 0, 0, 0, 0]
    assert summer.code_levels(24) == [0, 1, 1, 0, 0, 0]
    assert summer.code_levels(-5) == [1, 0, 0, 1, 0, 1]
    assert summer.code_levels(31) == [0, 1, 1, 1, 1, 1]
    assert summer.code_levels(-31) == [1, 1, 1, 1, 1, 1]


def test_code_levels_sign_is_not_twos_complement():
    # -1 is sign 1 with magnitude 1, never 111111
    assert summer.code_levels(-1) == [1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [32, -32, 100, 2.5, "3", True, None])
def test_code_levels_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        summer.code_levels(code)


def test_code_alters_drive_vdd_levels():
    lines = summer.code_alters([-3, 0, 0, 0, 0], 1.2)
    assert "alter vc0s dc = 1.2" in lines
    assert "alter vc0m1 dc = 1.2" in lines
    assert "alter vc0m0 dc = 1.2" in lines
    assert "alter vc0m4 dc = 0.0" in lines
    assert len(lines) == 30


# tap weights

def linear_curve(top=1.5, bottom=-1.5):
    return np.where(summer.CODES >= 0, summer.CODES / 31 * top, summer.CODES / -31 * bottom)


def test_weights_copy_the_curve_to_equal_taps():
    curve = linear_curve()
    weights = summer.weights_from(curve, [1.5] * 5, [-1.5] * 5)
    assert weights.shape == (5, 63)
    assert weights[3, 62] == pytest.approx(1.5)
    assert weights[0, 0] == pytest.approx(-1.5)
    assert weights[4, 31 + 16] == pytest.approx(1.5 * 16 / 31)


def test_weights_scale_each_tap_and_sign_on_its_own():
    curve = linear_curve(1.5, -1.2)
    weights = summer.weights_from(curve, [1.5, 1.5, 3.0, 1.5, 0.75], [-1.2, -1.2, -1.2, -2.4, -1.2])
    assert weights[2, 62] == pytest.approx(3.0)
    assert weights[2, 0] == pytest.approx(-1.2)
    assert weights[3, 0] == pytest.approx(-2.4)
    assert weights[3, 62] == pytest.approx(1.5)
    assert weights[4, 31 + 10] == pytest.approx(0.75 * 10 / 31)
    assert weights[1, 31] == 0


def test_weights_keep_the_code_order():
    # a curve that rises with the code stays rising, never mirrored
    weights = summer.weights_from(linear_curve(), [1.5] * 5, [-1.5] * 5)
    assert np.all(np.diff(weights, axis=1) > 0)


def test_weights_reject_a_short_curve():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(linear_curve()[:-1], [1.5] * 5, [-1.5] * 5)


def test_weights_reject_a_missing_tap():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(linear_curve(), [1.5] * 4, [-1.5] * 5)


def test_weights_reject_a_swapped_sign():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(-linear_curve(), [1.5] * 5, [-1.5] * 5)
    with pytest.raises(spice.SimulationError):
        summer.weights_from(linear_curve(), [1.5, 1.5, -1.5, 1.5, 1.5], [-1.5] * 5)


def test_weights_reject_a_value_that_is_not_a_number():
    curve = linear_curve()
    curve[5] = np.nan
    with pytest.raises(spice.SimulationError):
        summer.weights_from(curve, [1.5] * 5, [-1.5] * 5)


def test_dc_gain_known_answer():
    # +-10 mV on each side is a 40 mV differential swing in all
    assert summer.dc_gain(0.03, -0.03, 0.01) == pytest.approx(1.5)
    assert summer.dc_gain(-0.03, 0.03, 0.01) == pytest.approx(-1.5)


def test_dc_gain_rejects_a_zero_step():
    with pytest.raises(ValueError):
        summer.dc_gain(0.03, -0.03, 0)


def test_gain_points_cover_the_curve_and_every_other_tap():
    points = summer.gain_points()
    curve = [code for label, tap, code in points if label.startswith("curve")]
    assert curve == list(summer.CODES)
    assert ("plus_0", 0, 31) in points and ("minus_4", 4, -31) in points
    assert not any(label.endswith(f"_{summer.CURVE_TAP}") for label, _, _ in points if not label.startswith("curve"))


def test_step_alters_drive_both_sides_in_antiphase():
    assert summer.step_alters(2, 1) == [f"alter vx2p dc = {summer.INPUT_CM + summer.INPUT_STEP}",
                                        f"alter vx2n dc = {summer.INPUT_CM - summer.INPUT_STEP}"]


def test_ratio_rejects_a_dead_input():
    data = np.array([[1e7, 1.0, 0.0, 1e7, 1.0, 0.0], [2e7, 1.0, 0.0, 2e7, 0.0, 0.0]])
    with pytest.raises(spice.SimulationError):
        summer.ratio(data)


# input load

def test_input_cap_known_answer():
    # 100 fF at 1 GHz draws j * 2 pi * 1e9 * 100e-15 A per volt
    current = 1j * 2 * np.pi * 1e9 * 100e-15 * 0.5
    assert summer.input_cap_ff(1e9, current, 0.5) == pytest.approx(100)
    assert summer.input_cap_ff(2e9, current, 0.5) == pytest.approx(50)


def test_input_cap_ignores_the_conductance_and_keeps_the_sign():
    current = (1e-3 + 1j * 2 * np.pi * 1e9 * 40e-15) * 0.25
    assert summer.input_cap_ff(1e9, current, 0.25) == pytest.approx(40)
    assert summer.input_cap_ff(1e9, -current, 0.25) == pytest.approx(-40)


def test_input_cap_rejects_bad_input():
    with pytest.raises(ValueError):
        summer.input_cap_ff(1e9, 1e-6j, 0)
    with pytest.raises(ValueError):
        summer.input_cap_ff(0, 1e-6j, 0.5)


# headroom

def test_headroom_picks_the_smallest_in_either_order():
    first = {"hr_zero_0_xquad1": 0.080, "hr_plus_2_xtailn": 0.030}
    second = {"hr_plus_2_xtailn": 0.030, "hr_zero_0_xquad1": 0.080}
    assert summer.headroom(first) == (0.030, "hr_plus_2_xtailn")
    assert summer.headroom(second) == (0.030, "hr_plus_2_xtailn")


def test_headroom_keeps_a_negative_margin():
    assert summer.headroom({"a": 0.02, "b": -0.01})[0] == pytest.approx(-0.01)


def test_headroom_rejects_no_devices():
    with pytest.raises(spice.SimulationError):
        summer.headroom({})


# deck

def test_bench_loads_four_slicers_and_every_tap():
    text = summer.bench(1.2)
    assert text.count(" slicer") == 4
    assert text.count(" tap_dac") == 5
    assert "x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n" in text


def test_input_alters_excite_one_tap():
    lines = summer.input_alters(3)
    assert "alter vx3p acmag = 0.5" in lines and "alter vx3n acmag = 0.5" in lines
    assert "alter vx1p acmag = 0" in lines
    assert sum(line.endswith("0.5") for line in lines) == 2


# netlist names

SCHEMATIC = """
.subckt pair xp xn sump sumn vtail vss
xtail s vtail vss vss sg13_lv_nmos w=8u l=0.26u ng=2
xlowp ap xp s vss sg13_lv_nmos w=4u l=0.13u ng=1
xlown an xn s vss sg13_lv_nmos w=4u l=0.13u ng=1
xloadp sump ap vss rppd w=1u l=2u b=0
xloadn sumn an vss rppd w=1u l=2u b=0
.ends pair

.subckt summer x0p x0n x1p x1n outp outn ibias vdd vss
xtap0 x0p x0n sump sumn ibias vss pair
xtap1 x1p x1n sump sumn ibias vss pair
* load
xrp vdd sump vss rppd w=1u l=2u b=0
xrn vdd sumn vss rppd w=1u l=2u
+ b=0
xfollow outp sump vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ output
.ends summer
"""

# as extracted: renumbered, one finger a device, a finger of xtap1.xtail with source and drain
# swapped, wire capacitors
FLAT = """
.subckt summer x0p x0n x1p x1n outp outn ibias vdd vss
X0 xtap0_s ibias vss vss sg13_lv_nmos ad=0.5p w=4u l=0.26u
X1 xtap0_s ibias vss vss sg13_lv_nmos ad=0.5p w=4u l=0.26u
X2 xtap0_ap x0p xtap0_s vss sg13_lv_nmos w=4u l=0.13u
X3 xtap0_an x0n xtap0_s vss sg13_lv_nmos w=4u l=0.13u
X4 vss ibias xtap1_s vss sg13_lv_nmos w=4u l=0.26u
X5 xtap1_s ibias vss vss sg13_lv_nmos w=4u l=0.26u
X6 xtap1_ap x1p xtap1_s vss sg13_lv_nmos w=4u l=0.13u
X7 xtap1_an x1n xtap1_s vss sg13_lv_nmos w=4u l=0.13u
X8 sump xtap0_ap vss rppd w=1u l=2u b=0
X9 sumn xtap0_an vss rppd w=1u l=2u b=0
X10 sump xtap1_ap vss rppd w=1u l=2u b=0
X11 sumn xtap1_an vss rppd w=1u l=2u b=0
X12 vdd sump vss rppd w=1u l=2u b=0
X13 vdd sumn vss rppd w=1u l=2u b=0
X14 outp sump vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw0 xtap0_ap vss 1.2f
Cw1 xtap1_s vss 0.8f
Cw2 sump vss 2.1f
.ends summer
"""


def test_names_on_the_hierarchical_schematic():
    names = summer.CellNames(SCHEMATIC, SCHEMATIC, "summer")
    assert names.hierarchical
    assert names.net("xtap1.ap") == "xtap1.ap"
    assert names.net("sump") == "sump"
    assert names.net("xtap0.sump") == "sump"
    assert names.device("xtap1.xtail") == ("xtap1.xtail", "sg13_lv_nmos")
    assert names.device("xfollow") == ("xfollow", "sg13_lv_pmos")


def test_names_on_the_flat_extraction():
    names = summer.CellNames(FLAT, SCHEMATIC, "summer")
    assert not names.hierarchical
    assert names.net("xtap1.ap") == "xtap1_ap"
    assert names.net("xtap0.s") == "xtap0_s"
    assert names.net("xtap0.sumn") == "sumn"
    assert names.device("xtap0.xtail") == ("x0", "sg13_lv_nmos")
    assert names.device("xtap1.xlown") == ("x7", "sg13_lv_nmos")
    assert names.device("xfollow") == ("x14", "sg13_lv_pmos")


def test_names_take_a_finger_with_source_and_drain_swapped():
    names = summer.CellNames(FLAT, SCHEMATIC, "summer")
    assert names.device("xtap1.xtail") == ("x4", "sg13_lv_nmos")


def test_names_take_a_finger_on_rc_pieces():
    pieces = FLAT.replace("X6 xtap1_ap x1p xtap1_s", "X6 xtap1_ap__2 x1p__1 xtap1_s__4")
    pieces = pieces.replace("X7 xtap1_an x1n xtap1_s", "X7 xtap1_an__1 x1n xtap1_s__4")
    names = summer.CellNames(pieces, SCHEMATIC, "summer")
    assert names.device("xtap1.xlowp") == ("x6", "sg13_lv_nmos")
    assert names.device("xtap1.xlown") == ("x7", "sg13_lv_nmos")


def test_names_reject_a_device_with_no_finger():
    # the gate of xtap0.xlowp moved to another net
    broken = FLAT.replace("X2 xtap0_ap x0p xtap0_s", "X2 xtap0_ap x1p xtap0_s")
    names = summer.CellNames(broken, SCHEMATIC, "summer")
    with pytest.raises(spice.SimulationError, match="xtap0.xlowp"):
        names.device("xtap0.xlowp")


def test_names_reject_a_finger_of_another_model():
    broken = FLAT.replace("X14 outp sump vdd vdd sg13_lv_pmos", "X14 outp sump vdd vdd sg13_hv_pmos")
    with pytest.raises(spice.SimulationError, match="xfollow"):
        summer.CellNames(broken, SCHEMATIC, "summer").device("xfollow")


def test_names_reject_a_missing_net():
    broken = FLAT.replace("xtap0_ap", "xtap0_apx")
    names = summer.CellNames(broken, SCHEMATIC, "summer")
    with pytest.raises(spice.SimulationError, match="xtap0_ap"):
        names.net("xtap0.ap")


def test_names_reject_what_the_schematic_lacks():
    for names in (summer.CellNames(SCHEMATIC, SCHEMATIC, "summer"), summer.CellNames(FLAT, SCHEMATIC, "summer")):
        with pytest.raises(spice.SimulationError, match="xtap2.ap"):
            names.net("xtap2.ap")
        with pytest.raises(spice.SimulationError, match="xtap0.xquad1"):
            names.device("xtap0.xquad1")


def test_names_reject_a_port_of_the_cell():
    with pytest.raises(spice.SimulationError, match="port"):
        summer.CellNames(FLAT, SCHEMATIC, "summer").net("outp")


def test_names_reject_a_hierarchy_without_its_subcircuits():
    cut = SCHEMATIC.split(".ends pair")[1]
    with pytest.raises(spice.SimulationError, match="pair"):
        summer.CellNames(cut, SCHEMATIC, "summer")


def test_names_reject_a_netlist_without_the_cell():
    with pytest.raises(spice.SimulationError, match="summer"):
        summer.CellNames(SCHEMATIC.replace("summer", "adder"), SCHEMATIC, "summer")


def test_subcircuits_read_continuations_and_comments():
    cells = spice.subcircuits(SCHEMATIC)
    assert cells["summer"].ports[-3:] == ["ibias", "vdd", "vss"]
    rn = next(element for element in cells["summer"].elements if element.name == "xrn")
    assert rn.nodes == ["vdd", "sumn", "vss"] and rn.model == "rppd"
    follow = next(element for element in cells["summer"].elements if element.name == "xfollow")
    assert follow.model == "sg13_lv_pmos"
    capacitor = spice.subcircuits(FLAT)["summer"].elements[-1]
    assert capacitor.name == "cw2" and capacitor.nodes == ["sump", "vss"] and capacitor.model == ""


def test_schematic_names_every_stack_device_and_nodeset():
    # the circuits as drawn: every probe and nodeset of the deck resolves
    netlist = spice.read_netlist(spice.ROOT / "circuits" / "summer.spice")
    netlist += spice.read_netlist(spice.ROOT / "circuits" / "tap_dac.spice")
    summer_names = summer.CellNames.of(netlist, "summer")
    dac_names = summer.CellNames.of(netlist, "tap_dac")
    assert summer_names.hierarchical
    text = summer.control(1.2, summer_names)
    assert "@n.xsum.xtap4.xquad4.nsg13_lv_nmos[vds]" in text
    assert text.count("[vdss]") == len(summer.HEADROOM_SETS) * summer.TAPS * len(summer.STACK)
    nodes = summer.nodesets(summer_names, dac_names)
    assert "v(xsum.xtap3.sn)=0.22" in nodes and "v(xsum.xtia.vref)=0.73" in nodes and "v(xdac2.rep)=0.46" in nodes
