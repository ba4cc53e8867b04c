from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def route_text():
    return (CASES / "5_2_route.log").read_text()


def readback_text():
    return (CASES / "readback.log").read_text()


def test_route_violations_are_the_last_count():
    text = route_text()
    assert "Number of violations = 1386." in text
    assert flow.route_violations(text) == 0


def test_route_violations_left_over():
    text = route_text() + "[INFO DRT-0199]   Number of violations = 7.\n"
    assert flow.route_violations(text) == 7


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_a_garbled_count_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(route_text() + "[INFO DRT-0199]   Number of violations = 1e2.\n")


def test_readback_figures():
    figures = flow.readback_figures(readback_text())
    assert set(figures) == set(flow.FIGURES)
    assert figures["power_mw"] > 0


def test_a_negative_slack_is_kept():
    text = readback_text()
    line = next(line for line in text.splitlines() if line.startswith("setup_slack_slow_ns"))
    figures = flow.readback_figures(text.replace(line, "setup_slack_slow_ns = -0.2170"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.217)


def test_a_missing_figure_fails():
    text = "\n".join(line for line in readback_text().splitlines() if not line.startswith("hold_slack_fast_ns"))
    with pytest.raises(flow.FlowError, match="hold_slack_fast_ns: 0 lines"):
        flow.readback_figures(text)


def test_a_garbled_figure_fails():
    text = readback_text()
    line = next(line for line in text.splitlines() if line.startswith("power_mw"))
    with pytest.raises(flow.FlowError, match="power_mw: unreadable"):
        flow.readback_figures(text.replace(line, "power_mw = 0.4.1"))


def test_an_unconstrained_slack_fails():
    text = readback_text()
    line = next(line for line in text.splitlines() if line.startswith("hold_slack_slow_ns"))
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.readback_figures(text.replace(line, "hold_slack_slow_ns = 1000000000000000019884624838656.0000"))


def test_a_readback_error_fails():
    with pytest.raises(flow.FlowError, match="error"):
        flow.readback_figures("Error: readback.tcl, 12 cannot read file 6_final.spef.\n" + readback_text())


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures_of(tmp_path)
