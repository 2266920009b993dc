"""meas.flow: its readers of the flow's reports and timing runs."""

import shutil
from pathlib import Path

import pytest

from meas import flow
from meas.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def folders(tmp_path, drc, route, antennas="flow_antennas_clean.log"):
    """A run's reports and logs folders holding the named cases under the flow's file names."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for case, dest in ((drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.log"),
                       (antennas, reports / "drt_antennas.log")):
        if case:
            shutil.copy(CASES / case, dest)
    return reports, logs


# ---- violations ---------------------------------------------------------------------------------

def test_clean_route_counts_zero(tmp_path):
    # an empty final report, the last iteration at 0 after 205, 28 and 20, no antenna violations
    assert flow.violations(*folders(tmp_path, "flow_drc_clean.rpt", "flow_route_clean.log")) == 0


def test_violations_add_drc_and_the_last_antenna_check(tmp_path):
    # 3 DRC entries (the last iteration's 3, not 205 or 28) plus 1 net in the final antenna check
    # (not the earlier check's 2 nets, nor 2 or 5 pins)
    assert flow.violations(*folders(tmp_path, "flow_drc_three.rpt", "flow_route_three.log")) == 4


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    with pytest.raises(FlowError, match="lists 3 violations, the log 0"):
        flow.violations(*folders(tmp_path, "flow_drc_three.rpt", "flow_route_clean.log"))


def test_cut_report_fails(tmp_path):
    with pytest.raises(FlowError, match="unread line"):
        flow.violations(*folders(tmp_path, "flow_drc_cut.rpt", "flow_route_three.log"))


def test_router_log_without_its_final_count_fails(tmp_path):
    with pytest.raises(FlowError, match="final violation count"):
        flow.violations(*folders(tmp_path, "flow_drc_clean.rpt", "flow_route_cut.log"))


@pytest.mark.parametrize("missing", ["drc", "route", "antennas"])
def test_missing_report_or_log_fails(tmp_path, missing):
    names = {"drc": "flow_drc_clean.rpt", "route": "flow_route_clean.log",
             "antennas": "flow_antennas_clean.log"}
    names[missing] = None
    with pytest.raises(FlowError, match="missing"):
        flow.violations(*folders(tmp_path, **names))


def test_log_without_antenna_check_fails(tmp_path):
    reports, logs = folders(tmp_path, "flow_drc_clean.rpt", "flow_route_clean.log")
    route = logs / "5_2_route.log"
    route.write_text("".join(l for l in route.read_text().splitlines(True) if "ANT-0002" not in l))
    with pytest.raises(FlowError, match="antenna check"):
        flow.violations(reports, logs)


# ---- slack --------------------------------------------------------------------------------------

def test_worst_slack_is_hold_where_hold_is_less():
    text = (CASES / "flow_sta_hold_worst.log").read_text()
    assert flow.worst_slack(text) == pytest.approx(0.16660306938927408)


def test_worst_slack_is_setup_where_setup_is_less():
    # hold printed first, setup negative: -0.3125, not 0.4375 nor its magnitude
    assert flow.worst_slack((CASES / "flow_sta_setup_worst.log").read_text()) == pytest.approx(-0.3125)


@pytest.mark.parametrize("case, says", [("flow_sta_untimed.log", "no path timed"),
                                         ("flow_sta_garbled.log", "hold_slack_ns is"),
                                         ("flow_sta_cut.log", "0 lines of hold_slack_ns")])
def test_untimed_garbled_or_cut_timing_fails(case, says):
    with pytest.raises(FlowError, match=says):
        flow.worst_slack((CASES / case).read_text())


def test_failing_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="exited 1"):
        flow.run(["false"], tmp_path / "false.log", tmp_path)
