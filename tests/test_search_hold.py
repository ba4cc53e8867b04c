import pytest

from benches.loop import BenchError
from benches import search_hold

GOOD = """Circuit: * search hold
vtune_preset_v = 0.9038
vtune_move_mv = 0.0014
release_state_v = 0.0001
release_up_delay_ps = 217
release_dn_delay_ps = 228
"""


def test_figures_of_a_whole_log():
    figures = search_hold.deck_figures(GOOD)
    assert figures["vtune_move_mv"] == pytest.approx(0.0014)
    assert figures["release_dn_delay_ps"] == 228


def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="vtune_move_mv"):
        search_hold.deck_figures(GOOD.replace("vtune_move_mv = 0.0014\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError, match="vtune_move_mv"):
        search_hold.deck_figures(GOOD.replace("0.0014", "0.00.14"))


def test_a_control_script_slip_fails():
    with pytest.raises(BenchError, match="no such variable"):
        search_hold.deck_figures(GOOD + "Error: no such variable 'peak'\n")
