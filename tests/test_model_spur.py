import math

import numpy as np
import pytest

from model import bands, cold_start, loop_gain, spur, step
from model.figures import ModelInputError, parse

PERIOD_PS = 1e6 / 2440
SUPPORT = ("vdd = 1.8\nfilter_c1_pf = 0.8\nfilter_r2_kohm = 14\nfilter_c2_pf = 30\nfilter_r3_kohm = 1\n"
           + "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\nbleed_lsb_na_{side} = 27\n"
                     for side in ("lo", "mid", "hi")))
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
    figures = parse(linear_dtc() + LADDER + SUPPORT + LINEAR_PUMP + "arbiter_offset_ps = 3\n")
    table = bands.tuning_table(figures)
    delays = spur.DelayTable(figures)
    result = spur.channel_spur(figures, table, delays, 2401, 7, 0.01)
    level, offset = result["exact"]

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
    # the offset loop's own tone is far below this one, which stays the spur
    assert result["spur"][0] == pytest.approx(level, abs=0.1)
    assert result["tone"][0] < level - 20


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


# offset loop
def test_offset_loop_word_and_dither():
    loop = spur.OffsetLoop([15.0, 15.25, 31.0])
    codes = np.array([loop.code() for _ in range(32)])
    assert list(loop.word) == [248, 252, 504]
    assert set(codes[:, 0]) == {15} and set(codes[:, 2]) == {31}
    assert set(codes[:, 1]) == {15, 16} and codes[:, 1].mean() == 15.25
    # a word beyond either end is held at it
    assert list(spur.OffsetLoop([-3.0, 40.0]).word) == [8, 504]


@pytest.mark.parametrize("shift, step", [(5, 4), (2, 32)])
def test_offset_loop_steps_by_the_surplus(shift, step):
    loop = spur.OffsetLoop([16.0], shift)
    for _ in range(256):
        loop.sign([True])
    assert loop.word[0] == 264 + step
    for _ in range(256):
        loop.sign([False])
    assert loop.word[0] == 264
    # a surplus of 12 high signs moves a shift of 5 by nothing and a shift of 2 by 3
    for index in range(256):
        loop.sign([index < 140])
    assert loop.word[0] == 264 + (12 >> shift)


