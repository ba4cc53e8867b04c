import math

import numpy as np
import pytest

from model import bands, loop_gain, spur, step
from model.figures import ModelInputError, parse

PERIOD_PS = 1e6 / 2440
SUPPORT = ("vdd = 1.8\nfilter_c1_pf = 0.8\nfilter_r2_kohm = 14\nfilter_c2_pf = 30\nfilter_r3_kohm = 1\n"
           + "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\n" for side in ("lo", "mid", "hi")))
LINEAR_PUMP = "charge_fc_m100 = -26\ncharge_fc_m10 = -2.6\ncharge_fc_0 = 0\ncharge_fc_p10 = 2.6\ncharge_fc_p100 = 26\n"
# 16 straight bands of 80 MHz/V, band b centred at 2560 - 24 b MHz at 0.9 V
LADDER = "".join(f"f_b{band}_v{level} = {2560 - 24 * band + 80 * (volts - 0.9)}\n"
                 for band in range(16) for level, volts in ((400, 0.4), (900, 0.9), (1400, 1.4))) \
    + "".join(f"cvtune_b{band}_ff = 600\n" for band in range(16))


def linear_dtc(lsb=0.75, bow=0.0, bits=None):
    """A 10-bit DTC of the given step, with an optional parabolic bow (ps at mid-scale)."""
    lines = []
    for code in list(range(0, 1024, 32)) + [1023]:
        x = code / 1023
        lines.append(f"delay_code{code}_ps = {600 + lsb * code + 4 * bow * x * (1 - x)}")
    for bit in range(10):
        weight = lsb * 2 ** bit if bits is None else bits[bit]
        lines.append(f"bit_ps_{bit} = {weight}")
    return "\n".join(lines) + "\n"


def test_tone_level():
    # 1 ps of phase at 2.44 GHz: pi * 2.44e9 * 1e-12 = 7.665e-3, -42.31 dBc
    n = np.arange(800)
    tau = 1e-12 * np.cos(2 * math.pi * n * 3 / 80 + 0.4)
    level, offset = spur.spur_dbc(tau, 2.44e9)
    assert level == pytest.approx(-42.31, abs=0.01)
    assert offset == pytest.approx(3 / 80)
    doubled, _ = spur.spur_dbc(2 * tau + 5e-12, 2.44e9)
    assert doubled - level == pytest.approx(6.02, abs=0.01)


def test_largest_of_two_tones_in_either_order():
    n = np.arange(800)
    low = 1e-12 * np.sin(2 * math.pi * n / 80)
    high = 0.5e-12 * np.sin(2 * math.pi * n * 7 / 80)
    assert spur.spur_dbc(low + high, 2.44e9)[1] == pytest.approx(1 / 80)
    assert spur.spur_dbc(0.5 * low + 2 * high, 2.44e9)[1] == pytest.approx(7 / 80)


def test_tone_at_half_the_reference():
    tau = 1e-12 * (-1.0) ** np.arange(160)
    level, offset = spur.spur_dbc(tau, 2.44e9)
    assert offset == 0.5
    assert level == pytest.approx(-42.31, abs=0.01)


def test_garbled_phase_fails():
    with pytest.raises(ModelInputError):
        spur.spur_dbc([0.0, np.nan, 1e-12, 0.0], 2.44e9)
    with pytest.raises(ModelInputError):
        spur.spur_dbc([0.0, 1e-12], 2.44e9)


def test_residual_sign_of_a_gain_error():
    table = spur.DelayTable(parse(linear_dtc()))
    ideal = PERIOD_PS / 80 / 0.75
    residue = np.arange(80)
    high = spur.residual_ps(table, ideal * 1.01, residue, 2440)
    # a DTC gain 1 % high delays the edge too far: the divider arrives late
    assert high[79] == pytest.approx(0.01 * 79 / 80 * PERIOD_PS, abs=0.4)
    assert high[79] > 0
    low = spur.residual_ps(table, ideal * 0.99, residue, 2440)
    assert low[79] == pytest.approx(-0.01 * 79 / 80 * PERIOD_PS, abs=0.4)


def test_delay_table_passes_every_measured_point():
    bits = [0.74, 1.5, 3.0, 6.1, 11.9, 24.0, 48.1, 95.8, 192.3, 383.9]
    figures = parse(linear_dtc(bits=bits, bow=1.5))
    table = spur.DelayTable(figures)
    for code in (0, 32, 512, 1023):
        assert table(code) == pytest.approx(figures[f"delay_code{code}_ps"])
    # a single low bit carries its own weight
    assert table(1) - table(0) == pytest.approx(0.74, abs=0.05)
    assert table(4) - table(0) == pytest.approx(3.0, abs=0.05)


def test_trimmed_gain_of_a_straight_dtc():
    table = spur.DelayTable(parse(linear_dtc()))
    assert spur.trimmed_gain(table, 2440) == pytest.approx(PERIOD_PS / 80 / 0.75, rel=1e-4)


