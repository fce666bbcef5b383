"""Report parsing of the flow bench, on report excerpts in tests/cases/flow/."""
from pathlib import Path

import pytest

from benches import flow_bench as fb

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ---- detailed routing's violations

def test_drc_clean_route():
    assert fb.drc_violations(case("route_clean.log"), "") == 0


def test_drc_count_is_the_last_iteration_and_matches_the_report():
    assert fb.drc_violations(case("route_three.log"), case("route_three_drc.rpt")) == 3


def test_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(fb.FlowError, match="lists 3 violations, the route log 0"):
        fb.drc_violations(case("route_clean.log"), case("route_three_drc.rpt"))


def test_drc_unfinished_route_fails():
    with pytest.raises(fb.FlowError, match="did not complete"):
        fb.drc_violations(case("route_unfinished.log"), "")


def test_drc_missing_log_fails():
    with pytest.raises(fb.FlowError, match="no 'Number of violations'"):
        fb.drc_violations("", "")


def test_drc_garbled_report_fails():
    with pytest.raises(fb.FlowError, match="unparsed line"):
        fb.drc_violations(case("route_clean.log"), "3 violations somewhere\n")


# ---- slacks, each corner and the worse of two

def test_slacks_of_one_corner():
    assert fb.worst_slacks(case("sta_slow.log")) == {"setup": -0.1234, "hold": 0.3012}
    assert fb.worst_slacks(case("sta_fast.log")) == {"setup": 2.4105, "hold": 0.0461}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_of_two_corners_in_either_order(order):
    timed = {name: fb.worst_slacks(case(f"sta_{name}.log")) for name in order}
    # setup from slow, hold from fast: a swap of min and max would give 2.4105 and 0.3012
    assert fb.worst_over_corners(timed) == {"setup": -0.1234, "hold": 0.0461}


def test_no_corner_fails():
    with pytest.raises(fb.FlowError):
        fb.worst_over_corners({})


def test_garbled_slack_fails():
    with pytest.raises(fb.FlowError, match="worst slack max"):
        fb.worst_slacks(case("sta_garbled.log"))


def test_sta_error_fails():
    text = case("sta_slow.log") + "Error: sta.tcl, 12 cannot open 'x.spef'.\n"
    with pytest.raises(fb.FlowError, match="error"):
        fb.worst_slacks(text)


def test_unannotated_loaded_drivers():
    assert fb.unannotated(case("sta_slow.log")) == 0
    assert fb.unannotated(case("sta_garbled.log")) == 2
    with pytest.raises(fb.FlowError):
        fb.unannotated("worst slack max 1.0\n")


# ---- the derate read back from the constraints as read

def test_derate_five_percent():
    assert fb.derate_pct(case("constraints_as_read.sdc")) == pytest.approx(5.0)


def test_derate_smaller_side_wins():
    text = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    assert fb.derate_pct(text) == pytest.approx(2.0)
    text = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0300\n"
    assert fb.derate_pct(text) == pytest.approx(3.0)


def test_derate_missing_side_fails():
    with pytest.raises(fb.FlowError, match="no early and late"):
        fb.derate_pct("set_timing_derate -early 0.9500\n")
    with pytest.raises(fb.FlowError):
        fb.derate_pct("create_clock -name clk -period 10\n")


def test_derate_on_instances_fails():
    with pytest.raises(fb.FlowError, match="unparsed"):
        fb.derate_pct("set_timing_derate -early 0.95 [get_cells u1]\n")


# ---- power, area and cells of the typical session

def test_power_area_cells():
    text = case("sta_tt.log")
    assert fb.total_power_w(text) == pytest.approx(3.1416e-3)
    assert fb.cells_and_area(text) == (7102, pytest.approx(117213.55))


def test_power_row_that_does_not_add_up_fails():
    text = case("sta_tt.log").replace("3.141600e-03", "6.283200e-03")
    with pytest.raises(fb.FlowError, match="sum"):
        fb.total_power_w(text)


def test_cell_report_that_does_not_add_up_fails():
    text = case("sta_tt.log").replace("38835", "38836")
    with pytest.raises(fb.FlowError, match="Total"):
        fb.cells_and_area(text)


def test_missing_power_and_cell_reports_fail():
    with pytest.raises(fb.FlowError):
        fb.total_power_w(case("sta_slow.log"))
    with pytest.raises(fb.FlowError):
        fb.cells_and_area(case("sta_slow.log"))
