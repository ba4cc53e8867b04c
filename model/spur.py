"""Fractional spur after LMS trim: the DTC's own delay curve, rounding, the pump's offsets and the offset loop."""
import bisect
import math
import re

import numpy as np

from model import bands, cold_start, loop_gain, step
from model.figures import ModelInputError, need

MODULUS = 80
CODE_BITS = 10
FULL_SCALE = 2 ** CODE_BITS - 1
BANDS = 16
GAIN_FRACTION_BITS = 8
GAIN_LIMIT = 3315
LMS_RESIDUAL = 0.003
SETTLE_CYCLES = 3072
# whole periods of every residue pattern (80 cycles) and of the offset loop's two-window cycle
WINDOW_CYCLES = 5120

# offset loop as the logic runs it (LMS_STEP_RESET[11:8] is the shift)
BLEED_ZERO = 16
BLEED_TOP = 31
BLEED_FRACTION_BITS = 4
OFFSET_WINDOW = 256
OFFSET_SHIFT = 5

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


class MissingBand(ModelInputError):
    def __init__(self, band):
        super().__init__(f"the band table has no band {band}")
        self.band = band


class BandTable(dict):
    """Band table of a vco run narrowed to some of the 16 codes.

    The band search sees every code, and a band it counts that was not run fails by name.
    """

    def __iter__(self):
        return iter(range(BANDS))

    def __missing__(self, band):
        raise MissingBand(band)


def band_table(figures):
    """The bands that the figures hold, each read and checked as bands.tuning_table reads a table."""
    present = sorted({int(match.group(1)) for match in map(bands.NAME.match, figures) if match})
    if not present or present[-1] >= BANDS:
        raise ModelInputError(f"band table must hold bands 0 to {BANDS - 1}, not {present}")
    table = BandTable()
    for band in present:
        single = {f"f_b0_v{match.group(2)}": value for name, value in figures.items()
                  for match in [bands.NAME.match(name)] if match and int(match.group(1)) == band}
        try:
            table[band] = bands.tuning_table(single)[0]
        except ModelInputError as error:
            raise ModelInputError(f"band {band}: {error}".replace("f_b0_", f"f_b{band}_")) from None
    return table


def searched_bands(table, vdd, channels=bands.CHANNELS_MHZ):
    """Bands the search counts over the channels, and those of them the table lacks."""
    counted, missing = set(), set()
    for channel in channels:
        try:
            _, trials = cold_start.band_search(table, vdd, int(channel))
        except MissingBand as error:
            missing.add(error.band)
            continue
        counted.update(band for band, _ in trials)
    return counted, missing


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
        self.scale = loop_gain.pump_current(figures, vtune, vdd) / (middle * 1e-6)
        self.charges *= self.scale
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


def bleed_lsb(figures, vtune, vdd):
    """Bleed current (A) of one code at vtune, interpolated over the pump current deck's three levels."""
    levels = [0.4, 0.9, vdd - 0.4]
    currents = [need(figures, f"bleed_lsb_na_{side}", "the offset loop's step") * 1e-9 for side in ("lo", "mid", "hi")]
    if min(currents) <= 0:
        raise ModelInputError(f"bleed LSB must be positive: {currents} A")
    return float(np.interp(vtune, levels, currents))


class OffsetLoop:
    """The logic's offset loop, one lane per channel: a bleed word with 4 fractional bits,
    moved at the end of each 256-cycle window by the surplus of high signs shifted right,
    and a first-order noise shaper that sets the code each cycle to one of the two codes
    either side of the word.

    The word is held as the logic holds it, with code n at 16 n + 8. The few cycles of
    pipeline between a window's last sign and the new code are left out.
    """

    LOW = 1 << (BLEED_FRACTION_BITS - 1)
    HIGH = (BLEED_TOP << BLEED_FRACTION_BITS) + LOW

    def __init__(self, codes, shift=OFFSET_SHIFT):
        codes = np.atleast_1d(np.asarray(codes, float))
        self.word = np.clip(np.round(codes * (1 << BLEED_FRACTION_BITS)).astype(int) + self.LOW, self.LOW, self.HIGH)
        self.shift = shift
        self.dither = np.zeros(codes.size, int)
        self.high = np.zeros(codes.size, int)
        self.phase = 0

    def sign(self, high):
        """One arbiter sign a lane; the window's last one moves the word."""
        self.high += np.asarray(high, int)
        self.phase += 1
        if self.phase == OFFSET_WINDOW:
            surplus = self.high - OFFSET_WINDOW // 2
            step = np.abs(surplus) >> self.shift
            self.word = np.clip(self.word + np.where(surplus >= 0, step, -step), self.LOW, self.HIGH)
            self.high[:] = 0
            self.phase = 0

    def code(self):
        """Code of this cycle."""
        level = self.word - self.LOW
        total = self.dither + (level & 15)
        self.dither = total & 15
        return (level >> BLEED_FRACTION_BITS) + (total >> BLEED_FRACTION_BITS)


def channel_case(figures, table, delays, channel_mhz, band, gain_error, cycles):
    """Loop, pump scale, residual and exact bleed of one channel at one gain error."""
    _, k = bands.ratio(channel_mhz)
    vdd = loop_gain.supply(figures)
    loop, vtune = loop_gain.loop_at(figures, table, band, channel_mhz)
    sampled = step.SampledLoop(loop)
    pump = Pump(figures, vtune, vdd)
    if k:
        gain = gain_register(trimmed_gain(delays, channel_mhz), gain_error)
        residual = residual_ps(delays, gain, residues(k, cycles), channel_mhz) * 1e-12
        residual -= residual.mean()
    else:
        residual = np.zeros(cycles)

    # the bleed that holds the PFD's mean error at the arbiter's zero
    exact = -float(np.mean(pump(pump.lock_offset + residual)))
    code_charge = bleed_lsb(figures, vtune, vdd) * loop_gain.T_REF
    balance = BLEED_ZERO + exact / code_charge
    if not 0 <= balance <= BLEED_TOP:
        raise ModelInputError(f"the bleed cannot cancel {exact * 1e15:.2f} fC at {channel_mhz} MHz: "
                              f"code {balance:.1f} is out of range")
    return dict(channel=channel_mhz, k=k, transition=sampled.transition,
                drive=sampled.transition[:, 0] * sampled.charge_input[0], start=sampled.start(error=pump.lock_offset),
                pump=pump, residual=residual, exact=exact, code_charge=code_charge, balance=balance)


