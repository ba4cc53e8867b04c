import pytest

from model import bands
from model.figures import ModelInputError, parse


def table_text(rows):
    """rows: band -> (f at 0.4 V, f at 0.9 V, f at vdd - 0.4 V)"""
    lines = []
    for band, (low, middle, high) in rows.items():
        lines += [f"f_b{band}_v400 = {low}", f"f_b{band}_v900 = {middle}", f"f_b{band}_v1400 = {high}"]
    return "\n".join(lines)


THREE = {0: (2500, 2530, 2560), 1: (2450, 2480, 2510), 2: (2400, 2430, 2460)}


def test_range_and_overlap_of_a_known_table():
    table = bands.tuning_table(parse(table_text(THREE)))
    assert bands.band_low_mhz(table) == 2400
    assert bands.band_high_mhz(table) == 2560
    assert bands.band_overlap_mhz(table) == pytest.approx(10)


@pytest.mark.parametrize("rows, worst", [
    ({0: (2500, 2530, 2560), 1: (2450, 2480, 2505), 2: (2400, 2430, 2470)}, 5),
    ({0: (2500, 2530, 2560), 1: (2465, 2480, 2510), 2: (2400, 2430, 2470)}, 5),
    ({0: (2500, 2530, 2560), 1: (2450, 2480, 2520), 2: (2400, 2430, 2458)}, 8),
])
def test_smallest_overlap_wherever_it_lies(rows, worst):
    assert bands.band_overlap_mhz(bands.tuning_table(parse(table_text(rows)))) == pytest.approx(worst)


def test_a_gap_is_a_negative_overlap():
    rows = {0: (2500, 2530, 2560), 1: (2440, 2470, 2490)}
    assert bands.band_overlap_mhz(bands.tuning_table(parse(table_text(rows)))) == pytest.approx(-10)


@pytest.mark.parametrize("rows", [
    {0: (2395, 2530, 2560), 1: (2400, 2480, 2510)},
    {0: (2400, 2530, 2560), 1: (2395, 2480, 2510)},
])
def test_lowest_and_highest_in_either_band(rows):
    table = bands.tuning_table(parse(table_text(rows)))
    assert bands.band_low_mhz(table) == 2395
    rows = {band: (low, middle, high + (7 if band else 0)) for band, (low, middle, high) in rows.items()}
    table = bands.tuning_table(parse(table_text(rows)))
    assert bands.band_high_mhz(table) == 2560


def test_bands_that_reach_a_channel():
    table = bands.tuning_table(parse(table_text(THREE)))
    assert bands.reaching_bands(table, 2455) == [1, 2]
    assert bands.reaching_bands(table, 2400) == [2]
    assert bands.reaching_bands(table, 2520) == [0]
    assert bands.covered(table) == []


def test_gain_at_the_lock_point_of_a_straight_band():
    # 60 MHz over 0.4 V to 1.4 V at vdd 1.8 V: 60 MHz/V everywhere, 2430 MHz at 0.9 V
    table = bands.tuning_table(parse(table_text({0: (2400, 2430, 2460)})))
    vtune, gain = bands.lock_point(table, 0, 2442, vdd=1.8)
    assert vtune == pytest.approx(1.1, abs=1e-6)
    assert gain == pytest.approx(60, rel=1e-6)


def test_top_level_follows_the_supply():
    # at vdd 1.71 V the top level is 1.31 V, so the upper half is steeper
    table = bands.tuning_table(parse(table_text({0: (2400, 2430, 2454)})))
    vtune, gain = bands.lock_point(table, 0, 2454, vdd=1.71)
    assert vtune == pytest.approx(1.31)


def test_ratio_and_step_of_channels():
    assert bands.ratio(2400) == (30, 0)
    assert bands.ratio(2479) == (30, 79)
    assert bands.ratio(2480) == (31, 0)
    assert bands.ratio(2483) == (31, 3)


def test_missing_entry_fails():
    text = table_text(THREE).replace("f_b1_v1400 = 2510", "")
    with pytest.raises(ModelInputError, match="f_b1_v1400"):
        bands.tuning_table(parse(text))


def test_garbled_entry_fails():
    text = table_text(THREE).replace("f_b2_v400 = 2400", "f_b2_v400 = 24o0")
    with pytest.raises(ModelInputError, match="garbled figure f_b2_v400"):
        bands.tuning_table(parse(text))


def test_missing_band_fails():
    rows = dict(THREE)
    del rows[1]
    with pytest.raises(ModelInputError, match="gaps"):
        bands.tuning_table(parse(table_text(rows)))


def test_frequency_falling_with_vtune_fails():
    with pytest.raises(ModelInputError, match="does not rise"):
        bands.tuning_table(parse(table_text({0: (2400, 2390, 2460)})))


def test_no_table_fails():
    with pytest.raises(ModelInputError, match="missing"):
        bands.tuning_table(parse("band_low_mhz = 2400"))
