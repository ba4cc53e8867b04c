"""Fractional spur after LMS trim: the DTC's own delay curve, rounding and the pump's offsets."""
import bisect
import math
import re

import numpy as np

from model import bands, cold_start, loop_gain, step
from model.figures import ModelInputError, need

MODULUS = 80
CODE_BITS = 10
FULL_SCALE = 2 ** CODE_BITS - 1
GAIN_FRACTION_BITS = 8
GAIN_LIMIT = 3315
LMS_RESIDUAL = 0.003
SETTLE_CYCLES = 3000
WINDOW_CYCLES = 1600

GRID = re.compile(r"^delay_code(\d+)_ps$")


class DelayTable:
    """DTC delay (ps) against code: bit weights for the steps, the swept grid for the bow.

    The single-bit increments give each code's sum of bit weights, and the grid's
    departure from that sum is interpolated between grid codes, so the curve passes
    through every measured point.
    """

    def __init__(self, figures):
        grid = sorted((int(GRID.match(name).group(1)), need(figures, name, "the DTC delay table"))
                      for name in figures if GRID.match(name))
        if len(grid) < 3:
            raise ModelInputError("missing figures delay_code{code}_ps (the DTC delay table)")
        codes = np.array([code for code, _ in grid])
        delays = np.array([delay for _, delay in grid])
        if codes[0] != 0 or codes[-1] != FULL_SCALE:
            raise ModelInputError(f"DTC delay table must run from code 0 to {FULL_SCALE}")
        if np.any(np.diff(delays) <= 0):
            raise ModelInputError("DTC delay does not rise with code")
        self.bits = np.array([need(figures, f"bit_ps_{bit}", "the DTC bit weights") for bit in range(CODE_BITS)])
        if np.any(self.bits <= 0):
            raise ModelInputError(f"DTC bit weights must be positive: {self.bits}")
        self.codes = codes
        self.offset = delays[0]
        self.departure = delays - self.offset - self.bit_sum(codes)

    def bit_sum(self, code):
        code = np.asarray(code, int)
        return ((code[..., None] >> np.arange(CODE_BITS)) & 1) @ self.bits

    def __call__(self, code):
        code = np.asarray(code, int)
        if np.any((code < 0) | (code > FULL_SCALE)):
            raise ModelInputError("DTC code out of range")
        return self.offset + self.bit_sum(code) + np.interp(code, self.codes, self.departure)

    def lsb_ps(self):
        """Least-squares slope over the grid."""
        return float(np.polyfit(self.codes, self(self.codes), 1)[0])


def residues(step_k, cycles):
    """Accumulator after each add, from zero."""
    return (np.arange(1, cycles + 1) * step_k) % MODULUS


def trimmed_gain(table, channel_mhz):
    """Gain (codes per residue) that leaves no residue-proportional error over the codes in use.

    This is where the LMS settles: its update correlates the error with the residue, so
    it stops once the least-squares slope of the residual against the residue is zero.
    """
    period_ps = 1e6 / channel_mhz
    every = np.arange(MODULUS)
    gain = period_ps / MODULUS / table.lsb_ps()
    for _ in range(3):
        codes = gain * every
        error = table(np.floor(codes).astype(int)) + (codes % 1) * table.lsb_ps() - table(0) \
            - every / MODULUS * period_ps
        slope = np.polyfit(every, error, 1)[0]
        gain -= slope / table.lsb_ps()
    return gain


def gain_register(gain, error=0.0):
    """Gain as the register holds it, 8 fractional bits and capped, with the LMS's residual error."""
    word = round(gain * (1 + error) * 2 ** GAIN_FRACTION_BITS)
    return min(word, GAIN_LIMIT) / 2 ** GAIN_FRACTION_BITS


def residual_ps(table, gain, residue, channel_mhz):
    """Time error (ps) the DTC leaves at the PFD: its delay less the residue's share of a period.

    Positive means the divider edge arrives late.
    """
    code = np.minimum(np.floor(gain * np.asarray(residue) + 0.5).astype(int), FULL_SCALE)
    return table(code) - table(0) - np.asarray(residue) / MODULUS * 1e6 / channel_mhz


def spur_dbc(tau_seconds, oscillator_hz):
    """Largest tone of a phase sequence (seconds, one sample a reference cycle) in dBc.

    The window must hold whole periods of every tone. Returns the level and the tone's
    offset as a share of the reference frequency.
    """
    tau = np.asarray(tau_seconds, float)
    if tau.ndim != 1 or tau.size < 4 or not np.all(np.isfinite(tau)):
        raise ModelInputError("phase sequence must be one finite row of at least four samples")
    if not oscillator_hz > 0:
        raise ModelInputError("oscillator frequency must be positive")
    spectrum = np.fft.rfft(tau - tau.mean()) / tau.size
    amplitude = 2 * np.abs(spectrum)
    if tau.size % 2 == 0:
        amplitude[-1] /= 2
    amplitude[0] = 0.0
    index = int(np.argmax(amplitude))
    peak = amplitude[index] * 2 * math.pi * oscillator_hz
    if peak == 0:
        return -math.inf, 0.0
    return 20 * math.log10(peak / 2), index / tau.size


