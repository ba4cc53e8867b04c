import pytest

from benches.loop import BenchError
from benches import vco_start

GOOD = """Circuit: * vco start
start_gain_b0 = 3.69
start_gain = 2.13
start_band = 15
ivreg_ma = 3.09
running = 1
meas_failures = 0
"""


def test_figures_of_a_whole_log():
    values = vco_start.figures(GOOD)
    assert values["start_gain"] == pytest.approx(2.13)
    assert values["ivreg_ma"] == pytest.approx(3.09)


def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="ivreg_ma"):
        vco_start.figures(GOOD.replace("ivreg_ma = 3.09\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError, match="start_gain"):
        vco_start.figures(GOOD.replace("start_gain = 2.13", "start_gain = 2.1.3"))


def test_a_measure_that_missed_its_edge_fails():
    with pytest.raises(BenchError, match="missed 1 measures"):
        vco_start.figures(GOOD.replace("meas_failures = 0", "meas_failures = 1"))


def test_a_control_script_slip_fails():
    with pytest.raises(BenchError, match="no such variable"):
        vco_start.figures(GOOD + "Error: no such variable 'gains'\n")
