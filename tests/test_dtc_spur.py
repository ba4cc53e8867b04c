from pathlib import Path

import pytest

from benches import dtc_spur, rundeck
from benches.loop import BenchError

CHATTER = "\nCircuit: lune-synth\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"


def dtc_log(lsb=0.75):
    lines = ["range_ps = 767.25", f"lsb_ps = {lsb}", "d0_ps = 681", "bow_ps = 0.44", "bow_full_ps = 2.26",
             "top_code_in_use = 547.1", "bow_top_code = 558", "idtc_ua = 20.01"]
    lines += [f"bit_ps_{bit} = {lsb * 2 ** bit}" for bit in range(10)]
    lines += [f"delay_code{code}_ps = {681 + lsb * code}" for code in range(0, 1024, 31)]
    lines += ["delay_code0_repeat1_ps = 681.04", "delay_code0_repeat2_ps = 681.04",
              "delay_code1023_repeat1_ps = 1448.25", "delay_code1023_repeat2_ps = 1448.25", "power_uw = 428"]
    return CHATTER + "\n".join(lines) + "\n"


LADDER = "".join(f"f_b{band}_v{level} = {2560 - 24 * band + 80 * (volts - 0.9)}\n"
                 for band in range(16) for level, volts in ((400, 0.4), (900, 0.9), (1400, 1.4))) \
    + "".join(f"cvtune_b{band}_ff = 600\n" for band in range(16)) + "meas_failures = 0\n"
FILTER = "filter_r3_kohm = 1\nfilter_r2_kohm = 14\nfilter_c1_pf = 0.8\nfilter_c2_pf = 30\n"
CURRENT = "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\nbleed_lsb_na_{side} = 27\n"
                  for side in ("lo", "mid", "hi"))
CHARGE = ("charge_fc_m100 = -26\ncharge_fc_m10 = -2.6\ncharge_fc_0 = -0.3\ncharge_fc_p10 = 2.4\n"
          "charge_fc_p100 = 26\narbiter_offset_ps = -0.4\n")


def logs():
    return dict(dtc=dtc_log(), vco=CHATTER + LADDER, loop_filter=FILTER, pump_current=CURRENT,
                pump_charge=CHATTER + CHARGE)


@pytest.fixture
def model(monkeypatch):
    """The spur model replaced by a record of what it was given."""
    given = {}

    def fractional_spur(values):
        given.update(values)
        return dict(frac_spur_dbc=-47.25, offset_tone_dbc=-58.5,
                    worst=dict(channel=2481, band=6, gain_error=0.003, spur_dbc=-47.25, offset_mhz=1.0),
                    worst_tone=dict(channel=2480, band=7, gain_error=0.0, tone_dbc=-58.5, tone_khz=156.25))

    monkeypatch.setattr(dtc_spur.spur, "fractional_spur", fractional_spur)
    return given


def printed(lines):
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in lines))


def test_figures_of_a_known_log(model):
    lines = dtc_spur.report(logs(), 1.8)
    figures = printed(lines)
    assert lines[0] == "range_ps = 767.25"
    assert figures["delay_code1023_ps"] == pytest.approx(681 + 0.75 * 1023)
    assert figures["charge_fc_p10"] == 2.4
    assert figures["frac_spur_dbc"] == -47.25
    assert figures["spur_channel_mhz"] == 2481
    assert figures["spur_band"] == 6
    assert figures["spur_gain_error_pct"] == 0.3
    assert figures["spur_offset_mhz"] == 1.0
    assert figures["offset_tone_dbc"] == -58.5
    assert figures["offset_tone_channel_mhz"] == 2480
    assert figures["offset_tone_offset_khz"] == 156.25
    assert figures["bleed_lsb_na_mid"] == 27

    # the model gets every deck's figures and the corner's supply
    assert model["delay_code31_ps"] == pytest.approx(681 + 0.75 * 31)
    assert model["f_b15_v1400"] == pytest.approx(2560 - 24 * 15 + 40)
    assert model["filter_c2_pf"] == 30
    assert model["icp_dn_ua_hi"] == 260
    assert model["arbiter_offset_ps"] == -0.4
    assert model["bleed_lsb_na_hi"] == 27
    assert model["vdd"] == 1.8


