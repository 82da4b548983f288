"""Tests of the flow bench's readers (benches/flow.py) on small report excerpts in tests/cases/."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow as bench  # noqa: E402  (benches/flow.py)


def case(name):
    return (CASES / name).read_text()


# detailed router's log

def test_route_violations_last_count():
    assert bench.route_violations(case("flow_route.log")) == 0
    assert bench.route_violations(case("flow_route_left.log")) == 2


@pytest.mark.parametrize("name", ["flow_route_cut.log", "flow_route_garbled.log"])
def test_route_log_cut_or_garbled_fails(name):
    with pytest.raises(bench.FlowError):
        bench.route_violations(case(name))


def test_route_log_without_counts_fails():
    with pytest.raises(bench.FlowError, match="Number of violations"):
        bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# timing reports

def test_slacks_of_a_corner_in_ns():
    setup, hold = bench.worst_slacks(case("flow_sta.rpt"))
    assert setup == pytest.approx(0.21342, abs=1e-6)
    assert hold == pytest.approx(0.01287, abs=1e-6)


def test_violated_slacks_keep_their_sign():
    setup, hold = bench.worst_slacks(case("flow_sta_violated.rpt"))
    assert setup == pytest.approx(-0.09215, abs=1e-6)
    assert hold == pytest.approx(0.00412, abs=1e-6)


@pytest.mark.parametrize("values", [[12.5, -3.25, 40.0], [40.0, -3.25, 12.5]])
def test_worst_of_in_either_order(values):
    assert bench.worst_of(values) == -3.25


def test_worst_path_is_picked_in_either_order():
    text = case("flow_sta.rpt")
    start, end = text.index("section setup"), text.index("section hold")
    section = text[start:end]
    paths = section.split("Startpoint:")
    swapped = paths[0] + "Startpoint:" + "Startpoint:".join(reversed(paths[1:]))
    assert bench.worst_slacks(text[:start] + swapped + text[end:]) == bench.worst_slacks(text)


@pytest.mark.parametrize("name, message", [
    ("flow_sta_no_hold.rpt", "sections"),
    ("flow_sta_garbled.rpt", "not a number"),
    ("flow_sta_disagree.rpt", "disagrees"),
    ("flow_sta_error.rpt", "error"),
])
def test_bad_timing_reports_fail(name, message):
    with pytest.raises(bench.FlowError, match=message):
        bench.worst_slacks(case(name))


def test_missing_unit_fails():
    text = case("flow_sta.rpt").replace(" time 1ps", " time ?")
    with pytest.raises(bench.FlowError, match="unit"):
        bench.worst_slacks(text)


def test_met_with_negative_slack_fails():
    text = case("flow_sta.rpt").replace("213.420   slack (MET)", "-213.420   slack (MET)")
    with pytest.raises(bench.FlowError):
        bench.worst_slacks(text)


# the run folder

def test_missing_report_fails(tmp_path):
    with pytest.raises(bench.FlowError, match="missing report"):
        bench.read_figures(tmp_path)


def test_size_from_final_metrics():
    area, count = bench.design_size('{"finish__design__instance__area": 531.2, "finish__design__instance__count": 4712}')
    assert (area, count) == (531.2, 4712)
    with pytest.raises(bench.FlowError):
        bench.design_size('{"finish__design__instance__area": 531.2}')
