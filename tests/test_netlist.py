import pytest

from rxlane import spice

FLAT = """* summer, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.26u pre_layout=0
Cw0 d g 8.507e-17
.ends cell
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_swapped_finger_joins_its_twin():
    merged = instances(spice.merge_fingers(FLAT))
    first = next(words for words in merged if words[0] == "X0")
    assert first[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert first[-1] == "m=2" and "ad=0.76p" in first and "as=1.36p" in first


def test_other_sizes_stay_apart():
    merged = spice.merge_fingers(FLAT)
    assert [words[0] for words in instances(merged)] == ["X0", "X2", "X3"]
    for line in FLAT.splitlines()[4:6]:
        assert line in merged.splitlines()


def test_other_lines_kept_in_place():
    lines = spice.merge_fingers(FLAT).splitlines()
    assert lines[0] == "* summer, extracted by Magic"
    assert "Cw0 d g 8.507e-17" in lines
    assert lines[-1] == ".ends cell"


def test_same_nets_in_another_cell_stay_apart():
    text = FLAT + FLAT.replace("cell", "other")
    assert len(instances(spice.merge_fingers(text))) == 6


def test_given_multiplier_left_alone():
    text = ".subckt c d g s b\nX0 d g s b sg13_lv_pmos w=1u l=0.13u m=3\nX1 d g s b sg13_lv_pmos w=1u l=0.13u m=3\n.ends c\n"
    assert spice.merge_fingers(text) == text


def test_one_sided_area_refused():
    text = ".subckt c d g s b\nX0 s g d b sg13_lv_nmos w=1u l=0.13u ad=1p\n.ends c\n"
    with pytest.raises(spice.SimulationError):
        spice.merge_fingers(text)


def test_continuation_refused():
    with pytest.raises(spice.SimulationError):
        spice.merge_fingers(".subckt c d g s b\nX0 d g s b sg13_lv_nmos\n+ w=1u l=0.13u\n.ends c\n")