@pytest.mark.parametrize("deck, name", [("dtc", "range_ps"), ("dtc", "bit_ps_3"), ("dtc", "delay_code527_ps"),
                                        ("pump_charge", "charge_fc_p10"), ("pump_charge", "arbiter_offset_ps"),
                                        ("pump_current", "bleed_lsb_na_mid")])
def test_missing_figure_fails(model, deck, name):
    texts = logs()
    texts[deck] = texts[deck].replace(f"{name} = ", f"{name}_x = ")
    with pytest.raises(BenchError, match=name):
        dtc_spur.report(texts, 1.8)
    assert not model


@pytest.mark.parametrize("deck, line", [("dtc", "lsb_ps = 0.75.1"), ("dtc", "power_uw = nan"),
                                        ("vco", "f_b3_v900 = x"), ("pump_charge", "charge_fc_0 = -inf")])
def test_garbled_line_fails(model, deck, line):
    texts = logs()
    texts[deck] += line + "\n"
    with pytest.raises(BenchError, match="garbled"):
        dtc_spur.report(texts, 1.8)
    assert not model


def test_script_slip_fails(model):
    texts = logs()
    texts["pump_charge"] = "Error: vddval: no such variable.\n" + texts["pump_charge"]
    with pytest.raises(BenchError, match="vddval: no such variable"):
        dtc_spur.report(texts, 1.8)
    assert not model


def test_missed_measures_fail(model):
    texts = logs()
    texts["vco"] = texts["vco"].replace("meas_failures = 0", "meas_failures = 2")
    with pytest.raises(BenchError, match="missed 2 measures"):
        dtc_spur.report(texts, 1.8)


def test_model_that_cannot_run_fails():
    texts = logs()
    texts["vco"] = texts["vco"].replace("f_b3_v900 = ", "f_b3_v9000 = ")
    with pytest.raises(BenchError, match="spur model"):
        dtc_spur.report(texts, 1.8)


def test_model_with_no_finite_tone_fails(monkeypatch):
    def fractional_spur(values):
        return dict(frac_spur_dbc=-47.25, offset_tone_dbc=float("nan"),
                    worst=dict(channel=2481, band=6, gain_error=0.003, offset_mhz=1.0),
                    worst_tone=dict(channel=2480, tone_khz=0.0))

    monkeypatch.setattr(dtc_spur.spur, "fractional_spur", fractional_spur)
    with pytest.raises(BenchError, match="tone"):
        dtc_spur.report(logs(), 1.8)


def only_bands(text, bands):
    """A vco log with the band-table lines of the other bands left out."""
    return "".join(line + "\n" for line in text.splitlines()
                   if not line.startswith(("f_b", "cvtune_b")) or int(line.split("_")[1][1:]) in bands)


def test_vco_deck_narrowed():
    text = dtc_spur.narrowed_vco([4, 5, 12])
    assert [line for line in text.splitlines() if line.startswith("foreach band")] == ["foreach band 4 5 12"]
    whole = (dtc_spur.ROOT / "benches/vco.sp").read_text()
    assert text.replace("foreach band 4 5 12", "") == dtc_spur.PUSHING.sub("", dtc_spur.BAND_LOOP.sub("", whole))
    assert "pushing_mhz_per_v" not in text and "vreg_low" not in text
    assert "foreach level 700 1100" in text and text.rstrip().endswith(".end")


def test_vco_deck_without_its_band_loop_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    whole = (dtc_spur.ROOT / "benches/vco.sp").read_text()
    (tmp_path / "benches/vco.sp").write_text(whole.replace("foreach band 0 1 2", "foreach band 0 2"))
    monkeypatch.setattr(dtc_spur, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="band loop"):
        dtc_spur.narrowed_vco([4])


