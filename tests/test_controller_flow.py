"""Controller flow report tests."""

from pathlib import Path

import pytest

from oursarcal import controller_flow
from oursarcal.controller_flow import FlowError

CASES = Path(__file__).parent / "cases"


def test_drc_report_counts_violations():
    text = (CASES / "flow_route_drc.rpt").read_text()
    assert controller_flow.count_drc_report(text) == 3


def test_empty_drc_report_is_clean():
    assert controller_flow.count_drc_report("") == 0


def test_garbled_drc_report_raises():
    text = (CASES / "flow_route_drc.rpt").read_text() + "(46.99, 18.12) truncated\n"
    with pytest.raises(FlowError, match="unparsed line"):
        controller_flow.count_drc_report(text)


def test_route_log_takes_last_pass_and_antenna_check():
    text = (CASES / "flow_route_log.txt").read_text()
    assert controller_flow.route_log_violations(text) == (0, 0)


def test_route_log_counts_antenna_nets():
    text = (CASES / "flow_route_log.txt").read_text()
    head, tail = text.rsplit("Found 0 net violations.", 1)
    assert controller_flow.route_log_violations(head + "Found 2 net violations." + tail) == (0, 2)


def test_unfinished_route_raises():
    text = (CASES / "flow_route_log.txt").read_text().replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowError, match="did not complete"):
        controller_flow.route_log_violations(text)


def test_route_log_without_antenna_check_raises():
    text = (CASES / "flow_route_log.txt").read_text()
    text = text[:text.index("[INFO GRT-0012]")]
    with pytest.raises(FlowError, match="antenna"):
        controller_flow.route_log_violations(text)


def test_timing_report_gives_slacks():
    text = (CASES / "flow_timing.rpt").read_text()
    assert controller_flow.parse_slacks(text) == (pytest.approx(-8.407), pytest.approx(0.472))
    controller_flow.parse_annotation(text)


def test_garbled_slack_raises():
    text = (CASES / "flow_timing.rpt").read_text().replace("worst slack min 0.472", "worst slack min 0.4.72")
    with pytest.raises(FlowError, match="unparsed slack"):
        controller_flow.parse_slacks(text)


def test_missing_slack_raises():
    text = (CASES / "flow_timing.rpt").read_text().replace("worst slack max -8.407\n", "")
    with pytest.raises(FlowError, match="worst slack max"):
        controller_flow.parse_slacks(text)


def test_untimed_design_raises():
    # OpenSTA reports an infinite slack when no path is constrained.
    text = "worst slack max INF\nworst slack min INF\n"
    with pytest.raises(FlowError, match="no path"):
        controller_flow.parse_slacks(text)


def test_unannotated_loaded_driver_raises():
    text = (CASES / "flow_timing.rpt").read_text().replace("loaded drivers = 0", "loaded drivers = 4")
    with pytest.raises(FlowError, match="4 loaded drivers"):
        controller_flow.parse_annotation(text)


def test_missing_flow_prints_failing_figures(tmp_path, capsys):
    print("reading an empty flow folder")
    assert controller_flow.main(["--no-flow", "--folder", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:] == ["route_violations = 1000000", "setup_slack_slow_ns = -999.000",
                     "hold_slack_slow_ns = -999.000", "setup_slack_fast_ns = -999.000",
                     "hold_slack_fast_ns = -999.000"]
