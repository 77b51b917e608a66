from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_slacks_and_period():
    report = case("flow_corners.rpt")
    assert flow.worst_slacks(report) == (9.3318, 0.1091)
    assert flow.clock_period(report) == 20.0


def test_worst_corner_in_either_order():
    # the worst setup moves from slow to fast and the worst hold from fast to slow
    assert flow.worst_slacks(case("flow_corners_swapped.rpt")) == (9.3318, 0.1091)


def test_missing_corner_or_clock_fails():
    report = case("flow_corners_missing.rpt")
    with pytest.raises(flow.FlowError, match="hold slack at the fast corner"):
        flow.worst_slacks(report)
    with pytest.raises(flow.FlowError, match="does not list clk"):
        flow.clock_period(report)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unparsed slack"):
        flow.worst_slacks(case("flow_corners_garbled.rpt"))


def test_smallest_derate():
    # the net-only late derate of 8 % leaves the 5 % ones as the smallest
    assert flow.derate_pct(case("flow_final.sdc")) == 5.0


def test_missing_or_garbled_derate_fails():
    with pytest.raises(flow.FlowError, match="no late derate on net delays"):
        flow.derate_pct(case("flow_no_late.sdc"))
    with pytest.raises(flow.FlowError, match="unparsed derate"):
        flow.derate_pct(case("flow_garbled.sdc"))


def test_route_violations():
    assert flow.route_violations(case("flow_route.json")) == 0
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("flow_route_missing.json"))
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("{ \"detailedroute__route__drc_errors\": ")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.read(tmp_path / "6_corners.rpt")
