"""Band table of the oscillator: coverage, overlap and gain at each channel's lock point."""
import re

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.figures import ModelInputError, need

F_REF_MHZ = 80.0
CHANNELS_MHZ = np.arange(2400, 2484)
BOTTOM_MV = 400
# the vco bench prints vdd - 0.4 V as v1400 at every corner
TOP_MV = 1400

NAME = re.compile(r"^f_b(\d+)_v(\d+)$")


def ratio(channel_mhz):
    """Integer ratio N and fractional step k of a channel, modulus 80."""
    n = int(channel_mhz // F_REF_MHZ)
    return n, int(round(channel_mhz - F_REF_MHZ * n))


def tuning_table(figures):
    """Frequencies in MHz by band and vtune level (mV as printed)."""
    table = {}
    for name in figures:
        match = NAME.match(name)
        if match:
            band, level = int(match.group(1)), int(match.group(2))
            table.setdefault(band, {})[level] = need(figures, name, "the band table")
    if not table:
        raise ModelInputError("missing figures f_b{band}_v{mV} (the band table)")
    bands = sorted(table)
    if bands != list(range(len(bands))):
        raise ModelInputError(f"band table has gaps: bands {bands}")

    # every band must carry every level that the bench prints for all bands
    common = set.intersection(*(set(levels) for levels in table.values()))
    union = set.union(*(set(levels) for levels in table.values()))
    for level in (BOTTOM_MV, TOP_MV):
        if level not in common:
            missing = [band for band in bands if level not in table[band]]
            raise ModelInputError(f"missing figure f_b{missing[0]}_v{level} (the band table)")
    for level in union - common:
        holders = [band for band in bands if level in table[band]]
        if len(holders) > 1:
            absent = [band for band in bands if level not in table[band]]
            raise ModelInputError(f"missing figure f_b{absent[0]}_v{level} (the band table)")
    for band in bands:
        levels = sorted(table[band])
        values = [table[band][level] for level in levels]
        if np.any(np.diff(values) <= 0):
            raise ModelInputError(f"band {band}: frequency does not rise with vtune {values}")
    return table


def band_range(table, band):
    return table[band][BOTTOM_MV], table[band][TOP_MV]


def band_low_mhz(table):
    return min(band_range(table, band)[0] for band in table)


def band_high_mhz(table):
    return max(band_range(table, band)[1] for band in table)


def band_overlap_mhz(table):
    """Smallest overlap of the ranges of adjacent band codes; negative for a gap."""
    if len(table) < 2:
        raise ModelInputError("band table needs two bands for an overlap")
    overlaps = []
    for band in sorted(table)[:-1]:
        low_a, high_a = band_range(table, band)
        low_b, high_b = band_range(table, band + 1)
        overlaps.append(min(high_a, high_b) - max(low_a, low_b))
    return min(overlaps)


def reaching_bands(table, channel_mhz):
    """Bands whose range over vtune 0.4 V to vdd - 0.4 V holds the channel."""
    return [band for band in sorted(table)
            if band_range(table, band)[0] <= channel_mhz <= band_range(table, band)[1]]


def vtune_of_level(level, vdd):
    return vdd - 0.4 if level == TOP_MV else level / 1000


def tuning_curve(table, band, vdd):
    """Frequency (MHz) against vtune (V) for one band, a monotone cubic."""
    levels = sorted(table[band])
    volts = np.array([vtune_of_level(level, vdd) for level in levels])
    order = np.argsort(volts)
    if np.any(np.diff(volts[order]) <= 0):
        raise ModelInputError(f"band {band}: vtune levels collide at vdd {vdd}")
    return PchipInterpolator(volts[order], np.array([table[band][level] for level in levels])[order])


def lock_point(table, band, channel_mhz, vdd):
    """vtune (V) and gain (MHz/V) where the band reaches the channel."""
    curve = tuning_curve(table, band, vdd)
    low, high = curve.x[0], curve.x[-1]
    if not curve(low) <= channel_mhz <= curve(high):
        raise ModelInputError(f"band {band} does not reach {channel_mhz} MHz")
    if channel_mhz == curve(low):
        vtune = low
    elif channel_mhz == curve(high):
        vtune = high
    else:
        vtune = brentq(lambda v: curve(v) - channel_mhz, low, high, xtol=1e-9)
    return float(vtune), float(curve(vtune, 1))


def lock_points(table, vdd, channels=CHANNELS_MHZ):
    """Every (channel, band) pair that locks: vtune and gain at the lock point."""
    points = []
    for channel in channels:
        for band in reaching_bands(table, channel):
            vtune, gain = lock_point(table, band, channel, vdd)
            points.append(dict(channel=int(channel), band=band, vtune=vtune, gain_mhz_per_v=gain))
    return points


def covered(table):
    """Channels that no band reaches."""
    return [int(channel) for channel in CHANNELS_MHZ if not reaching_bands(table, channel)]
