import pytest

from benches import rundeck


NETLIST = """* two blocks
.subckt pfd vdd vss ref div up upb dn dnb sign
x1 a b c d e
.ends pfd

.subckt pump vdd vss up upb dn dnb iref t0 t1 t2 o0 o1 o2 o3 o4 out
x2 a b c d e
.ends pump
"""


def test_without_subcircuits_drops_only_the_named_block():
    text = rundeck.without_subcircuits(NETLIST, ["pfd"])
    assert ".subckt pfd" not in text
    assert ".subckt pump" in text and "x2 a b c d e" in text


@pytest.mark.parametrize("corner, files", [
    ("tt", ["parameters_fet_tt", "parameters_res_nom", "res_typical__cap_typical.spice"]),
    ("ss", ["parameters_fet_ss", "parameters_res_high", "res_high__cap_high.spice"]),
    ("ff", ["parameters_fet_ff", "parameters_cap_low", "res_low__cap_low.spice"]),
])
def test_kit_header_names_the_corner_files(corner, files):
    header = rundeck.kit_header(corner)
    for name in files:
        assert name in header
    assert f".param vdd={rundeck.CORNERS[corner]['vdd']}" in header
    assert f".temp {rundeck.CORNERS[corner]['temp']}" in header


def test_kit_header_refuses_an_unknown_corner():
    with pytest.raises(KeyError):
        rundeck.kit_header("nokit")


def test_prepare_uses_signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "h.spice"
    cells = tmp_path / "c.spice"
    header.write_text("* signoff header\n")
    cells.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    rundir = rundeck.prepare(tmp_path / "run", "tt")
    assert (rundir / "header.spice").read_text().startswith("* signoff header")
    assert (rundir / "cells.spice").read_text() == NETLIST


def test_prepare_refuses_a_missing_signoff_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent2.spice"))
    with pytest.raises(FileNotFoundError):
        rundeck.prepare(tmp_path / "run", "tt")


def run_text(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    rundir = tmp_path / "run"
    rundir.mkdir()
    return rundeck.run(deck, rundir, prepared=True)


def test_run_reports_the_exit_code_log_and_cpu(tmp_path):
    code, log, cpu = run_text(tmp_path, "* resistor divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                                        ".control\nop\nprint v(b)\n.endc\n.end\n")
    assert code == 0
    assert "v(b) = 5.000000e-01" in log.read_text()
    assert 0 <= cpu < 60


def test_run_reports_a_failing_deck(tmp_path):
    code, log, _ = run_text(tmp_path, "* unknown subcircuit\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n")
    assert code != 0 or "unknown subckt" in log.read_text().lower()


def test_cores_follow_the_thread_count_that_signoff_sets(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert rundeck.cores() == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert rundeck.cores() == 3


def test_cores_refuse_a_garbled_thread_count(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "two")
    with pytest.raises(SystemExit):
        rundeck.cores()
    monkeypatch.setenv("OMP_NUM_THREADS", "0")
    with pytest.raises(SystemExit):
        rundeck.cores()
