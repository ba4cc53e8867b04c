import math

import pytest

from model import loop_gain
from model.figures import ModelInputError, parse
from model.loop_gain import Loop, LoopFilter

FILTER = "filter_c1_pf = 0.8\nfilter_r2_kohm = 14\nfilter_c2_pf = 30\nfilter_r3_kohm = 1\n"
PUMP = "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\n" for side in ("lo", "mid", "hi"))


def test_open_loop_against_the_network_by_hand():
    c1, r2, c2, r3, c3 = 0.8e-12, 14e3, 30e-12, 1e3, 0.6e-12
    loop = Loop(icp=260e-6, kvco_hz_per_v=80e6, ratio=30.5, loop_filter=LoopFilter(c1, r2, c2, r3, c3))
    w = 2 * math.pi * 1.3e6
    s = 1j * w
    branch_c2 = r2 + 1 / (s * c2)
    branch_c3 = r3 + 1 / (s * c3)
    at_pump = 1 / (s * c1 + 1 / branch_c2 + 1 / branch_c3)
    at_vtune = at_pump / (s * c3) / branch_c3
    expected = 260e-6 * 80e6 * at_vtune / (30.5 * s) * complex(math.cos(w * 6.25e-9), -math.sin(w * 6.25e-9))
    assert loop(1.3e6) == pytest.approx(expected, rel=1e-9)


def test_crossover_and_margin_of_a_second_order_loop():
    # C1 and C3 negligible: L = Icp K (1 + s R2 C2) / (N C2 s^2) e^(-s T/2)
    # Icp K / (N C2) = 100 uA * 100 MHz/V / (25 * 40 pF) = 1e13, R2 C2 = 1 us
    # |L| = 1 at w^2 = (1e14 + sqrt(1e28 + 4e26)) / 2, so w = 1.00494e7 rad/s (1.5994 MHz)
    # margin = atan(10.0494) - w 6.25 ns = 84.317 - 3.599 = 80.72 deg
    loop = Loop(icp=100e-6, kvco_hz_per_v=100e6, ratio=25,
                loop_filter=LoopFilter(c1=1e-21, r2=25e3, c2=40e-12, r3=1e-3, c3=1e-21))
    f_c, margin = loop.crossover()
    w = math.sqrt((1e14 + math.sqrt(1e28 + 4e26)) / 2)
    assert f_c == pytest.approx(w / (2 * math.pi), rel=1e-6)
    assert f_c == pytest.approx(1.5994e6, rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(w * 1e-6)) - math.degrees(w * 6.25e-9), abs=1e-3)
    assert margin == pytest.approx(80.72, abs=0.01)


def test_sampling_delay_costs_margin():
    network = LoopFilter(0.8e-12, 14e3, 30e-12, 1e3, 0.6e-12)
    sampled = Loop(260e-6, 80e6, 30, network)
    ideal = Loop(260e-6, 80e6, 30, network, delay=0.0)
    f_c, margin = sampled.crossover()
    f_ideal, margin_ideal = ideal.crossover()
    assert f_c == pytest.approx(f_ideal)
    assert margin_ideal - margin == pytest.approx(360 * f_c * 6.25e-9, rel=1e-6)


def straight_bands(gains):
    """Bands of the given gains (MHz/V) stacked 30 MHz apart, each centred at 0.9 V."""
    lines = []
    for band, gain in enumerate(gains):
        middle = 2500 - 30 * band
        for level, volts in ((400, 0.4), (900, 0.9), (1400, 1.4)):
            lines.append(f"f_b{band}_v{level} = {middle + gain * (volts - 0.9)}")
        lines.append(f"cvtune_b{band}_ff = 600")
    return "\n".join(lines) + "\nvdd = 1.8\n"


@pytest.mark.parametrize("gains", [(60, 90, 90, 90, 90), (90, 90, 90, 90, 60)])
def test_worst_band_in_either_order(gains):
    figures = parse(straight_bands(gains) + FILTER + PUMP)
    result = loop_gain.dynamics(figures)
    slow = gains.index(60)
    assert result["rows"]["bw_min_mhz"]["band"] == slow
    assert result["rows"]["bw_min_mhz"]["ratio"] == 32
    assert result["rows"]["bw_max_mhz"]["band"] != slow
    assert result["rows"]["bw_max_mhz"]["ratio"] == 30
    low = Loop(260e-6, 60e6, 32, LoopFilter(0.8e-12, 14e3, 30e-12, 1e3, 0.6e-12)).crossover()[0]
    assert result["bw_min_mhz"] == pytest.approx(low / 1e6, rel=1e-6)


def test_pump_current_follows_vtune():
    figures = parse("icp_up_ua_lo = 250\nicp_dn_ua_lo = 270\nicp_up_ua_mid = 260\nicp_dn_ua_mid = 262\n"
                    "icp_up_ua_hi = 240\nicp_dn_ua_hi = 244\n")
    assert loop_gain.pump_current(figures, 0.4, 1.8) == pytest.approx(260e-6)
    assert loop_gain.pump_current(figures, 0.9, 1.8) == pytest.approx(261e-6)
    assert loop_gain.pump_current(figures, 1.15, 1.8) == pytest.approx(251.5e-6)


def test_missing_filter_figure_fails():
    figures = parse(straight_bands((80,) * 5) + FILTER.replace("filter_c2_pf = 30\n", "") + PUMP)
    with pytest.raises(ModelInputError, match="filter_c2_pf"):
        loop_gain.dynamics(figures)


def test_garbled_pump_figure_fails():
    figures = parse(straight_bands((80,) * 5) + FILTER + PUMP.replace("icp_dn_ua_mid = 260", "icp_dn_ua_mid = nan"))
    with pytest.raises(ModelInputError, match="icp_dn_ua_mid"):
        loop_gain.dynamics(figures)


def test_missing_supply_fails():
    figures = parse(straight_bands((80,) * 5).replace("vdd = 1.8", "") + FILTER + PUMP)
    with pytest.raises(ModelInputError, match="vdd"):
        loop_gain.dynamics(figures)
