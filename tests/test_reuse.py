import pytest

from rxlane import reuse, spice


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "cell.spice").write_text(".subckt cell a b\n.ends cell\n")
    work = tmp_path / "work"
    work.mkdir()
    (work / "header.spice").write_text("* tt\n")
    (work / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(reuse, "ROOT", root)
    monkeypatch.setattr(reuse, "STORE", root / "build" / "reuse")
    corner = spice.Corner("tt", 1.2, 27.0, work / "header.spice", work / "cells.spice", work)
    return root, corner


class Counter:
    def __init__(self):
        self.calls = []

    def __call__(self, corner, *arguments):
        self.calls.append(arguments)
        return {"value": 2 * sum(arguments) if arguments else 7}


def test_second_bench_reads_the_stored_result(project):
    _, corner = project
    compute = Counter()
    assert reuse.once(corner, "summer", compute) == {"value": 7}
    assert reuse.once(corner, "summer", compute) == {"value": 7}
    assert len(compute.calls) == 1


def test_other_arguments_are_simulated_again(project):
    _, corner = project
    compute = Counter()
    assert reuse.once(corner, "slicer", compute, 3) == {"value": 6}
    assert reuse.once(corner, "slicer", compute, 5) == {"value": 10}
    assert compute.calls == [(3,), (5,)]


def test_a_changed_circuit_or_corner_is_simulated_again(project):
    root, corner = project
    compute = Counter()
    reuse.once(corner, "summer", compute)
    (root / "circuits" / "cell.spice").write_text(".subckt cell a b c\n.ends cell\n")
    reuse.once(corner, "summer", compute)
    corner.netlist.write_text("X1 a b c d sg13_lv_nmos\n")
    reuse.once(corner, "summer", compute)
    slow = spice.Corner("slow", 1.14, 100.0, corner.header, corner.netlist, corner.workdir)
    reuse.once(slow, "summer", compute)
    assert len(compute.calls) == 4


def test_a_failed_simulation_stores_nothing(project):
    _, corner = project

    def failing(corner):
        raise spice.SimulationError("no convergence")

    with pytest.raises(spice.SimulationError, match="no convergence"):
        reuse.once(corner, "clocking", failing)
    compute = Counter()
    assert reuse.once(corner, "clocking", compute) == {"value": 7}
    assert len(compute.calls) == 1


def test_no_sources_fails(project, monkeypatch, tmp_path):
    _, corner = project
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setattr(reuse, "ROOT", empty)
    with pytest.raises(spice.SimulationError, match="no sources"):
        reuse.once(corner, "summer", Counter())


def test_the_bench_named_in_a_comment_does_not_matter(project):
    _, corner = project
    compute = Counter()
    corner.netlist.write_text("* The cells of bench lane\nX0 a b c d sg13_lv_nmos\n")
    reuse.once(corner, "summer", compute)
    corner.netlist.write_text("* The cells of bench blocks\nX0 a b c d sg13_lv_nmos\n")
    reuse.once(corner, "summer", compute)
    corner.netlist.write_text("* The cells of bench blocks\nX0 a b c d sg13_lv_pmos\n")
    reuse.once(corner, "summer", compute)
    assert len(compute.calls) == 2
