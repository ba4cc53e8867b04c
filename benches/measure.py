"""Edge times and loop figures from ngspice waveform tables.

Every function raises MeasureError on input it cannot read or judge, so a
bench never turns a broken run into a figure.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file with the given number of signals.

    wrdata writes a time column before every signal, so a row holds
    2 * columns numbers. Returns time and an array of shape (columns, rows).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes backwards")
    # ngspice repeats a time point at some breakpoints; keep the later sample
    keep = np.append(step > 0, True)
    return time[keep], data[keep][:, 1::2].T


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def pair_errors(reference_edges, divider_edges, period):
    """Time error of each reference edge: the nearest divider edge minus the reference edge.

    A reference edge with no divider edge within half a period is an error,
    because the loop is then not locked and the pairing means nothing.
    """
    reference_edges = np.asarray(reference_edges, float)
    divider_edges = np.asarray(divider_edges, float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for edge in reference_edges:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no divider edge within half a period of {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def settle_khz(errors, reference_period, oscillator_hz, window=16):
    """Frequency error from the drift of the mean time error over the last two windows.

    A divider that runs fast arrives earlier each cycle, so the drift per
    cycle over the reference period is the fractional frequency error.
    """
    errors = np.asarray(errors, float)
    if errors.size < 2 * window:
        raise MeasureError(f"{errors.size} cycles, need {2 * window}")
    earlier = errors[-2 * window:-window].mean()
    later = errors[-window:].mean()
    drift = (later - earlier) / window
    return abs(drift / reference_period) * oscillator_hz / 1e3


def cycle_counts(oscillator_edges, divider_edges):
    """Oscillator edges in each interval between consecutive divider edges."""
    oscillator_edges = np.sort(np.asarray(oscillator_edges, float))
    divider_edges = np.asarray(divider_edges, float)
    if divider_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if oscillator_edges.size == 0 or oscillator_edges[0] > divider_edges[0]:
        raise MeasureError("oscillator edges do not start before the first divider edge")
    if oscillator_edges[-1] < divider_edges[-1]:
        raise MeasureError("oscillator edges end before the last divider edge")
    start = np.searchsorted(oscillator_edges, divider_edges[:-1], side="right")
    stop = np.searchsorted(oscillator_edges, divider_edges[1:], side="right")
    return stop - start


def count_errors(counts, commanded):
    """Divider cycles whose oscillator count differs from the commanded ratio."""
    counts = np.asarray(counts, int)
    commanded = np.asarray(commanded, int)
    if counts.shape != commanded.shape or counts.size == 0:
        raise MeasureError("counts and commanded ratios differ in length")
    return int(np.sum(counts != commanded))


def cycle_charges(time, current, reference_edges, period):
    """Net charge of a current over each reference cycle, centred on its edge."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    result = []
    for edge in reference_edges:
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"cycle at {edge:.4e} s lies outside the waveform")
        result.append(np.interp(stop, time, charge) - np.interp(start, time, charge))
    return np.array(result)


def sign_errors(errors, charges, threshold=5e-12):
    """Cycles with a time error over the threshold whose net charge has the wrong sign.

    A divider edge later than the reference (positive error) must give a
    positive charge into the filter, which raises vtune and the frequency.
    """
    errors = np.asarray(errors, float)
    charges = np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("errors and charges differ in length")
    judged = np.abs(errors) > threshold
    wrong = judged & (np.sign(charges) != np.sign(errors))
    return int(np.sum(wrong))


def average_power(time, current, supply):
    """Mean power drawn from a supply whose source current is given (ngspice sign)."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("empty time span")
    energy = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
    return -energy / span * supply


def time_above(time, value, level, start, stop):
    """Time that value spends above level from start to stop, edges linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no waveform over {start:.4e} to {stop:.4e} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    above = np.interp(grid, time, value) - level
    total = 0.0
    for t0, t1, v0, v1 in zip(grid[:-1], grid[1:], above[:-1], above[1:]):
        if v0 >= 0 and v1 >= 0:
            total += t1 - t0
        elif v0 > 0 or v1 > 0:
            share = max(v0, v1) / abs(v1 - v0)
            total += share * (t1 - t0)
    return total


