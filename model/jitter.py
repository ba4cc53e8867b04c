"""Random jitter by source, an estimate: each source's phase noise shaped by the closed loop and integrated."""
import math

import numpy as np

from model import bands, loop_gain, step
from model.figures import ModelInputError, need
from model.loop_gain import T_REF

F_LOW = 10e3
F_HIGH = 40e6
CHANNEL_MHZ = 2440
# differential inductance of the coil cell, for the tank charge that normalizes the ISF
COIL_H = 2e-9
BOLTZMANN = 1.380649e-23
# the points of the pump and DTC noise decks
NOISE_POINTS = (("10k", 1e4), ("100k", 1e5), ("1m", 1e6), ("10m", 1e7), ("100m", 1e8))
SOURCES = ("oscillator", "pump", "dtc", "ldo", "filter")


class JitterInputError(ModelInputError):
    pass


# integration

def integrate(f, density, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided density from f_low to f_high.

    Between two points the density is taken as a power of f, so a straight line on
    log-log axes (flat, 1/f^2) integrates exactly however coarse the grid.
    """
    f, density = _spectrum(f, density)
    if not f[0] <= f_low < f_high <= f[-1]:
        raise JitterInputError(f"spectrum from {f[0]:.3g} to {f[-1]:.3g} Hz does not cover "
                               f"{f_low:.3g} to {f_high:.3g} Hz")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    values = np.concatenate(([_at(f, density, f_low)], density[inside], [_at(f, density, f_high)]))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def rms_jitter(f, phase_density, carrier_hz, f_low=F_LOW, f_high=F_HIGH):
    """RMS time jitter (s) of a carrier from its one-sided phase noise density S_phi (rad^2/Hz)."""
    if not carrier_hz > 0:
        raise JitterInputError(f"carrier {carrier_hz} Hz")
    return math.sqrt(integrate(f, phase_density, f_low, f_high)) / (2 * math.pi * carrier_hz)


def _spectrum(f, density):
    try:
        f = np.asarray(f, float)
        density = np.asarray(density, float)
    except (TypeError, ValueError):
        raise JitterInputError("spectrum is not numbers") from None
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise JitterInputError("spectrum needs two or more frequencies with one density each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise JitterInputError("spectrum has values that are not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise JitterInputError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise JitterInputError("a noise density is negative")
    return f, density


def _at(f, density, point):
    """Log-log interpolation of a density at one frequency inside the grid."""
    index = int(np.clip(np.searchsorted(f, point) - 1, 0, f.size - 2))
    f0, f1, s0, s1 = f[index], f[index + 1], density[index], density[index + 1]
    if s0 == 0 or s1 == 0:
        return float(np.interp(point, f, density))
    return float(s0 * (s1 / s0) ** (math.log(point / f0) / math.log(f1 / f0)))


# impulse sensitivity

def kick_sensitivity(crossings, kicks, charge, skip=2, span=3):
    """Phase and phase shift per unit charge of each kick, from the rising zero crossings.

    Up to `span` crossings just before a kick and after it, less the first `skip` after
    each kick while the amplitude recovers, are fitted as one line of common period with a step at the kick.
    A step of d seconds is a phase shift of -2 pi d / T, so a kick that brings the
    crossings earlier has a positive sensitivity. The kick's phase is its time since the
    last crossing, over the period.
    """
    try:
        crossings = np.asarray(crossings, float)
        kicks = np.asarray(kicks, float)
    except (TypeError, ValueError):
        raise JitterInputError("crossings or kicks are not numbers") from None
    if crossings.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise JitterInputError("crossings and kicks must be rows of times")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kicks))) or np.any(np.diff(crossings) <= 0):
        raise JitterInputError("crossing times must be finite and rising")
    if not charge or not math.isfinite(charge):
        raise JitterInputError(f"kick charge {charge} C")
    if np.any(np.diff(kicks) <= 0):
        raise JitterInputError("kick times must be rising")
    periods = np.diff(crossings)
    if periods.size == 0 or np.max(periods) > 1.5 * np.median(periods) or np.min(periods) < 0.5 * np.median(periods):
        raise JitterInputError("the oscillator misses or adds crossings")

    phases, sensitivities = [], []
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    for index, kick in enumerate(kicks):
        # the previous kick's recovery is no part of this kick's line
        before = np.nonzero((crossings > bounds[index]) & (crossings < kick))[0]
        before = (before[skip:] if index > 0 else before)[-span:]
        after = np.nonzero((crossings > kick) & (crossings < bounds[index + 2]))[0][skip:skip + span]
        if before.size < 2 or after.size < 2:
            raise JitterInputError(f"kick at {kick:.4e} s has too few clean crossings around it")
        counts = np.concatenate((before, after))
        step_at = np.concatenate((np.zeros(before.size), np.ones(after.size)))
        basis = np.column_stack([np.ones(counts.size), counts.astype(float), step_at])
        (_, period, shift), *_ = np.linalg.lstsq(basis, crossings[counts], rcond=None)
        last = crossings[crossings < kick][-1]
        phases.append(2 * math.pi * ((kick - last) / period % 1.0))
        sensitivities.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(sensitivities)


def isf_moments(phases, sensitivities):
    """RMS and mean over one cycle of a sensitivity sampled at scattered phases."""
    phases = np.asarray(phases, float)
    sensitivities = np.asarray(sensitivities, float)
    if phases.shape != sensitivities.shape or phases.size < 8:
        raise JitterInputError("need eight or more kicks to read the ISF")
    if np.any(phases < 0) or np.any(phases >= 2 * math.pi):
        raise JitterInputError("kick phases must lie in one cycle")
    order = np.argsort(phases)
    theta = np.concatenate((phases[order], [phases[order][0] + 2 * math.pi]))
    value = np.concatenate((sensitivities[order], [sensitivities[order][0]]))
    if np.max(np.diff(theta)) > math.pi / 4:
        raise JitterInputError("the kicks leave a gap of over an eighth of a cycle")
    mean = np.sum(np.diff(theta) * (value[1:] + value[:-1]) / 2) / (2 * math.pi)
    square = np.sum(np.diff(theta) * (value[1:] ** 2 + value[:-1] ** 2) / 2) / (2 * math.pi)
    return math.sqrt(square), mean


def tank_charge(frequency_hz, amplitude_v, inductance=COIL_H):
    """Peak charge of the tank, C A with C = 1 / (w^2 L) across the differential port."""
    return amplitude_v / ((2 * math.pi * frequency_hz) ** 2 * inductance)


# sources, each a one-sided density on the grid f

def oscillator_phase_noise(f, sensitivity_rms, current_density):
    """Free-running S_phi of a white current across the tank, Hajimiri-Lee.

    d(phi)/dt = s(t) i(t) with s the ISF over the tank charge (rad/C), so a white i of
    density S_i gives S_phi = s_rms^2 S_i / (2 pi f)^2.
    """
    return sensitivity_rms ** 2 * current_density / (2 * math.pi * f) ** 2


def gated_time_noise(f, points, densities, duty, current):
    """Time error density at the PFD (s^2/Hz) of a current noise that counts only in a window.

    The pump's noise reaches the filter only while it pulses, and the DTC's ramp current
    only while it charges the ramp. A noise gated with duty d keeps d^2 of its slow part
    and d of its white floor, taken here as the highest point. A charge error per cycle
    is then a time error of T_ref / current per ampere.
    """
    points, densities = _spectrum(points, densities)
    if not 0 < duty < 1 or not current > 0:
        raise JitterInputError(f"duty {duty} or current {current} A")
    density = np.array([_at(points, densities, min(max(x, points[0]), points[-1])) for x in f])
    gated = duty ** 2 * density + (duty - duty ** 2) * densities[-1]
    return gated * (T_REF / current) ** 2


def supply_phase_noise(f, pushing_hz_per_v, voltage_density):
    """Free-running S_phi of supply noise through the oscillator's pushing."""
    return pushing_hz_per_v ** 2 * voltage_density / f ** 2


def filter_noise_gain(loop_filter, f):
    """vtune over the thermal noise voltage of R2 and of R3, each in series with its resistor.

    The pump is a current source, so it leaves the filter's nodes unloaded.
    """
    s = 2j * math.pi * np.asarray(f, float)
    shunt = 1 / (s * loop_filter.c1)
    zero_branch = loop_filter.r2 + 1 / (s * loop_filter.c2)
    output_branch = loop_filter.r3 + 1 / (s * loop_filter.c3)
    vtune_share = 1 / (s * loop_filter.c3) / output_branch

    def parallel(a, b):
        return a * b / (a + b)

    from_r2 = parallel(shunt, output_branch) / (parallel(shunt, output_branch) + zero_branch) * vtune_share
    from_r3 = 1 / (s * loop_filter.c3) / (parallel(shunt, zero_branch) + output_branch)
    return from_r2, from_r3


def filter_phase_noise(f, loop, kelvin):
    """Free-running S_phi of R2's and R3's thermal noise on vtune, through the oscillator's gain."""
    from_r2, from_r3 = filter_noise_gain(loop.loop_filter, f)
    vtune_density = 4 * BOLTZMANN * kelvin * (loop.loop_filter.r2 * np.abs(from_r2) ** 2
                                              + loop.loop_filter.r3 * np.abs(from_r3) ** 2)
    return loop.kvco_hz_per_v ** 2 * vtune_density / f ** 2


def loop_shapes(loop, f):
    """|H|^2 for reference-side time error and |1 - H|^2 for the oscillator, H = G / (1 + G)."""
    gain = loop(f)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


# budget at one corner

def frequency_grid(points=241):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)


