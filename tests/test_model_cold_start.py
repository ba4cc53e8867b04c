import pytest

from model import bands, cold_start
from model.figures import ModelInputError, parse

SUPPORT = ("vdd = 1.8\nfilter_c1_pf = 0.8\nfilter_r2_kohm = 14\nfilter_c2_pf = 30\nfilter_r3_kohm = 1\n"
           + "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\n" for side in ("lo", "mid", "hi")))


def ladder(gain=80.0, spacing=24.0):
    """16 straight bands, band b centred at 2560 - spacing b MHz at 0.9 V."""
    lines = []
    for band in range(16):
        middle = 2560 - spacing * band
        for level, volts in ((400, 0.4), (900, 0.9), (1400, 1.4)):
            lines.append(f"f_b{band}_v{level} = {middle + gain * (volts - 0.9)}")
        lines.append(f"cvtune_b{band}_ff = 600")
    return "\n".join(lines) + "\n"


def test_divider_count():
    # 2440 MHz over 30 and 80 MHz: 1.01667 edges a reference cycle, 260.27 in 256
    assert cold_start.divider_count(2440, 30, 256) == 260
    assert cold_start.divider_count(2400, 30, 256) == 256
    assert cold_start.divider_count(2399.9, 30, 256) == 255


def test_band_search_counts_and_choice():
    figures = parse(ladder() + SUPPORT)
    table = bands.tuning_table(figures)
    band, counted = cold_start.band_search(table, 1.8, 2440)
    assert counted == [(8, 252), (4, 262), (6, 257), (5, 260), (5, 260)]
    assert band == 5


def test_band_search_keeps_the_nearer_neighbour():
    table = bands.tuning_table(parse(ladder() + SUPPORT))
    # 2450 MHz: band 5 counts 260 and band 4 counts 262 against a target of 261.3
    band, counted = cold_start.band_search(table, 1.8, 2450)
    assert band == 4
    band, counted = cold_start.band_search(table, 1.8, 2443)
    assert band == 5
    assert len(counted) == 5


def test_time_is_wait_search_and_acquisition():
    figures = parse(ladder() + SUPPORT)
    row = cold_start.channel_start(figures, bands.tuning_table(figures), 2452)
    # 320 cycles of settling and five counts of 258 cycles: 20.125 us
    assert row["cold_start_us"] - row["acquisition_us"] == pytest.approx(20.125)
    assert 0.5 < row["acquisition_us"] < 15


@pytest.mark.parametrize("channels", [(2401, 2452, 2440), (2440, 2452, 2401)])
def test_worst_channel_in_either_order(channels):
    figures = parse(ladder() + SUPPORT)
    result = cold_start.cold_start(figures, channels=channels)
    times = {row["channel"]: row["cold_start_us"] for row in result["rows"]}
    assert result["cold_start_us"] == max(times.values())
    assert result["worst"]["channel"] == max(times, key=times.get)


def test_larger_offset_takes_longer():
    figures = parse(ladder() + SUPPORT)
    table = bands.tuning_table(figures)
    sequence = cold_start.Sequence(start_phases=(0.0,))
    near = cold_start.channel_start(figures, table, 2440, sequence)
    far = cold_start.channel_start(figures, table, 2451, sequence)
    assert abs(near["offset_mhz"]) < 0.5 and abs(far["offset_mhz"]) > 10
    assert far["acquisition_us"] > near["acquisition_us"]


def test_band_too_narrow_to_reach_fails():
    figures = parse(ladder(gain=10.0) + SUPPORT)
    with pytest.raises(cold_start.ColdStartError, match="2452"):
        cold_start.channel_start(figures, bands.tuning_table(figures), 2452)


def test_settling_wait_shorter_than_the_ldo_fails():
    figures = parse(ladder() + SUPPORT + "startup_us = 4.5\n")
    with pytest.raises(cold_start.ColdStartError, match="start-up"):
        cold_start.cold_start(figures, channels=(2440,))


def test_missing_vtune_load_fails():
    figures = parse(ladder().replace("cvtune_b5_ff = 600", "") + SUPPORT)
    with pytest.raises(ModelInputError, match="cvtune_b5_ff"):
        cold_start.channel_start(figures, bands.tuning_table(figures), 2440)