class SquareBleed:
    """Codes 16 and 17 for 256 cycles each, whatever the signs."""

    def __init__(self):
        self.cycle = 0

    def sign(self, high):
        pass

    def code(self):
        self.cycle += 1
        return np.array([16 + ((self.cycle - 1) // 256) % 2])


def test_offset_tone_of_a_known_square():
    # one code of 27 nA for 3.2 us in every 6.4 us: 0.3375 fC a cycle, a 156.25 kHz square
    figures = parse(linear_dtc() + LADDER + SUPPORT + LINEAR_PUMP + "arbiter_offset_ps = 0\n")
    table = bands.tuning_table(figures)
    cycles = spur.SETTLE_CYCLES + spur.WINDOW_CYCLES
    band, _ = cold_start.band_search(table, 1.8, 2480)
    case = spur.channel_case(figures, table, spur.DelayTable(figures), 2480, band, 0.0, cycles)
    exact, looped, codes = spur.run_cases([case], cycles=cycles, offset_loop=SquareBleed())
    level, offset = spur.case_levels(case, exact[0], looped[0])["tone"]
    assert codes[0] == 16.5
    assert offset == pytest.approx(1 / 512)

    # the square's fundamental through c (zI - M)^-1 Phi b
    loop, _ = loop_gain.loop_at(figures, table, band, 2480)
    sampled = step.SampledLoop(loop)
    c = np.array([0.0, 0.0, 0.0, 1.0])
    feedback = sampled.transition @ (np.eye(4) + np.outer(sampled.charge_input * loop.icp, c))
    z = np.exp(2j * np.pi / 512)
    response = c @ np.linalg.solve(z * np.eye(4) - feedback, sampled.transition @ sampled.charge_input)
    fundamental = 2 / np.pi * 27e-9 * 12.5e-9 * abs(response)
    assert level == pytest.approx(20 * np.log10(np.pi * 2480e6 * fundamental), abs=0.1)
    # about 1.3 ps of lock point a code
    assert abs(response) * 27e-9 * 12.5e-9 == pytest.approx(1.3e-12, rel=0.15)


@pytest.mark.parametrize("channel", [2480, 2441])
def test_offset_loop_holds_the_arbiter_zero(channel):
    # +1 fC at zero skew and a 3 ps arbiter need about 1.78 fC from the bleed, code 10.7
    pump = LINEAR_PUMP.replace("charge_fc_0 = 0", "charge_fc_0 = 1").replace("m10 = -2.6", "m10 = -1.6") \
        .replace("p10 = 2.6", "p10 = 3.6")
    figures = parse(linear_dtc() + LADDER + SUPPORT + pump + "arbiter_offset_ps = 3\n")
    table = bands.tuning_table(figures)
    band, _ = cold_start.band_search(table, 1.8, channel)
    result = spur.channel_spur(figures, table, spur.DelayTable(figures), channel, band, 0.003)
    assert result["balance"] == pytest.approx(16 - 1.78e-15 / (27e-9 * 12.5e-9), abs=0.05)
    assert result["mean_code"] == pytest.approx(result["balance"], abs=0.3)
    assert result["mean_error"] == pytest.approx(3e-12, abs=0.4e-12)
    assert result["tone"][0] <= -50


def test_worst_channel_in_either_order():
    # 2400 is an integer channel, where only the offset loop's tone is left
    figures = parse(linear_dtc(bow=1.0) + LADDER + SUPPORT + LINEAR_PUMP + "arbiter_offset_ps = 0\n")
    results = [spur.fractional_spur(figures, channels=channels) for channels in ([2400, 2401], [2401, 2400])]
    for result in results:
        assert result["worst"]["channel"] == 2401
        assert result["worst_tone"]["channel"] == 2400
        assert result["frac_spur_dbc"] == max(row["spur_dbc"] for row in result["rows"])
        assert result["offset_tone_dbc"] == max(row["tone_dbc"] for row in result["rows"])
        assert result["frac_spur_dbc"] > result["offset_tone_dbc"] + 5
    assert results[0]["frac_spur_dbc"] == results[1]["frac_spur_dbc"]
    assert results[0]["offset_tone_dbc"] == results[1]["offset_tone_dbc"]

    # at the old shift of 2 the tone is the integer channel's spur, and it is counted in frac_spur_dbc
    result = spur.fractional_spur(figures, channels=[2400], shift=2)
    assert result["frac_spur_dbc"] == result["offset_tone_dbc"] > -42


@pytest.mark.parametrize("text, message", [("bleed_lsb_na_mid = 27\n", "bleed_lsb_na_mid"),
                                           ("bleed_lsb_na_hi = 27\n", "bleed_lsb_na_hi"),
                                           ("bleed_lsb_na_lo = 27\n", "rise|positive")])
def test_bleed_figure_missing_or_garbled_fails(text, message):
    replaced = {"bleed_lsb_na_mid = 27\n": "", "bleed_lsb_na_hi = 27\n": "bleed_lsb_na_hi = 27x\n",
                "bleed_lsb_na_lo = 27\n": "bleed_lsb_na_lo = -27\n"}[text]
    figures = parse(linear_dtc() + LADDER + SUPPORT.replace(text, replaced) + LINEAR_PUMP + "arbiter_offset_ps = 0\n")
    with pytest.raises(ModelInputError, match=message):
        spur.fractional_spur(figures, channels=[2480])


def test_bleed_out_of_reach_fails():
    figures = parse(linear_dtc() + LADDER + SUPPORT + LINEAR_PUMP + "arbiter_offset_ps = 30\n")
    with pytest.raises(ModelInputError, match="cannot cancel"):
        spur.fractional_spur(figures, channels=[2480])


def test_narrowed_band_table():
    figures = parse(linear_dtc() + LADDER + SUPPORT + LINEAR_PUMP + "arbiter_offset_ps = 0\n")
    full = bands.tuning_table(figures)
    searched, missing = spur.searched_bands(full, 1.8)
    assert not missing
    kept = {name: value for name, value in figures.items()
            if not any(name.startswith((f"f_b{band}_", f"cvtune_b{band}_")) for band in range(16))
            or int(name.split("_")[1].lstrip("b")) in searched}
    table = spur.band_table(kept)
    assert sorted(dict(table)) == sorted(searched) and max(table) == 15
    assert spur.searched_bands(table, 1.8) == (searched, set())
    whole = spur.fractional_spur(figures, channels=[2401, 2480])
    narrow = spur.fractional_spur(kept, channels=[2401, 2480])
    assert narrow["frac_spur_dbc"] == whole["frac_spur_dbc"]
    assert narrow["offset_tone_dbc"] == whole["offset_tone_dbc"]

    # a band the search counts that was not run fails by name
    first = min(searched)
    lacking = {name: value for name, value in kept.items() if not name.startswith(f"f_b{first}_")}
    assert first in spur.searched_bands(spur.band_table(lacking), 1.8)[1]
    with pytest.raises(ModelInputError, match=f"band {first}"):
        spur.fractional_spur(lacking)