def output_spectra(figures, loop, f, carrier_hz):
    """Each source's phase noise at the output, rad^2/Hz on f."""
    reference, oscillator = loop_shapes(loop, f)

    sensitivity = need(figures, "isf_rms_rad_per_fc", "the oscillator's jitter") * 1e15
    tank_noise = (need(figures, "vco_noise_pa_rthz", "the oscillator's jitter") * 1e-12) ** 2
    if sensitivity <= 0 or tank_noise <= 0:
        raise JitterInputError("the oscillator's ISF or noise is not positive")

    points = [value for _, value in NOISE_POINTS]
    pump_densities = [(need(figures, f"pump_noise_pa_rthz_{name}", "the pump's jitter") * 1e-12) ** 2
                      for name, _ in NOISE_POINTS]
    pump_duty = need(figures, "pfd_on_ps", "the pump's jitter") * 1e-12 / T_REF

    dtc_densities = [(need(figures, f"dtc_noise_pa_rthz_{name}", "the DTC's jitter") * 1e-12) ** 2
                     for name, _ in NOISE_POINTS]
    dtc_duty = need(figures, "dtc_ramp_ps", "the DTC's jitter") * 1e-12 / T_REF
    ramp = need(figures, "dtc_ramp_ua", "the DTC's jitter") * 1e-6

    pushing = 1e6 * max(abs(need(figures, "pushing_mhz_per_v", "the LDO's jitter")),
                        abs(need(figures, "pushing_10mhz_mhz_per_v", "the LDO's jitter")))
    supply_noise = (need(figures, "noise_nv_rthz", "the LDO's jitter") * 1e-9) ** 2
    kelvin = need(figures, "temp_c", "the loop filter's jitter") + 273.15

    to_phase = reference * (2 * math.pi * carrier_hz) ** 2
    return dict(
        oscillator=oscillator * oscillator_phase_noise(f, sensitivity, tank_noise),
        pump=to_phase * gated_time_noise(f, points, pump_densities, pump_duty, loop.icp),
        dtc=to_phase * gated_time_noise(f, points, dtc_densities, dtc_duty, ramp),
        ldo=oscillator * supply_phase_noise(f, pushing, supply_noise),
        filter=oscillator * filter_phase_noise(f, loop, kelvin))


def budget(figures, channel_mhz=CHANNEL_MHZ):
    """RMS jitter (s) of each source and of all together at the lock band's loop, an estimate.

    The benches measure the sources at 2440 MHz. Another channel takes the band nearest
    its middle vtune and that band's loop, with the same sources.
    """
    band = None
    if channel_mhz != CHANNEL_MHZ:
        band = step.nearest_band(bands.tuning_table(figures), channel_mhz, loop_gain.supply(figures))
    loop = step.lock_loop(figures, channel_mhz, band)
    carrier = channel_mhz * 1e6
    f = frequency_grid()
    spectra = output_spectra(figures, loop, f, carrier)
    shares = {name: rms_jitter(f, density, carrier) for name, density in spectra.items()}
    total = rms_jitter(f, sum(spectra.values()), carrier)
    return dict(shares=shares, total=total, f=f, spectra=spectra, loop=loop)


def figure_of_merit_db(jitter_s, power_w):
    """10 log10((rj / 1 s)^2 (P / 1 mW))."""
    if not jitter_s > 0 or not power_w > 0:
        raise JitterInputError(f"jitter {jitter_s} s or power {power_w} W is not positive")
    return 10 * math.log10(jitter_s ** 2 * power_w / 1e-3)
