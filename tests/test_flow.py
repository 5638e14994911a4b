# ==========================================================================
# test_flow.py            Known answers for the flow's report parser
# ==========================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def report(*paths):
    return case("units.txt") + "".join(case(name) for name in paths)


# ---- Slack --------------------------------------------------------------------

def test_violated_setup_slack_keeps_its_sign():
    assert run_flow.worst_slack(report("setup_violated.txt"), "max") == pytest.approx(-2.483, abs=1e-9)


def test_met_setup_slack_is_read_exactly():
    assert run_flow.worst_slack(report("setup_met.txt"), "max") == pytest.approx(15.446, abs=1e-9)


@pytest.mark.parametrize("order", [("setup_met.txt", "setup_violated.txt"),
                                   ("setup_violated.txt", "setup_met.txt")])
def test_worse_setup_slack_wins_in_either_order(order):
    assert run_flow.worst_slack(report(*order), "max") == pytest.approx(-2.483, abs=1e-9)


@pytest.mark.parametrize("order", [("hold_removal.txt", "hold_register.txt"),
                                   ("hold_register.txt", "hold_removal.txt")])
def test_worse_hold_slack_wins_in_either_order(order):
    assert run_flow.worst_slack(report(*order), "min") == pytest.approx(0.088, abs=1e-9)


def test_setup_paths_are_refused_as_hold():
    with pytest.raises(FlowError, match="not of type min"):
        run_flow.worst_slack(report("setup_met.txt"), "min")


def test_hold_paths_are_refused_as_setup():
    with pytest.raises(FlowError, match="not of type max"):
        run_flow.worst_slack(report("hold_register.txt"), "max")


def test_report_in_picoseconds_is_refused():
    text = report("setup_met.txt").replace(" time 1ns", " time 1ps")
    with pytest.raises(FlowError, match="time unit"):
        run_flow.worst_slack(text, "max")


def test_report_without_paths_fails():
    with pytest.raises(FlowError, match="no max path"):
        run_flow.worst_slack(case("units.txt") + "No paths found.\n", "max")


def test_garbled_slack_fails():
    text = report("setup_met.txt").replace("15.446   slack", "15,446   slack")
    with pytest.raises(FlowError, match="unreadable"):
        run_flow.worst_slack(text, "max")


def test_missing_slack_line_fails():
    text = report("hold_register.txt").replace("slack (MET)", "")
    with pytest.raises(FlowError, match="single slack line"):
        run_flow.worst_slack(text, "min")


def test_slack_against_its_verdict_fails():
    text = report("setup_violated.txt").replace("-2.483   slack", "2.483   slack")
    with pytest.raises(FlowError, match="contradicts"):
        run_flow.worst_slack(text, "max")


# ---- Route violations -----------------------------------------------------------

def test_clean_route_counts_the_last_iteration():
    assert run_flow.violation_count(case("route_clean.log"), "") == 0


def test_dirty_route_counts_its_violations():
    assert run_flow.violation_count(case("route_dirty.log"), case("drc_two.rpt")) == 2


def test_route_disagreeing_with_its_drc_report_fails():
    with pytest.raises(FlowError, match="lists 2 violations"):
        run_flow.violation_count(case("route_clean.log"), case("drc_two.rpt"))


def test_unfinished_route_fails():
    text = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="end of routing"):
        run_flow.violation_count(text, "")


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no count"):
        run_flow.violation_count("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.read_report(tmp_path / "5_route_drc.rpt")


# ---- Corner libraries -------------------------------------------------------------

def test_config_names_the_libraries_that_are_timed():
    run_flow.check_libraries((ROOT / "flow" / "config.mk").read_text())


def test_config_with_another_slow_library_fails():
    text = (ROOT / "flow" / "config.mk").read_text().replace("ss_100C_1v60", "ss_n40C_1v60")
    with pytest.raises(FlowError, match="slow corner"):
        run_flow.check_libraries(text)
