import pytest

from rxlane import flow
from rxlane.flow import FlowError


# worst slack

SLACKS = """\
Startpoint: rst_n (input port clocked by ck250)
             0.4417   slack (MET)
worst slack max -0.2411
worst slack min 0.0919
"""


def test_setup_and_hold_slack_come_from_their_own_lines():
    assert flow.worst_slack(SLACKS, "max") == pytest.approx(-0.2411)
    assert flow.worst_slack(SLACKS, "min") == pytest.approx(0.0919)


def test_slack_lines_in_the_other_order_give_the_same_values():
    swapped = "worst slack min 0.0919\nworst slack max -0.2411\n"
    assert flow.worst_slack(swapped, "max") == pytest.approx(-0.2411)
    assert flow.worst_slack(swapped, "min") == pytest.approx(0.0919)


def test_a_missing_or_unbounded_slack_is_refused():
    with pytest.raises(FlowError):
        flow.worst_slack("worst slack max 0.5\n", "min")
    with pytest.raises(FlowError):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(FlowError):
        flow.worst_slack("worst slack max 0.1\nworst slack max 0.2\n", "max")
    with pytest.raises(ValueError):
        flow.worst_slack(SLACKS, "setup")


# clock and derate read back from the session

def test_clock_frequency_follows_the_period():
    assert flow.clock_mhz("clock_period_ns 4.000000\n") == pytest.approx(250.0)
    assert flow.clock_mhz("clock_period_ns 8\n") == pytest.approx(125.0)


def test_a_missing_or_zero_period_is_refused():
    with pytest.raises(FlowError):
        flow.clock_mhz("period 4.0\n")
    with pytest.raises(FlowError):
        flow.clock_mhz("clock_period_ns 0.0\n")


WRITTEN_SDC = """\
create_clock -name ck250 -period 4.0000 [get_ports {ck250}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_derate_is_read_from_the_written_sdc():
    assert flow.derate_pct(WRITTEN_SDC) == pytest.approx(5.0)


def test_the_smaller_derate_counts_whichever_side_it_is_on():
    assert flow.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n") == pytest.approx(5.0)


def test_swapped_derates_come_out_negative():
    assert flow.derate_pct("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n") == pytest.approx(-5.0)


def test_a_partial_or_missing_derate_is_refused():
    with pytest.raises(FlowError):
        flow.derate_pct("set_timing_derate -early 0.9500\n")
    with pytest.raises(FlowError):
        flow.derate_pct("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(FlowError):
        flow.derate_pct("set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n")
    with pytest.raises(FlowError):
        flow.derate_pct("")


# parasitics

ANNOTATION = """\
Found 3 unannotated drivers.
 clkload0/Y
 clkload1/Y
 _2458_/X
Found 0 partially unannotated drivers.
dangling clkload0/Y
dangling clkload1/Y
"""


def test_only_loaded_drivers_without_parasitics_are_listed():
    assert flow.unannotated_loaded_drivers(ANNOTATION) == ["_2458_/X"]
    assert flow.unannotated_loaded_drivers(ANNOTATION + "dangling _2458_/X\n") == []


def test_a_short_driver_list_or_partial_annotation_is_refused():
    with pytest.raises(FlowError):
        flow.unannotated_loaded_drivers("Found 3 unannotated drivers.\n clkload0/Y\n"
                                        "Found 0 partially unannotated drivers.\n")
    with pytest.raises(FlowError):
        flow.unannotated_loaded_drivers("Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n")
    with pytest.raises(FlowError):
        flow.unannotated_loaded_drivers("")


# block size

def test_block_figures_and_design_area():
    text = "cells 3571\ncore_area_um2 104563.872\nDesign area 52550 um^2 50% utilization.\n"
    assert flow.block_figures(text) == {"cells": 3571, "core_area_um2": pytest.approx(104563.872)}
    assert flow.design_area(text) == (pytest.approx(52550.0), pytest.approx(50.0))
    with pytest.raises(FlowError):
        flow.block_figures("cells 3571\n")
    with pytest.raises(FlowError):
        flow.design_area("Design area 52550 um^2\n")


# detailed router

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 956.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_a_clean_route_has_an_empty_report():
    assert flow.route_violations("", ROUTE_LOG) == 0


def test_each_violation_record_counts_once():
    report = (
        "violation type: Short\n"
        "\tsrcs: net:_0828_ net:net1184\n"
        "\tbbox = (28.2200, 100.2800) - (28.3950, 100.3150) on Layer Metal2\n"
        "violation type: Metal Spacing\n"
        "\tsrcs: net:_0358_ net:net1411\n"
        "\tbbox = (109.3200, 107.4200) - (109.5200, 107.6200) on Layer Metal3\n"
    )
    log = ROUTE_LOG.replace("= 0.", "= 2.")
    assert flow.route_violations(report, log) == 2


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        flow.route_violations("violation type: Short\n\tsrcs: net:a \n", ROUTE_LOG)
    with pytest.raises(FlowError):
        flow.route_violations("", ROUTE_LOG.replace("= 0.", "= 1."))


def test_a_garbled_report_or_an_unfinished_log_is_refused():
    with pytest.raises(FlowError):
        flow.route_violations("Tool failed before writing its report\n", ROUTE_LOG)
    with pytest.raises(FlowError):
        flow.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowError):
        flow.route_violations("", ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


# run time

TIME_LOG = """\
\tCommand being timed: "make -f /opt/orfs/flow/Makefile finish"
\tUser time (seconds): 1307.96
\tSystem time (seconds): 57.77
\tPercent of CPU this job got: 173%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 13:08.29
\tExit status: 0
"""


def test_wall_and_cpu_time():
    wall, cpu = flow.run_time(TIME_LOG)
    assert wall == pytest.approx(788.29)
    assert cpu == pytest.approx(1365.73)


def test_wall_time_in_hours():
    wall, _ = flow.run_time(TIME_LOG.replace("13:08.29", "1:02:03"))
    assert wall == pytest.approx(3723.0)


def test_a_failed_or_garbled_run_is_refused():
    with pytest.raises(FlowError):
        flow.run_time(TIME_LOG.replace("Exit status: 0", "Exit status: 2"))
    with pytest.raises(FlowError):
        flow.run_time(TIME_LOG.replace("13:08.29", "soon"))
    with pytest.raises(FlowError):
        flow.run_time(TIME_LOG.replace("\tUser time (seconds): 1307.96\n", ""))


# the bench

def test_the_bench_fails_without_a_routed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    assert flow.main(["--routed"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow bench:" in captured.err
