"""Open loop of the charge-pump PLL: bandwidth and phase margin per band and ratio."""
import math
from dataclasses import dataclass
from functools import cached_property

import control
import numpy as np
from scipy.optimize import brentq

from model import bands
from model.figures import ModelInputError, need

F_REF = 80e6
T_REF = 1 / F_REF
RATIOS = (30, 31, 32)


@dataclass(frozen=True)
class LoopFilter:
    """C1 shunt at the pump, R2 in series with C2, R3 to vtune and C3 on vtune (SI units)."""
    c1: float
    r2: float
    c2: float
    r3: float
    c3: float

    def transimpedance(self):
        """vtune over pump current, (1 + s R2 C2) / (s (a2 s^2 + a1 s + a0))."""
        tz, t3 = self.r2 * self.c2, self.r3 * self.c3
        a2 = self.c1 * tz * t3
        a1 = self.c1 * (tz + t3) + self.c2 * t3 + self.c3 * tz
        a0 = self.c1 + self.c2 + self.c3
        return control.tf([tz, 1.0], [a2, a1, a0, 0.0])


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco_hz_per_v: float
    ratio: float
    loop_filter: LoopFilter
    delay: float = T_REF / 2

    @cached_property
    def rational(self):
        """Open loop without the sampling delay: Icp Kvco Z(s) / (N s)."""
        integrator = control.tf([1.0], [1.0, 0.0])
        return self.icp * self.kvco_hz_per_v / self.ratio * self.loop_filter.transimpedance() * integrator

    @cached_property
    def _polynomials(self):
        return np.asarray(self.rational.num[0][0], float), np.asarray(self.rational.den[0][0], float)

    def _rational_at(self, s):
        numerator, denominator = self._polynomials
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def __call__(self, f_hz):
        """Open-loop gain at f_hz, sampling delay included."""
        s = 2j * math.pi * np.asarray(f_hz, float)
        return self._rational_at(s) * np.exp(-s * self.delay)

    def phase_deg(self, f_hz):
        """Phase of the open loop, unwrapped: -180 deg for the two integrators plus the rest."""
        s = 2j * math.pi * f_hz
        rest = self._rational_at(s) * s * s
        return -180.0 + math.degrees(np.angle(rest)) - math.degrees(2 * math.pi * f_hz * self.delay)

    def crossover(self):
        """Unity-gain frequency (Hz) and phase margin (deg)."""
        def log_gain(f_hz):
            return math.log(abs(self(f_hz)))
        low, high = 1e3, 1e9
        if log_gain(low) < 0 or log_gain(high) > 0:
            raise ModelInputError("open loop does not cross unity between 1 kHz and 1 GHz")
        f_c = brentq(log_gain, low, high, xtol=1.0, rtol=1e-10)
        return f_c, 180.0 + self.phase_deg(f_c)


def loop_filter(figures, c3):
    """Filter values at the corner, from the figures filter_{c1,c2}_pf and filter_{r2,r3}_kohm."""
    return LoopFilter(c1=need(figures, "filter_c1_pf", "the loop filter") * 1e-12,
                      r2=need(figures, "filter_r2_kohm", "the loop filter") * 1e3,
                      c2=need(figures, "filter_c2_pf", "the loop filter") * 1e-12,
                      r3=need(figures, "filter_r3_kohm", "the loop filter") * 1e3,
                      c3=c3)


def vtune_load(figures, band):
    return need(figures, f"cvtune_b{band}_ff", "C3 of the loop filter") * 1e-15


def pump_current(figures, vtune, vdd):
    """Mean of the up and down currents (A) at vtune, interpolated over the three bench levels."""
    levels = [0.4, 0.9, vdd - 0.4]
    currents = [(need(figures, f"icp_up_ua_{side}", "the pump current")
                 + need(figures, f"icp_dn_ua_{side}", "the pump current")) / 2 * 1e-6
                for side in ("lo", "mid", "hi")]
    return float(np.interp(vtune, levels, currents))


def supply(figures):
    vdd = need(figures, "vdd", "vtune's upper level")
    if not 1.5 < vdd < 2.1:
        raise ModelInputError(f"vdd {vdd} V is not a supply of this design")
    return vdd


def loop_at(figures, table, band, channel_mhz, ratio=None):
    """The loop in one band at one channel's lock point."""
    vdd = supply(figures)
    vtune, gain = bands.lock_point(table, band, channel_mhz, vdd)
    if ratio is None:
        ratio = channel_mhz / (F_REF / 1e6)
    return Loop(icp=pump_current(figures, vtune, vdd), kvco_hz_per_v=gain * 1e6, ratio=ratio,
                loop_filter=loop_filter(figures, vtune_load(figures, band))), vtune


def dynamics(figures, table=None):
    """Bandwidth and phase margin over every band that reaches a channel and N 30 to 32.

    Returns the figures and the rows that set each of them.
    """
    table = bands.tuning_table(figures) if table is None else table
    rows = []
    for point in bands.lock_points(table, supply(figures)):
        for ratio in RATIOS:
            loop, vtune = loop_at(figures, table, point["band"], point["channel"], ratio)
            f_c, margin = loop.crossover()
            rows.append(dict(point, ratio=ratio, bw_mhz=f_c / 1e6, pm_deg=margin, icp_ua=loop.icp * 1e6))
    if not rows:
        raise ModelInputError("no band reaches a channel")
    low = min(rows, key=lambda row: row["bw_mhz"])
    high = max(rows, key=lambda row: row["bw_mhz"])
    margin = min(rows, key=lambda row: row["pm_deg"])
    return dict(bw_min_mhz=low["bw_mhz"], bw_max_mhz=high["bw_mhz"], pm_min_deg=margin["pm_deg"],
                rows=dict(bw_min_mhz=low, bw_max_mhz=high, pm_min_deg=margin))