class Pump:
    """Net charge against the PFD time error, through the pump bench's skew points.

    The bench's charge is taken at mid-range vtune and scaled by the static current at
    the lock point. A positive error (divider late) gives a positive charge.
    """

    SKEWS_PS = (-100, -10, 0, 10, 100)

    def __init__(self, figures, vtune, vdd):
        names = [f"charge_fc_{'m' if skew < 0 else 'p' if skew > 0 else ''}{abs(skew)}" for skew in self.SKEWS_PS]
        self.skews = np.array(self.SKEWS_PS) * 1e-12
        self.charges = np.array([need(figures, name, "the pump's charge curve") for name in names]) * 1e-15
        if np.any(np.diff(self.charges) <= 0):
            raise ModelInputError(f"pump charge does not rise with the divider's lag: {self.charges}")
        middle = (need(figures, "icp_up_ua_mid", "the pump") + need(figures, "icp_dn_ua_mid", "the pump")) / 2
        self.charges *= loop_gain.pump_current(figures, vtune, vdd) / (middle * 1e-6)
        self.lock_offset = need(figures, "arbiter_offset_ps", "the lock point") * 1e-12
        self.knots, self.levels = self.skews.tolist(), self.charges.tolist()

    def __call__(self, error):
        inner = np.interp(error, self.skews, self.charges)
        # beyond the bench's skews the charge grows at the outer segments' slope
        low = (self.charges[1] - self.charges[0]) / (self.skews[1] - self.skews[0])
        high = (self.charges[-1] - self.charges[-2]) / (self.skews[-1] - self.skews[-2])
        return np.where(error < self.skews[0], self.charges[0] + low * (error - self.skews[0]),
                        np.where(error > self.skews[-1], self.charges[-1] + high * (error - self.skews[-1]), inner))

    def at(self, error):
        """The same for one float, with no array overhead, for the cycle loop."""
        index = min(max(bisect.bisect_right(self.knots, error) - 1, 0), len(self.knots) - 2)
        left, right = self.knots[index], self.knots[index + 1]
        return self.levels[index] + (self.levels[index + 1] - self.levels[index]) * (error - left) / (right - left)


def channel_spur(figures, table, delays, channel_mhz, band, gain_error):
    """Spur of one channel with the loop closed around the DTC's residual and the pump."""
    _, k = bands.ratio(channel_mhz)
    if k == 0:
        return -math.inf, 0.0
    vdd = loop_gain.supply(figures)
    loop, vtune = loop_gain.loop_at(figures, table, band, channel_mhz)
    sampled = step.SampledLoop(loop)
    pump = Pump(figures, vtune, vdd)
    cycles = SETTLE_CYCLES + WINDOW_CYCLES
    gain = gain_register(trimmed_gain(delays, channel_mhz), gain_error)
    residual = residual_ps(delays, gain, residues(k, cycles), channel_mhz) * 1e-12
    residual -= residual.mean()

    # The offset loop's bleed holds the PFD's mean error at the arbiter's zero.
    bleed = -np.mean(pump(pump.lock_offset + residual))
    state = sampled.start(error=pump.lock_offset)
    tau = np.empty(cycles)
    for cycle in range(cycles):
        tau[cycle] = state[3]
        charge = pump.at(state[3] + residual[cycle]) + bleed
        state = sampled.transition @ (state + sampled.charge_input * charge)
    return spur_dbc(tau[SETTLE_CYCLES:], channel_mhz * 1e6)


def fractional_spur(figures, table=None, channels=bands.CHANNELS_MHZ, gain_errors=(-LMS_RESIDUAL, LMS_RESIDUAL)):
    """Worst fractional spur over the channels, each in the band the search picks."""
    table = bands.tuning_table(figures) if table is None else table
    vdd = loop_gain.supply(figures)
    delays = DelayTable(figures)
    rows = []
    for channel in channels:
        band, _ = cold_start.band_search(table, vdd, int(channel))
        for gain_error in gain_errors:
            level, offset = channel_spur(figures, table, delays, int(channel), band, gain_error)
            rows.append(dict(channel=int(channel), band=band, gain_error=gain_error,
                             spur_dbc=level, offset_mhz=offset * loop_gain.F_REF / 1e6))
    worst = max(rows, key=lambda row: row["spur_dbc"])
    return dict(frac_spur_dbc=worst["spur_dbc"], worst=worst, rows=rows)
