import math

import numpy as np
import pytest

from benches import measure, pump_spur

F = 80e6


def ripple(amplitude, phase=0.0, cycles=3, drift=0.0, points=900, seed=3):
    """vtune near 0.9 V with a tone at 80 MHz, a harmonic, a drift and an uneven time grid."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= cycles / F / time[-1]
    value = (0.9 + amplitude * np.cos(2 * math.pi * F * time + phase)
             + 0.3e-3 * np.sin(2 * math.pi * 2 * F * time) + drift * time * F)
    return time, value


def test_tone_amplitude_known_answer():
    time, value = ripple(1e-3)
    assert pump_spur.tone_amplitude(time, value, F, 1) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_ignores_phase_and_drift():
    time, value = ripple(0.5e-3, phase=1.1, drift=2e-3)
    assert pump_spur.tone_amplitude(time, value, F, 2) == pytest.approx(0.5e-3, rel=0.01)


def test_tone_amplitude_scales_with_the_tone():
    time, small = ripple(1e-3)
    _, large = ripple(2e-3)
    ratio = pump_spur.tone_amplitude(time, large, F, 1) / pump_spur.tone_amplitude(time, small, F, 1)
    assert ratio == pytest.approx(2, rel=0.01)


def test_tone_amplitude_refuses_a_short_waveform():
    time, value = ripple(1e-3, cycles=1)
    with pytest.raises(measure.MeasureError):
        pump_spur.tone_amplitude(time, value, F, 2)


def test_tone_amplitude_refuses_values_that_are_not_finite():
    time, value = ripple(1e-3)
    value[10] = float("nan")
    with pytest.raises(measure.MeasureError):
        pump_spur.tone_amplitude(time, value, F, 1)


def test_spur_known_answer():
    # 92 MHz/V times 1 mV is 92 kHz of peak deviation, a sideband of 92 kHz / 160 MHz
    assert pump_spur.spur_dbc(92e6, 1e-3) == pytest.approx(-64.81, abs=0.01)
    assert pump_spur.spur_dbc(92e6, 2e-3) - pump_spur.spur_dbc(92e6, 1e-3) == pytest.approx(6.02, abs=0.01)


def test_spur_refuses_no_ripple():
    with pytest.raises(measure.MeasureError):
        pump_spur.spur_dbc(92e6, 0.0)


def figures(charges, up=(5.0, 5.0, 5.0), down=(5.0, 5.0, 5.0)):
    result = {}
    for level, charge, reach_up, reach_down in zip(pump_spur.LEVELS, charges, up, down):
        result[f"charge_fc_{level}"] = charge
        result[f"bleed_reach_up_fc_{level}"] = reach_up
        result[f"bleed_reach_down_fc_{level}"] = reach_down
    return result


def test_bleed_margin_holds_a_negative_charge_against_the_upward_reach():
    assert pump_spur.bleed_margin_fc(figures((-3.0, 0.0, 0.0), up=(4.0, 5.0, 5.0), down=(9.0, 9.0, 9.0))) == pytest.approx(1.0)
    assert pump_spur.bleed_margin_fc(figures((3.0, 0.0, 0.0), up=(4.0, 9.0, 9.0), down=(3.5, 9.0, 9.0))) == pytest.approx(0.5)


def test_bleed_margin_takes_the_worst_level_in_either_order():
    assert pump_spur.bleed_margin_fc(figures((-1.0, -4.0, 0.5))) == pytest.approx(1.0)
    assert pump_spur.bleed_margin_fc(figures((0.5, -4.0, -1.0))) == pytest.approx(1.0)


def test_bleed_margin_refuses_a_missing_figure():
    partial = figures((-1.0, 0.0, 1.0))
    del partial["bleed_reach_up_fc_hi"]
    with pytest.raises(measure.MeasureError):
        pump_spur.bleed_margin_fc(partial)


def test_read_figures_keeps_only_whole_figure_lines():
    text = "\n".join([
        "charge_fc_lo = -1.25",
        "pulses              =  1.09592e-15 from=  5.00000e-10 to=  4.00000e-09",
        "arbiter_offset_ps = -1.56250e-01",
        "bleed_code = nan",
        "icp_ua = 26o.1",
    ])
    assert pump_spur.read_figures(text) == {"charge_fc_lo": -1.25, "arbiter_offset_ps": -0.15625}


def test_bleed_margin_at_the_arbiter_offset_moves_the_charge_by_icp_times_skew():
    # 250 uA for 10 ps is 2.5 fC, which takes -3 fC to -0.5 fC and +1 fC to +3.5 fC
    levels = figures((-3.0, 1.0, 0.0))
    levels["icp_ua"] = 250.0
    assert pump_spur.bleed_margin_fc(levels, 10.0) == pytest.approx(1.5)
    assert pump_spur.bleed_margin_fc(levels, -10.0) == pytest.approx(-0.5)


def test_bleed_margin_at_a_skew_needs_the_pump_current():
    with pytest.raises(measure.MeasureError):
        pump_spur.bleed_margin_fc(figures((0.0, 0.0, 0.0)), 5.0)
