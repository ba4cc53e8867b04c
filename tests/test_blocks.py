import numpy as np
import pytest

from benches import blocks, loop
from benches.loop import BenchError


def test_divider_margin_over_the_highest_band():
    assert blocks.divider_margin_pct(3500, 2700) == pytest.approx(29.63, abs=0.01)
    assert blocks.divider_margin_pct(2700, 3500) == pytest.approx(-22.86, abs=0.01)
    with pytest.raises(BenchError):
        blocks.divider_margin_pct(0, 2700)


def test_divider_deck_keeps_only_the_trials(tmp_path):
    text = blocks.divider_deck(tmp_path).read_text()
    assert "let phase = 1\n" in text and "let phase = 0\n" not in text
    assert "let search[0] = 3.5e9" in text and "2.84e9" not in text


def test_divider_deck_fails_when_the_deck_has_changed(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/divider.sp").write_text("* divider\nlet phase = 2\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        blocks.divider_deck(tmp_path / "run")


def test_supply_products_take_the_pushing_magnitudes():
    # ff, first core: -451 MHz/V static and 21.1 nV/rtHz give 9.5 Hz/rtHz
    vco = {"pushing_mhz_per_v": -451.0, "pushing_10mhz_mhz_per_v": -62.5}
    products = blocks.supply_products(vco, {"ripple_gain_10mhz": 0.04, "noise_nv_rthz": 21.1})
    assert products["pushing_noise_hz_rthz"] == pytest.approx(9.516, abs=0.001)
    assert products["pushing_ripple_mhz_per_v"] == pytest.approx(2.5, abs=1e-9)
    # the ripple takes the 10 MHz pushing, the noise the larger of the two, in either order
    swapped = blocks.supply_products({"pushing_mhz_per_v": -62.5, "pushing_10mhz_mhz_per_v": -451.0},
                                     {"ripple_gain_10mhz": 0.04, "noise_nv_rthz": 21.1})
    assert swapped["pushing_ripple_mhz_per_v"] == pytest.approx(18.04, abs=0.01)
    assert swapped["pushing_noise_hz_rthz"] == pytest.approx(9.516, abs=0.001)
    reworked = blocks.supply_products({"pushing_mhz_per_v": -14.0, "pushing_10mhz_mhz_per_v": -45.0},
                                      {"ripple_gain_10mhz": 0.015, "noise_nv_rthz": 13.9})
    assert reworked["pushing_noise_hz_rthz"] == pytest.approx(0.6255, abs=1e-4)


def test_supply_products_fail_on_a_missing_figure():
    with pytest.raises(BenchError):
        blocks.supply_products({"pushing_mhz_per_v": -14.0}, {"ripple_gain_10mhz": 0.04, "noise_nv_rthz": 21.1})


def fm_wave(path, deviation=100e3, carrier=2.44e9, tone=10e6):
    time = np.arange(0, 250e-9, 1 / (carrier * 40))
    phase = 2 * np.pi * carrier * time + deviation / tone * np.sin(2 * np.pi * tone * time)
    np.savetxt(path, np.column_stack([time, np.sin(phase)]))


def test_spur_figures_of_a_known_tone(tmp_path):
    fm_wave(tmp_path / "spur_wave.txt")
    figures = blocks.spur_figures(tmp_path, {"failed_measures": 0, "vreg_drift_mv": -0.1})
    assert figures["spur_deviation_khz"] == pytest.approx(100, rel=0.05)
    # 20 log10(100 kHz / 20 MHz)
    assert figures["supply_spur_dbc"] == pytest.approx(-46.02, abs=0.5)
    assert figures["spur_vreg_drift_mv"] == -0.1 and abs(figures["spur_f_drift_khz"]) < 5


def test_spur_figures_fail_without_the_deck_or_its_measures(tmp_path):
    with pytest.raises(BenchError):
        blocks.spur_figures(tmp_path, {"failed_measures": 0, "vreg_drift_mv": 0.0})
    fm_wave(tmp_path / "spur_wave.txt")
    with pytest.raises(BenchError):
        blocks.spur_figures(tmp_path, {})
    with pytest.raises(BenchError):
        blocks.spur_figures(tmp_path, {"failed_measures": 2, "vreg_drift_mv": 0.0})
    with pytest.raises(BenchError, match="vreg_drift_mv"):
        blocks.spur_figures(tmp_path, {"failed_measures": 0})
    (tmp_path / "spur_wave.txt").write_text("0 garbled\n")
    with pytest.raises(BenchError):
        blocks.spur_figures(tmp_path, {"failed_measures": 0, "vreg_drift_mv": 0.0})


def lo_points(*points):
    values = {}
    for band, level, frequency, power in points:
        values[f"f_b{band}_v{level}"] = frequency
        values[f"vdd_b{band}_v{level}_mw"] = power
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_lo_power_takes_the_largest_inside_the_channels(order):
    points = [(8, 900, 2441.0, 4.8), (6, 400, 2482.0, 5.1), (9, 1400, 2520.0, 6.0), (11, 900, 2390.0, 4.5)]
    assert blocks.lo_power(lo_points(*points[::order])) == (5.1, 2482.0)


def test_lo_power_fails_without_a_point_inside_the_channels():
    with pytest.raises(BenchError, match="inside the channels"):
        blocks.lo_power(lo_points((9, 1400, 2520.0, 6.0)))


def test_lo_power_fails_on_a_power_without_its_frequency():
    values = lo_points((8, 900, 2441.0, 4.8))
    values["vdd_b5_v900_mw"] = 5.0
    with pytest.raises(BenchError, match="f_b5_v900"):
        blocks.lo_power(values)


def test_supply_spur_deck_drives_the_lock_band_from_the_rippled_supply(tmp_path):
    text = blocks.supply_spur_deck(tmp_path, 6).read_text()
    assert "xbuf_b0 0 0 0 vdd vdd b0 " in text and "xbuf_b3 0 0 0 vdd vdd b3 " in text
    assert "xbuf_b1 sup 0 0 vdd vdd b1 " in text and "xbuf_b2 sup 0 0 vdd vdd b2 " in text
    assert "band 8" not in text


def test_supply_spur_deck_in_band_8_is_the_deck_itself(tmp_path):
    text = blocks.supply_spur_deck(tmp_path, 8).read_text()
    original = (blocks.ROOT / "benches/supply_spur.sp").read_text()
    assert text.replace("the lock band", "band 8") == original


@pytest.mark.parametrize("band", [-1, 16])
def test_supply_spur_deck_refuses_a_band_the_oscillator_lacks(tmp_path, band):
    with pytest.raises(BenchError, match="not a band"):
        blocks.supply_spur_deck(tmp_path, band)


def test_supply_spur_deck_fails_when_the_deck_has_changed(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "SPUR_BAND_LINES", ["* enable and band 9 through kit buffers\n"] * 5)
    with pytest.raises(BenchError, match="has changed"):
        blocks.supply_spur_deck(tmp_path, 6)
