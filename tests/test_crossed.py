"""Known answers for the crossed-corner record: code picks, checks, datasheet rows and corner headers."""

import numpy as np
import pytest

from rxlane import crossed, spice

DATASHEET = """
.. list-table::
   :header-rows: 1

   * - Figure (blocks bench, schematic)
     - tt
     - slow
     - fast
     - Plan
   * - summing-node bandwidth with four slicers, GHz
     - 1.82
     - 1.58
     - 2.04
     - at least 1.4
   * - threshold step, mV
     - 0.97
     - 1.04
     - 0.91
     - 1 +-20%
   * - code nearest 250 ps
     - 19
     - 28
"""


def passing_figures():
    return {"delay_codes_meeting": 3, "delay_codes_collapsed": 0, "delay_tail_margin_mv": 12.0, "delay_range_low_ps": 500,
            "delay_range_high_ps": 180, "delay_gain_db": 0.1, "delay_im3_db": -35, "sum_bw_ghz": 1.8,
            "sum_peaking_db": 0.5, "sum_headroom_mv": 80, "tia_cm_v": 0.63, "threshold_step_mv": 1.0,
            "threshold_range_mv": 240, "slicer_resolves_1mv": 1, "slicer_resolve_ps": 300,
            "slicer_kickback_mv": 3, "demux_margin_ps": 200}


def test_codes_within_five_percent_and_ten_percent_ripple():
    delays = [300, 262.4, 250, 237.6, 237.4, 125]
    ripples = [5, 9.9, 11, 5, 5, 5]
    assert crossed.codes_meeting(delays, ripples) == [1, 3]
    assert crossed.codes_meeting(delays[::-1], ripples[::-1]) == [2, 4]


def test_half_the_delay_meets_no_code():
    assert crossed.codes_meeting([125, 130], [5, 5]) == []


@pytest.mark.parametrize("delays, ripples", [([250, np.nan], [5, 5]), ([250, 251], [5]), ([], [])])
def test_garbled_delays_fail(delays, ripples):
    with pytest.raises(ValueError):
        crossed.codes_meeting(delays, ripples)


def test_code_runs():
    assert crossed.code_span([3, 7, 8, 9]) == "3, 7-9"
    assert crossed.code_span([]) == "none"


def test_delay_figures_read_the_code_nearest_250_ps():
    # 520 ps down to 218 ps in steps of 9.74 ps: code 27 at 256.97, 28 at 247.23, 29 at 237.48 (just outside)
    delays = np.linspace(520, 218, 32)
    result = {"codes": np.arange(32), "delay_ps": delays, "ripple_pct": np.full(32, 9.0),
              "gain_db": np.linspace(-0.4, -0.6, 32) - 20 * (np.arange(32) % 10 == 9),
              "im3_db": -17.0, "large_signal_gain_db": -1.0, "supply_ma": 4.9}
    figures = crossed.delay_figures(result)
    assert figures["delay_code_250ps"] == 28
    assert figures["delay_at_code_ps"] == pytest.approx(247.2, abs=0.1)
    assert figures["delay_gain_db"] == pytest.approx(result["gain_db"][28])
    assert figures["delay_codes_meeting_list"] == "27-28"
    assert figures["delay_codes_collapsed_list"] == "9, 19, 29"
    assert figures["delay_range_low_ps"] == 520 and figures["delay_range_high_ps"] == 218
    with pytest.raises(ValueError):
        crossed.delay_figures(dict(result, codes=np.arange(31)))


def test_tail_figures_name_the_worst_tail():
    result = {"codes": list(range(32)), "margin_mv": -3.2, "margin_code": 31, "margin_device": "xtail0"}
    figures = crossed.tail_figures(result)
    assert figures == {"delay_tail_margin_mv": -3.2, "delay_tail_margin_at": "31, xtail0"}
    with pytest.raises(ValueError):
        crossed.tail_figures(dict(result, codes=list(range(16))))


def test_tail_out_of_saturation_is_a_miss():
    found = crossed.misses(dict(passing_figures(), delay_tail_margin_mv=-0.4))
    assert len(found) == 1 and found[0].startswith("delay_tail_margin_mv")
    assert crossed.misses(dict(passing_figures(), delay_tail_margin_mv=0.4)) == []


