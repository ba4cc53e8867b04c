import pytest

from benches import ldo_deck
from benches.loop import BenchError

LOG = "\n".join(f"{name} = {value}" for name, value in zip(ldo_deck.FIGURES, range(1, 20))) + "\nfailed_measures = 0\n"


def test_figures_read_from_the_deck_log():
    figures = ldo_deck.deck_figures(LOG)
    assert figures["dropout_v"] == 3 and figures["ldo_settle_ns"] == 9


def test_a_missing_figure_fails():
    with pytest.raises(BenchError, match="dropout_v"):
        ldo_deck.deck_figures(LOG.replace("dropout_v = 3\n", ""))


def test_a_failed_measure_fails():
    with pytest.raises(BenchError):
        ldo_deck.deck_figures(LOG.replace("failed_measures = 0", "failed_measures = 1"))
