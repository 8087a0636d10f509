"""The flow bench's readers, on logs and metrics from a routed run of the counter."""

import importlib.util
import json
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def sta_log():
    with open(os.path.join(CASES, "sta_fast.log")) as handle:
        return handle.read()


def with_figure(text, name, value):
    return text.replace(f"figure {name} ", f"figure {name} {value}\nold {name} ")


# Timing

def test_routed_log_gives_its_figures():
    slack, setup, hold, electrical = flow.corner_slack(sta_log(), "case")
    assert setup == pytest.approx(0.7968)
    assert hold == pytest.approx(0.1103)
    assert slack == pytest.approx(0.1103)
    assert electrical == 0


def test_worse_setup_is_taken():
    text = with_figure(sta_log(), "setup", "0.0500")
    slack, _, _, _ = flow.corner_slack(text, "case")
    assert slack == pytest.approx(0.05)


def test_worse_hold_is_taken():
    text = with_figure(with_figure(sta_log(), "setup", "0.9000"), "hold", "0.0200")
    slack, _, _, _ = flow.corner_slack(text, "case")
    assert slack == pytest.approx(0.02)


def test_negative_slack_keeps_its_sign():
    text = with_figure(sta_log(), "hold", "-0.0310")
    slack, _, hold, _ = flow.corner_slack(text, "case")
    assert hold == pytest.approx(-0.031)
    assert slack == pytest.approx(-0.031)


def test_electrical_violations_are_counted():
    _, _, _, electrical = flow.corner_slack(with_figure(sta_log(), "electrical", "3"), "case")
    assert electrical == 3


@pytest.mark.parametrize("name", ["setup", "hold", "unannotated", "electrical"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in sta_log().splitlines() if not line.startswith(f"figure {name} "))
    with pytest.raises(flow.FlowError, match=name):
        flow.corner_slack(text, "case")


def test_repeated_figure_fails():
    text = sta_log() + "figure setup 0.5000\n"
    with pytest.raises(flow.FlowError, match="2 'setup' lines"):
        flow.corner_slack(text, "case")


@pytest.mark.parametrize("value", ["0.1x", "nan", ""])
def test_garbled_slack_fails(value):
    text = sta_log().replace("figure setup 0.7968", f"figure setup {value}")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text, "case")


def test_untimed_design_fails():
    # OpenSTA's worst slack with no constrained path
    text = with_figure(sta_log(), "setup", "1e+30")
    with pytest.raises(flow.FlowError, match="no setup path"):
        flow.corner_slack(text, "case")


def test_nets_without_parasitics_fail():
    text = with_figure(sta_log(), "unannotated", "705")
    with pytest.raises(flow.FlowError, match="705 driven nets"):
        flow.corner_slack(text, "case")


def test_tool_error_fails():
    text = sta_log().replace("Startpoint:", "Error: slack.tcl, 8 cannot read file 6_final.spef.\nStartpoint:", 1)
    with pytest.raises(flow.FlowError, match="error"):
        flow.corner_slack(text, "case")


def test_timer_warning_fails():
    text = sta_log().replace("Startpoint:", "[WARNING STA-0349] instance 'ack_sync_1*' not found.\nStartpoint:", 1)
    with pytest.raises(flow.FlowError, match="STA-0349"):
        flow.corner_slack(text, "case")


# Routing

def write_metrics(tmp_path, change):
    with open(os.path.join(CASES, "route.json")) as handle:
        metrics = json.load(handle)
    metrics.update(change)
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def test_clean_route_has_no_violations():
    assert flow.route_violations(os.path.join(CASES, "route.json")) == (0, 0)


def test_route_errors_and_antenna_nets_are_told_apart(tmp_path):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 3,
                                    "detailedroute__antenna__violating__nets": 2})
    assert flow.route_violations(path) == (3, 2)


@pytest.mark.parametrize("value", [None, "0", True])
def test_unreadable_route_count_fails(tmp_path, value):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors": value})
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(path)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.route_violations(str(path))


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.route_violations(str(tmp_path / "5_2_route.json"))