def test_threshold_range_is_the_smaller_side():
    base = {"threshold_step_mv": 1.0, "offset_mv": 2.0, "resolves_1mv": 1, "resolve_ps": 300,
            "resolve_input_mv": 1.0, "kickback_mv": 4.0, "metastable_decisions": 0}
    assert crossed.slicer_figures(dict(base, threshold_range_mv=[247, -180]))["threshold_range_mv"] == 180
    assert crossed.slicer_figures(dict(base, threshold_range_mv=[180, -247]))["threshold_range_mv"] == 180


def test_passing_figures_miss_nothing():
    assert crossed.misses(passing_figures()) == []


def test_each_side_of_a_limit_is_a_miss():
    low = crossed.misses(dict(passing_figures(), sum_bw_ghz=1.3))
    high = crossed.misses(dict(passing_figures(), sum_peaking_db=1.2))
    assert len(low) == 1 and low[0].startswith("sum_bw_ghz")
    assert len(high) == 1 and high[0].startswith("sum_peaking_db")


def test_threshold_range_against_the_plan_and_the_specification():
    plan_only = crossed.misses(dict(passing_figures(), threshold_range_mv=120))
    both = crossed.misses(dict(passing_figures(), threshold_range_mv=90))
    assert len(plan_only) == 1 and "185" in plan_only[0]
    assert len(both) == 2


@pytest.mark.parametrize("value", [None, float("nan"), "n/a"])
def test_missing_figure_is_a_miss(value):
    figures = passing_figures()
    if value is None:
        del figures["demux_margin_ps"]
    else:
        figures["demux_margin_ps"] = value
    found = crossed.misses(figures)
    assert len(found) == 1 and "no figure" in found[0]


def test_datasheet_rows():
    rows = crossed.datasheet_rows(DATASHEET, ["threshold step, mV", "summing-node bandwidth with four slicers, GHz"])
    assert rows["threshold step, mV"] == ["0.97", "1.04", "0.91"]
    assert rows["summing-node bandwidth with four slicers, GHz"] == ["1.82", "1.58", "2.04"]


def test_missing_or_short_datasheet_row_fails():
    with pytest.raises(ValueError, match="not found"):
        crossed.datasheet_rows(DATASHEET, ["threshold step, mV", "slicer kickback, single side, mV"])
    with pytest.raises(ValueError, match="values"):
        crossed.datasheet_rows(DATASHEET, ["code nearest 250 ps"])


def test_crossed_corner_header(tmp_path):
    corner = spice.Corner.crossed("slow_passives_fast", "ss", 1.14, 100, "bcs", "bcs", tmp_path, cells=[])
    header = corner.header.read_text().splitlines()
    assert [line.split()[-1] for line in header[1:5]] == ["mos_ss", "res_bcs", "cap_bcs", "dio_ss"]
    assert header[5:] == [".temp 100.0", ".param vdd=1.14"]
    assert (corner.vdd, corner.temp) == (1.14, 100)


def test_locked_corner_header_unchanged(tmp_path):
    corner = spice.Corner.local("fast", tmp_path, cells=[])
    header = corner.header.read_text().splitlines()
    assert [line.split()[-1] for line in header[1:5]] == ["mos_ff", "res_bcs", "cap_bcs", "dio_ff"]
    assert header[5:] == [".temp -20", ".param vdd=1.26"]


@pytest.mark.parametrize("process, vdd, temp, res, cap", [
    ("sf", 1.2, 27, "typ", "typ"), ("ss", 1.2, 27, "slow", "typ"), ("ss", 1.2, 27, "typ", "wc"),
    ("ss", float("nan"), 27, "typ", "typ"), ("ss", -1.2, 27, "typ", "typ")])
def test_unknown_crossed_corner_fails(tmp_path, process, vdd, temp, res, cap):
    with pytest.raises(spice.SimulationError):
        spice.Corner.crossed("bad", process, vdd, temp, res, cap, tmp_path, cells=[])
