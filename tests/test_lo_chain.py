import math

import numpy as np
import pytest

from benches import lo_chain
from benches.measure import MeasureError

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
SUPPLY = 1.71


def clock(time, duty=0.5, delay=0.0, period=PERIOD, rise=15e-12):
    phase = ((time - delay) % period) / period
    up = np.clip(phase * period / rise, 0, 1)
    down = np.clip((phase - duty) * period / rise, 0, 1)
    return SUPPLY * (up - down)


def chain(stop=150e-9, lop_duty=0.48, lon_duty=0.52, drop_div=None, ck_stuck=False, lop_stuck=False):
    """A tank that builds up over 3 ns and the waveforms of a chain that follows it."""
    time = np.arange(0, stop, PERIOD / 50)
    tank = 0.68 * np.minimum(time / 3e-9, 1.0) * np.sin(2 * math.pi * FREQUENCY * time)
    ck = np.full_like(time, SUPPLY) if ck_stuck else clock(time, delay=0.3e-9)
    lop = np.zeros_like(time) if lop_stuck else clock(time, lop_duty, delay=0.5e-9)
    lon = clock(time, lon_duty, delay=0.5e-9 + PERIOD / 2)
    pout = clock(time, delay=0.4e-9, period=4 * PERIOD)
    div = clock(time, 2 / 30, delay=7 * PERIOD + 1e-9, period=30 * PERIOD)
    if drop_div is not None:
        cycle = np.floor((time - 7 * PERIOD - 1e-9) / (30 * PERIOD))
        div[cycle == drop_div] = 0.0
    return time, np.array([tank, ck, lop, lon, pout, div])


def test_a_clean_chain_has_no_errors():
    figures = lo_chain.chain_figures(*chain(), SUPPLY)
    assert figures["tank_peak_v"] == pytest.approx(0.68, rel=5e-3)
    assert figures["f_mhz"] == pytest.approx(2400, abs=0.1)
    assert figures["divider_errors"] == 0
    assert figures["divider_cycles"] >= 10
    assert figures["ck_missed"] == 0
    assert figures["lo_missed"] == 0
    assert figures["lo_swing_min_v"] == pytest.approx(SUPPLY, abs=1e-3)
    assert figures["lo_duty_min_pct"] == pytest.approx(48, abs=0.2)
    assert figures["lo_duty_max_pct"] == pytest.approx(52, abs=0.2)


def test_duty_extremes_in_both_orders():
    first = lo_chain.chain_figures(*chain(lop_duty=0.46, lon_duty=0.54), SUPPLY)
    second = lo_chain.chain_figures(*chain(lop_duty=0.54, lon_duty=0.46), SUPPLY)
    for figures in (first, second):
        assert figures["lo_duty_min_pct"] == pytest.approx(46, abs=0.2)
        assert figures["lo_duty_max_pct"] == pytest.approx(54, abs=0.2)


def test_a_dropped_divider_edge_is_an_error():
    figures = lo_chain.chain_figures(*chain(drop_div=4), SUPPLY)
    assert figures["divider_errors"] == 1


def test_a_stuck_clock_and_lo_miss_every_cycle():
    time, waves = chain(ck_stuck=True, lop_stuck=True)
    figures = lo_chain.chain_figures(time, waves, SUPPLY)
    counted = (time[-1] - 3e-9 - lo_chain.SETTLE_S) * FREQUENCY
    assert figures["ck_missed"] == pytest.approx(counted, abs=3)
    assert figures["lo_missed"] == pytest.approx(counted, abs=3)
    assert figures["lo_swing_min_v"] < 0.01
    assert "lo_duty_min_pct" not in figures


def test_a_tank_that_never_swings_fails():
    time, waves = chain()
    waves[0] = 1e-6 * np.sin(2 * math.pi * FREQUENCY * time) * (time / time[-1])
    with pytest.raises(MeasureError):
        lo_chain.chain_figures(time, waves, SUPPLY)


def test_the_deck_takes_its_band_and_tuning():
    text = lo_chain.deck_text(7, 0.85, 120, 100)
    assert ".param band=7 vtune_lock=0.85 vpin={2*vbg} tstop=120n steps=100" in text
