import pytest

from benches import deck, rundeck

LOG = "dropout_v = 0.274\nstack_margin_v = 0.102\nfailed_measures = 0\nngspice-45 done\n"


@pytest.fixture
def under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))

    def run_with(text, code=0):
        log = tmp_path / "ldo.log"
        log.write_text(text)
        monkeypatch.setattr(rundeck, "run", lambda *args, **kwargs: (code, log, 1.5))
    return run_with


def test_a_clean_deck_prints_its_figures(under_signoff, capsys):
    under_signoff(LOG)
    assert deck.main(["ldo"]) == 0
    out = capsys.readouterr().out
    assert "dropout_v = 0.274" in out and "cpu_s = 1.5" in out


@pytest.mark.parametrize("text, code", [(LOG.replace("failed_measures = 0", "failed_measures = 2"), 0),
                                        (LOG, 1), ("ngspice-45 done\n", 0),
                                        (LOG + "Error: measure dropout failed\n", 0)])
def test_a_failed_deck_fails(under_signoff, text, code):
    under_signoff(text, code)
    assert deck.main(["ldo"]) == 1


def test_an_unknown_deck_stops(under_signoff):
    with pytest.raises(SystemExit, match="no deck"):
        deck.main(["nodeck"])