def test_gain_register_rounds_and_caps():
    assert spur.gain_register(6.849) == 1753 / 256
    assert spur.gain_register(20.0) == 3315 / 256
    assert spur.gain_register(6.849, 0.003) > spur.gain_register(6.849)


def test_repeats_are_not_grid_points():
    text = linear_dtc() + "delay_code0_repeat1_ps = 900\ndelay_code1023_repeat2_ps = 100\n"
    table = spur.DelayTable(parse(text))
    assert table(0) == pytest.approx(600)
    assert table(1023) == pytest.approx(600 + 0.75 * 1023)


def test_missing_bit_fails():
    text = linear_dtc().replace("bit_ps_3 = ", "bit_ps_x = ")
    with pytest.raises(ModelInputError, match="bit_ps_3"):
        spur.DelayTable(parse(text))


def test_garbled_delay_fails():
    text = linear_dtc().replace("delay_code64_ps = ", "delay_code64_ps = x")
    with pytest.raises(ModelInputError, match="delay_code64_ps"):
        spur.DelayTable(parse(text))


def test_falling_delay_fails():
    text = linear_dtc(lsb=-0.75)
    with pytest.raises(ModelInputError, match="rise"):
        spur.DelayTable(parse(text))


def test_residues_of_a_channel():
    assert list(spur.residues(40, 4)) == [40, 0, 40, 0]
    assert list(spur.residues(79, 3)) == [79, 78, 77]


def test_closed_loop_shapes_the_residual():
    figures = parse(linear_dtc() + LADDER + SUPPORT + LINEAR_PUMP + "arbiter_offset_ps = 30\n")
    table = bands.tuning_table(figures)
    delays = spur.DelayTable(figures)
    level, offset = spur.channel_spur(figures, table, delays, 2401, 7, 0.01)

    # the same in the frequency domain: residual harmonics through c (zI - M)^-1 Phi B Icp
    loop, _ = loop_gain.loop_at(figures, table, 7, 2401)
    sampled = step.SampledLoop(loop)
    c = np.array([0.0, 0.0, 0.0, 1.0])
    drive = sampled.transition @ sampled.charge_input * loop.icp
    feedback = sampled.transition @ (np.eye(4) + np.outer(sampled.charge_input * loop.icp, c))
    gain = spur.gain_register(spur.trimmed_gain(delays, 2401), 0.01)
    residual = spur.residual_ps(delays, gain, spur.residues(1, 80), 2401) * 1e-12
    harmonics = np.fft.rfft(residual) / 80 * 2
    levels = []
    for index in range(1, 40):
        z = np.exp(2j * np.pi * index / 80)
        shaped = c @ np.linalg.solve(z * np.eye(4) - feedback, drive)
        levels.append(20 * np.log10(np.pi * 2401e6 * abs(harmonics[index] * shaped)))
    assert level == pytest.approx(max(levels), abs=0.05)
    assert offset == pytest.approx((int(np.argmax(levels)) + 1) / 80)


def test_pump_charge_curve():
    text = SUPPORT.replace("icp_up_ua_hi = 260", "icp_up_ua_hi = 240").replace("icp_dn_ua_hi = 260", "icp_dn_ua_hi = 240") \
        + "charge_fc_m100 = -28\ncharge_fc_m10 = -2.8\ncharge_fc_0 = -0.3\ncharge_fc_p10 = 2.2\ncharge_fc_p100 = 27\n" \
        + "arbiter_offset_ps = -0.5\n"
    pump = spur.Pump(parse(text), 0.9, 1.8)
    assert pump(np.array([0.0, 5e-12, -5e-12])) == pytest.approx([-0.3e-15, 0.95e-15, -1.55e-15])
    assert pump(200e-12) == pytest.approx(27e-15 + 100 * 24.8 / 90 * 1e-15)
    assert pump.lock_offset == pytest.approx(-0.5e-12)
    for error in (-250e-12, -100e-12, -37e-12, 0.0, 4e-12, 100e-12, 180e-12):
        assert pump.at(error) == pytest.approx(float(pump(error)), rel=1e-12, abs=1e-24)
    # at vdd - 0.4 V the static current is 240 uA against 260 uA at mid-range
    assert spur.Pump(parse(text), 1.4, 1.8)(5e-12) == pytest.approx(0.95e-15 * 240 / 260)


def test_pump_charge_falling_with_lag_fails():
    text = SUPPORT + "charge_fc_m100 = 28\ncharge_fc_m10 = 2.8\ncharge_fc_0 = 0\ncharge_fc_p10 = -2.8\n" \
        + "charge_fc_p100 = -28\narbiter_offset_ps = 0\n"
    with pytest.raises(ModelInputError, match="rise"):
        spur.Pump(parse(text), 0.9, 1.8)


def test_pump_charge_missing_fails():
    text = SUPPORT + "charge_fc_m100 = -28\ncharge_fc_m10 = -2.8\ncharge_fc_p10 = 2.8\n" \
        + "charge_fc_p100 = 28\narbiter_offset_ps = 0\n"
    with pytest.raises(ModelInputError, match="charge_fc_0"):
        spur.Pump(parse(text), 0.9, 1.8)