def oscillator_offset(time, tank, start, stop, channel_hz):
    """Mean frequency of a differential tank over start to stop, less the channel.

    The rising zero crossings in the window are fitted with a line against their count,
    so the slope is the mean period. The DTC and the residue never touch the tank, so
    unlike the PFD errors this reading holds no residue pattern.
    """
    if not stop > start:
        raise MeasureError("empty window for the oscillator's frequency")
    edges = crossings(time, tank, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise MeasureError(f"{edges.size} oscillator crossings from {start:.4e} to {stop:.4e} s")
    if edges[-1] - edges[0] < 0.8 * (stop - start):
        raise MeasureError("the oscillator's crossings do not cover the window")
    periods = np.diff(edges)
    if np.max(periods) > 1.5 * np.median(periods):
        raise MeasureError("the oscillator misses crossings in the window")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1 / period - channel_hz


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform from start to stop."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no waveform over {start:.4e} to {stop:.4e} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def oscillator_drift(time, tank, bounds, vtune=None, gain=None, fitted_span=2e-3):
    """The tank's own frequency drift (Hz/s) over the windows between consecutive bounds.

    Each window's frequency is read from its rising zero crossings as oscillator_offset
    reads it. Given vtune and the oscillator's gain (Hz/V), the share that follows each
    window's mean vtune is taken out first, so a loop that tunes the oscillator does not
    read as drift. Where the window means of vtune span at least fitted_span, the gain is
    fitted with the drift, because in the loop it lies a few percent under the tuning
    curve's and a step's correction would otherwise leave part of itself behind.
    """
    time = np.asarray(time, float)
    tank = np.asarray(tank, float)
    bounds = np.asarray(bounds, float)
    if bounds.ndim != 1 or bounds.size < 4 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("the drift needs at least three ordered windows")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank))):
        raise MeasureError("the tank waveform holds values that are not finite")
    middles = (bounds[:-1] + bounds[1:]) / 2
    frequencies = np.array([oscillator_offset(time, tank, start, stop, 0.0)
                            for start, stop in zip(bounds[:-1], bounds[1:])])
    middles = middles - middles.mean()
    if vtune is None:
        return float(np.polyfit(middles, frequencies, 1)[0])
    if gain is None or not gain > 0:
        raise MeasureError("vtune needs the oscillator's gain")
    tuning = np.array([mean_over(time, vtune, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])
    tuning = tuning - tuning.mean()
    if np.ptp(tuning) < fitted_span:
        return float(np.polyfit(middles, frequencies - gain * tuning, 1)[0])
    basis = np.column_stack([np.ones_like(middles), middles, tuning])
    coefficients = np.linalg.lstsq(basis, frequencies, rcond=None)[0]
    return float(coefficients[1])


def logic_edges(time, value, low, high, rising=True):
    """Edges of a logic signal that swings from under low to over high (or back).

    The edge time is the last crossing of the middle level before the far threshold, so a
    signal that stalls between the thresholds gives no edge.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if not low < high:
        raise MeasureError("the low threshold must lie under the high one")
    level = np.where(value < low, -1, np.where(value > high, 1, 0))
    settled = np.nonzero(level)[0]
    if settled.size < 2:
        return np.array([])
    states = level[settled]
    turn = np.nonzero(states[1:] != states[:-1])[0]
    wanted = 1 if rising else -1
    middle = (low + high) / 2
    edges = []
    for index in turn:
        if states[index + 1] != wanted:
            continue
        first, last = settled[index], settled[index + 1]
        found = crossings(time[first:last + 1], value[first:last + 1], middle, rising)
        edges.append(found[-1])
    return np.array(edges)


def cycle_peaks(time, value, edges):
    """Largest value of a waveform in each interval between consecutive edges."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    edges = np.asarray(edges, float)
    if time.shape != value.shape or edges.size < 2:
        raise MeasureError("the peaks need a waveform and at least two edges")
    index = np.searchsorted(time, edges)
    return np.array([value[start:max(stop, start + 1)].max() for start, stop in zip(index[:-1], index[1:])])


def running_start(time, tank, share=0.9, tail=0.2):
    """First rising zero crossing of a tank after which every cycle's peak stays above share
    of its running peak, the median peak over the last tail of the record.

    A tank whose median peak over the tail before that is still under share of it fails.
    """
    edges = crossings(time, tank, 0.0, rising=True)
    if edges.size < 20:
        raise MeasureError(f"{edges.size} tank cycles, too few to find its running swing")
    peaks = cycle_peaks(time, tank, edges)
    tail = int(tail * peaks.size)
    running = np.median(peaks[-tail:])
    if not running > 0:
        raise MeasureError("the tank does not swing")
    if np.median(peaks[-2 * tail:-tail]) < share * running:
        raise MeasureError("the tank's swing is still rising at the end of the record")
    low = np.nonzero(peaks < share * running)[0]
    if low.size == 0:
        return edges[0], running
    return edges[low[-1] + 1], running


def mean_delay(delays, period):
    """Mean of delays taken modulo period, on the circle, so that delays either side of a
    whole period average to it rather than to half a period."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(delays, float) / period)))
    return (angle / (2 * np.pi)) % 1.0 * period


def follower_misses(reference_edges, follower_edges, start, stop):
    """Reference cycles from start to stop without exactly one follower edge.

    Each cycle is shifted by the follower's mean delay less half a period, so the
    follower's edge is expected in the middle of it. A follower with no edge at all in the
    window misses every cycle.
    """
    reference_edges = np.sort(np.asarray(reference_edges, float))
    follower_edges = np.sort(np.asarray(follower_edges, float))
    inside = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} reference edges from {start:.4e} to {stop:.4e} s")
    period = np.median(np.diff(inside))
    cycles = inside.size - 1
    seen = follower_edges[(follower_edges >= inside[0]) & (follower_edges < inside[-1])]
    if seen.size == 0:
        return cycles
    before = reference_edges[np.searchsorted(reference_edges, seen, side="right") - 1]
    delay = mean_delay(seen - before, period) - period / 2
    counts = np.histogram(follower_edges, bins=inside + delay)[0]
    return int(np.sum(counts != 1))


def duty_cycles(rising, falling):
    """High time over period of each cycle that a rising edge opens and the next one closes."""
    rising = np.sort(np.asarray(rising, float))
    falling = np.sort(np.asarray(falling, float))
    if rising.size < 2 or falling.size == 0:
        raise MeasureError("the duty cycle needs two rising edges and a falling one")
    duties = []
    for opening, closing in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > opening) & (falling < closing)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in the cycle at {opening:.4e} s")
        duties.append((fall[0] - opening) / (closing - opening))
    return np.array(duties)


def divider_errors(oscillator_edges, divider_edges, start, ratio, first_within):
    """Divider cycles after start that count other than ratio oscillator cycles, and missing ones.

    Every whole ratio of oscillator cycles after the last divider edge counts as one missing
    cycle, and so does every whole ratio by which the first edge comes later than first_within
    oscillator cycles after start.
    """
    oscillator_edges = np.sort(np.asarray(oscillator_edges, float))
    divider_edges = np.sort(np.asarray(divider_edges, float))
    after = oscillator_edges[oscillator_edges >= start]
    if after.size < 2 * ratio:
        raise MeasureError(f"{after.size} oscillator cycles after the start, fewer than two divider cycles")
    edges = divider_edges[(divider_edges > after[0]) & (divider_edges <= after[-1])]
    if edges.size == 0:
        return max(after.size - 1 - first_within, 0) // ratio + 1, 0

    # Count with the oscillator's edges moved half a period from the divider's, so that a
    # divider edge near an oscillator crossing cannot move a count between its two cycles.
    period = np.median(np.diff(after))
    before = after[np.searchsorted(after, edges, side="right") - 1]
    after = after + mean_delay(edges - before, period) - period / 2
    wrong = 0
    if edges.size >= 2:
        wrong = count_errors(cycle_counts(after, edges), np.full(edges.size - 1, ratio))
    leading = int(np.sum(after < edges[0]))
    trailing = int(np.sum(after > edges[-1]))
    missing = max(leading - first_within, 0) // ratio + trailing // ratio
    return wrong + missing, edges.size - 1
