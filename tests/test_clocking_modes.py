import pytest

from rxlane import spice
from rxlane.blocks import clocking


@pytest.fixture
def corner(tmp_path):
    return spice.Corner("tt", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.fixture
def solved(monkeypatch):
    circuits = []

    def operating_point(corner, name, circuit):
        circuits.append(circuit)
        return {"ck0": 0.0, "xdemux0.r": 1.2, "pq_ck0_ref_1": 0.0, "pq_ck250_setup_0_2": 1.2}

    monkeypatch.setattr(spice, "operating_point", operating_point)
    return circuits


def instances(circuit, prefix):
    return [line.split()[0] for line in circuit.splitlines() if line.startswith(prefix)]


def test_search_state_of_the_full_search_holds_every_probe(corner, solved):
    first, later = clocking.search_state(corner, True, True)
    probes = instances(solved[0], "xp_")
    assert len(probes) == len(clocking.REFERENCES) + len(clocking.SEARCHES) * clocking.FLOP_POINTS
    assert "xp_ck0_ref_1" in probes and "xp_ck250_hold_0_2" in probes
    assert len(instances(solved[0], "xslice")) == 4
    assert "pq_ck0_ref_1" in first and "pq_ck0_ref_1" not in later
    assert "pq_ck250_setup_0_2" in later


def test_search_state_of_the_sampling_delay_alone_has_no_probes(corner, solved):
    first, later = clocking.search_state(corner, True, False)
    assert instances(solved[0], "xp_") == []
    assert len(instances(solved[0], "xslice")) == 4
    assert "vinp0" in solved[0]


def test_search_state_does_not_depend_on_the_points(corner, solved):
    clocking.search_state(corner, True, True)
    instants = {name: [clocking.SEARCH_EDGE[clocking.GROUPS[name.rsplit("_", 2)[0]][0]] - 50e-12] * 3
                for name in clocking.SEARCHES}
    moved = clocking.fixture(corner, clocking.SEARCH_STOP,
                             {stream: clocking.search_input(stream, [-60e-12, -30e-12]) for stream in range(4)},
                             [(probe, 0.0) for probe in clocking.REFERENCES] + clocking.search_probes(instants))

    def levels_at_zero(circuit):
        return [line.split("pwl(")[1].split()[:2] for line in circuit.splitlines() if "pwl(" in line]

    assert levels_at_zero(moved) == levels_at_zero(solved[0])


def test_the_sampling_delay_needs_the_slicer(corner, monkeypatch):
    monkeypatch.setattr(clocking, "slicer_available", lambda: False)
    with pytest.raises(spice.SimulationError, match="slicer"):
        clocking.characterise(corner, full=False)


def test_supplies_come_with_what_they_feed(corner):
    inputs = {stream: clocking.ordinary_input(stream, clocking.STOP) for stream in range(4)}
    plain = clocking.fixture(corner, clocking.STOP, inputs, [])
    assert "vvslice vslice 0 1.2" in plain and "vvprobe" not in plain
    stand_ins = clocking.fixture(corner, clocking.STOP, None, [])
    assert "vvslice" not in stand_ins
    probed = clocking.fixture(corner, clocking.SEARCH_STOP, inputs, [(clocking.REFERENCES[0], 0.0)])
    assert "vvprobe vprobe 0 1.2" in probed


@pytest.mark.parametrize("side_by_side", [False, True])
def test_the_state_goes_beside_the_first_run_only_when_asked(corner, monkeypatch, side_by_side):
    import threading
    import time

    running, most = [], []
    lock = threading.Lock()

    def busy(name):
        with lock:
            running.append(name)
            most.append(len(running))
        time.sleep(0.2)
        with lock:
            running.remove(name)

    class Stop(Exception):
        pass

    def simulate(*arguments, **options):
        busy("first run")
        return {}

    monkeypatch.setattr(clocking, "simulate", simulate)
    monkeypatch.setattr(clocking, "search_state", lambda *arguments: busy("state") or ["", ""])
    monkeypatch.setattr(clocking, "repeat_error", lambda *arguments: (_ for _ in ()).throw(Stop()))
    with pytest.raises(Stop):
        clocking.characterise(corner, side_by_side=side_by_side)
    assert max(most) == (2 if side_by_side else 1)