def run_cases(cases, shift=OFFSET_SHIFT, cycles=SETTLE_CYCLES + WINDOW_CYCLES, offset_loop=None):
    """τ of every case, each run twice side by side from the same state, and the mean code.

    The first run takes the bleed as an exact current that cancels the pump's mean charge,
    the second the offset loop's code. Every case shares the pump's curve up to its scale
    and the arbiter's zero. The mean code is the second run's over the last WINDOW_CYCLES.
    """
    count = len(cases)
    pump = cases[0]["pump"]
    transitions = np.concatenate([np.stack([case["transition"] for case in cases])] * 2)
    drives = np.concatenate([np.stack([case["drive"] for case in cases])] * 2)
    scales = np.array([case["pump"].scale for case in cases] * 2) / pump.scale
    residual = np.concatenate([np.stack([case["residual"] for case in cases])] * 2)
    exact = np.array([case["exact"] for case in cases])
    code_charge = np.array([case["code_charge"] for case in cases])
    if offset_loop is None:
        offset_loop = OffsetLoop([case["balance"] for case in cases], shift)
    state = np.concatenate([np.stack([case["start"] for case in cases])] * 2)
    tau = np.empty((2 * count, cycles))
    code_sum = np.zeros(count)
    for cycle in range(cycles):
        tau[:, cycle] = state[:, 3]
        error = state[:, 3] + residual[:, cycle]
        offset_loop.sign(error[count:] > pump.lock_offset)
        code = offset_loop.code()
        if cycle >= cycles - WINDOW_CYCLES:
            code_sum += code
        charge = pump(error) * scales + np.concatenate([exact, (code - BLEED_ZERO) * code_charge])
        state = np.einsum("cij,cj->ci", transitions, state) + drives * charge[:, None]
    return tau[:count], tau[count:], code_sum / min(cycles, WINDOW_CYCLES)


def case_levels(case, exact, looped):
    """Spur with the offset loop, the offset loop's own tone and the exact run's spur, each as (dBc, offset)."""
    oscillator_hz = case["channel"] * 1e6
    window = slice(exact.size - WINDOW_CYCLES, exact.size)
    return dict(spur=spur_dbc(looped[window], oscillator_hz),
                tone=spur_dbc(looped[window] - exact[window], oscillator_hz),
                exact=spur_dbc(exact[window], oscillator_hz) if case["k"] else (-math.inf, 0.0))


def channel_spur(figures, table, delays, channel_mhz, band, gain_error, shift=OFFSET_SHIFT):
    """Spur of one channel with the loop closed around the DTC's residual, the pump and the offset loop.

    The tone of the difference between the run with the offset loop and the run with an
    exact bleed is the offset loop's own.
    """
    cycles = SETTLE_CYCLES + WINDOW_CYCLES
    case = channel_case(figures, table, delays, channel_mhz, band, gain_error, cycles)
    exact, looped, codes = run_cases([case], shift, cycles)
    return dict(case_levels(case, exact[0], looped[0]), balance=case["balance"], mean_code=float(codes[0]),
                mean_error=float(np.mean(looped[0][-WINDOW_CYCLES:] + case["residual"][-WINDOW_CYCLES:])))


def fractional_spur(figures, table=None, channels=bands.CHANNELS_MHZ, gain_errors=(-LMS_RESIDUAL, LMS_RESIDUAL),
                    shift=OFFSET_SHIFT):
    """Worst fractional spur and worst offset-loop tone over the channels, each in the band the search picks.

    An integer channel has no residue, so it runs once, with no gain error.
    """
    table = band_table(figures) if table is None else table
    vdd = loop_gain.supply(figures)
    delays = DelayTable(figures)
    cycles = SETTLE_CYCLES + WINDOW_CYCLES
    cases, rows = [], []
    for channel in channels:
        channel = int(channel)
        band, _ = cold_start.band_search(table, vdd, channel)
        integer = bands.ratio(channel)[1] == 0
        for gain_error in (0.0,) if integer else gain_errors:
            cases.append(channel_case(figures, table, delays, channel, band, gain_error, cycles))
            rows.append(dict(channel=channel, band=band, gain_error=gain_error))
    if not cases:
        raise ModelInputError("no channel to run")
    exact, looped, codes = run_cases(cases, shift, cycles)
    for row, case, exact_tau, looped_tau, code in zip(rows, cases, exact, looped, codes):
        levels = case_levels(case, exact_tau, looped_tau)
        row.update(spur_dbc=levels["spur"][0], offset_mhz=levels["spur"][1] * loop_gain.F_REF / 1e6,
                   tone_dbc=levels["tone"][0], tone_khz=levels["tone"][1] * loop_gain.F_REF / 1e3,
                   balance=case["balance"], mean_code=float(code))
    worst = max(rows, key=lambda row: row["spur_dbc"])
    loudest = max(rows, key=lambda row: row["tone_dbc"])
    return dict(frac_spur_dbc=worst["spur_dbc"], offset_tone_dbc=loudest["tone_dbc"], worst=worst,
                worst_tone=loudest, rows=rows)
