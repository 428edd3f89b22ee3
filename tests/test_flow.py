import json

import pytest

from dabra.flow import FlowError, read_route_violations, read_slack

VIOLATION = """violation type: Short
	srcs: net:_306_ net:net97
	bbox = (127.1000, 114.9800) - (127.3000, 115.2250) on Layer Metal2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 9,
                       "detailedroute__route__drc_errors": count})


def test_worst_slack_is_taken_in_either_order():
    assert read_slack("setup_slack_ns = 0.3746\nhold_slack_ns = 0.4057\n") == pytest.approx(0.3746)
    assert read_slack("setup_slack_ns = 2.4801\nhold_slack_ns = 0.1413\n") == pytest.approx(0.1413)
    assert read_slack("hold_slack_ns = -0.0200\nsetup_slack_ns = 1.5\n") == pytest.approx(-0.02)


def test_missing_slack_fails():
    with pytest.raises(FlowError):
        read_slack("setup_slack_ns = 0.3746\n")
    with pytest.raises(FlowError):
        read_slack("")


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        read_slack("setup_slack_ns = 0.37.46\nhold_slack_ns = 0.4\n")
    with pytest.raises(FlowError):
        read_slack("setup_slack_ns = 0.3\nsetup_slack_ns = 0.2\nhold_slack_ns = 0.4\n")


def test_untimed_design_fails():
    with pytest.raises(FlowError):
        read_slack("setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.4\n")


def test_route_violations_are_counted():
    assert read_route_violations("", metrics(0)) == 0
    assert read_route_violations(VIOLATION * 3, metrics(3)) == 3


def test_route_report_and_metrics_must_agree():
    with pytest.raises(FlowError):
        read_route_violations(VIOLATION, metrics(0))
    with pytest.raises(FlowError):
        read_route_violations("", metrics(2))


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowError):
        read_route_violations("", "{")
    with pytest.raises(FlowError):
        read_route_violations("", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    with pytest.raises(FlowError):
        read_route_violations("", json.dumps({"detailedroute__route__drc_errors": "0"}))


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    from dabra.flow import flow
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "empty"))
    with pytest.raises(FlowError):
        flow(tmp_path)