def test_vco_deck_without_its_pushing_runs_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    whole = (dtc_spur.ROOT / "benches/vco.sp").read_text()
    (tmp_path / "benches/vco.sp").write_text(whole.replace("with vreg 50 mV", "with vreg 40 mV"))
    monkeypatch.setattr(dtc_spur, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="pushing"):
        dtc_spur.narrowed_vco([4])


def test_band_lines_and_missing_bands():
    lines = dtc_spur.band_lines(LADDER, [1, 12])
    assert lines.count("\n") == 8
    assert "f_b1_v400" in lines and "cvtune_b12_ff" in lines and "f_b11_" not in lines and "f_b10_" not in lines
    assert dtc_spur.missing_bands(LADDER, 1.8) == []
    # the ladder's channels search bands 2 to 8
    assert dtc_spur.missing_bands(only_bands(LADDER, set(range(16)) - {3, 9}), 1.8) == [3]
    assert dtc_spur.missing_bands(only_bands(LADDER, set(range(16)) - {3, 8}), 1.8) == [8]


def fake_decks(monkeypatch, texts, codes=None, decks=None):
    """ngspice replaced by logs written into each deck's folder; decks collects the deck texts."""
    def run(deck, rundir, corner=None, core=None, prepared=False):
        name = Path(deck).stem
        if decks is not None:
            decks[name] = Path(deck).read_text()
        Path(rundir).mkdir(parents=True, exist_ok=True)
        log = Path(rundir) / f"{name}.log"
        log.write_text(texts[name])
        return (codes or {}).get(name, 0), log, 10.0

    monkeypatch.setattr(rundeck, "run", run)


def test_bench_prints_figures_and_cpu(model, monkeypatch, tmp_path, capsys):
    fake_decks(monkeypatch, logs())
    assert dtc_spur.main(["--workdir", str(tmp_path), "--corner", "tt"]) == 0
    figures = printed(capsys.readouterr().out.splitlines())
    assert figures["range_ps"] == 767.25
    assert figures["frac_spur_dbc"] == -47.25
    for deck in dtc_spur.DECKS:
        assert figures[f"cpu_{deck}_s"] == 10.0
    assert figures["cpu_s"] >= 50.0


def test_bench_runs_the_bands_the_search_reaches(model, monkeypatch, tmp_path, capsys):
    texts = logs()
    texts["vco"] = only_bands(texts["vco"], dtc_spur.SPUR_BANDS)
    texts["vco_more1"] = texts["vco_more2"] = LADDER
    decks = {}
    fake_decks(monkeypatch, texts, decks=decks)
    assert dtc_spur.main(["--workdir", str(tmp_path), "--corner", "tt"]) == 0
    assert "foreach band 4 5 6 7 8 9 10 11 12\n" in decks["vco"]
    # the search at the ladder's upper channels goes 8, 4, 2, 3: band 3 shows up once band 2 is run
    assert "foreach band 2\n" in decks["vco_more1"] and "foreach band 3\n" in decks["vco_more2"]
    figures = printed(capsys.readouterr().out.splitlines())
    assert figures["cpu_vco_more1_s"] == figures["cpu_vco_more2_s"] == 10.0
    assert model["f_b2_v900"] == pytest.approx(2512) and model["f_b3_v900"] == pytest.approx(2488)
    assert "f_b1_v900" not in model


def test_failed_deck_fails_the_bench(model, monkeypatch, tmp_path, capsys):
    fake_decks(monkeypatch, logs(), codes=dict(pump_charge=1))
    with pytest.raises(BenchError, match="pump_charge"):
        dtc_spur.main(["--workdir", str(tmp_path), "--corner", "tt"])
    assert capsys.readouterr().out == ""


def test_garbled_log_prints_nothing(model, monkeypatch, tmp_path, capsys):
    texts = logs()
    texts["dtc"] = texts["dtc"].replace("range_ps = 767.25", "range_ps = 767.25e")
    fake_decks(monkeypatch, texts)
    with pytest.raises(BenchError, match="range_ps"):
        dtc_spur.main(["--workdir", str(tmp_path), "--corner", "tt"])
    assert capsys.readouterr().out == ""
