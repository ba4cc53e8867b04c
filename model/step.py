"""Closed loop at reference-cycle resolution and its comparison with the transistor run."""
import numpy as np
from scipy.linalg import expm

from model import bands, loop_gain
from model.figures import ModelInputError, need

CHANNEL_MHZ = 2440
STEP_CYCLE = 4
STEP = 100e-12
MODULUS = 80


class SampledLoop:
    """Filter voltages v1 (C1), v2 (C2), v3 (vtune) and the divider's time error tau.

    The pump's charge for cycle n, Icp times the error at that reference edge, lands
    on C1 at the edge, and the state then runs freely for one reference period. A
    positive error is a divider edge later than the reference edge.
    """

    def __init__(self, loop, period=loop_gain.T_REF):
        f = loop.loop_filter
        oscillator_hz = loop.ratio / period
        a = np.zeros((4, 4))
        a[0, :3] = [-(1 / f.r2 + 1 / f.r3) / f.c1, 1 / (f.r2 * f.c1), 1 / (f.r3 * f.c1)]
        a[1, :2] = [1 / (f.r2 * f.c2), -1 / (f.r2 * f.c2)]
        a[2, [0, 2]] = [1 / (f.r3 * f.c3), -1 / (f.r3 * f.c3)]
        a[3, 2] = -loop.kvco_hz_per_v / oscillator_hz
        self.loop = loop
        self.transition = expm(a * period)
        self.charge_input = np.array([1 / f.c1, 0.0, 0.0, 0.0])

    def start(self, offset_hz=0.0, error=0.0):
        """State in steady charge with the oscillator offset_hz above its channel."""
        v = offset_hz / self.loop.kvco_hz_per_v
        return np.array([v, v, v, error])

    def errors(self, cycles, offset_hz=0.0, error=0.0, reference=None):
        """PFD time error of each cycle; reference holds each reference edge's lateness."""
        reference = np.zeros(cycles) if reference is None else np.asarray(reference, float)
        state = self.start(offset_hz, error)
        result = np.empty(cycles)
        for n in range(cycles):
            result[n] = state[3] - reference[n]
            state = self.transition @ (state + self.charge_input * self.loop.icp * result[n])
        return result


def reference_step(cycles, step_cycle=STEP_CYCLE, step=STEP):
    """Reference edges late by the step from edge step_cycle on, as the loop bench moves them."""
    return np.where(np.arange(cycles) >= step_cycle, step, 0.0)


def lock_loop(figures, channel_mhz=CHANNEL_MHZ, band=None):
    """The loop of the transistor run: its channel in the bench's lock band."""
    table = bands.tuning_table(figures)
    if band is None:
        band = int(need(figures, "lock_band", "the transistor run's band")) if "lock_band" in figures \
            else nearest_band(table, channel_mhz, loop_gain.supply(figures))
    return loop_gain.loop_at(figures, table, band, channel_mhz)[0]


def nearest_band(table, channel_mhz, vdd):
    """Band whose lock point lies nearest the middle of the vtune range."""
    middle = vdd / 2
    reaching = bands.reaching_bands(table, channel_mhz)
    if not reaching:
        raise ModelInputError(f"no band reaches {channel_mhz} MHz")
    return min(reaching, key=lambda band: abs(bands.lock_point(table, band, channel_mhz, vdd)[0] - middle))


def check_errors(errors, step_cycle):
    try:
        errors = np.asarray(errors, float)
    except (TypeError, ValueError):
        raise ModelInputError("time errors are not numbers") from None
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ModelInputError("time errors must be one finite row")
    if not 2 <= step_cycle <= errors.size - 3:
        raise ModelInputError(f"step at cycle {step_cycle} leaves too few cycles on one side "
                              f"of {errors.size}")
    if np.max(np.abs(errors)) > loop_gain.T_REF / 2:
        raise ModelInputError("time errors over half a reference period: not seconds, or not locked")
    return errors


def model_error_pct(loop, errors, step_cycle=STEP_CYCLE, step=STEP, offset_hz=0.0):
    """Largest difference between model and run in the correction after the step.

    The correction is the error less the error without the step. For the run, that
    baseline is the model's free response to the measured start offset and to an
    initial time error fitted over the cycles before the step. The result is a
    share of the run's largest correction, in percent.
    """
    errors = check_errors(errors, step_cycle)
    if not np.isfinite(offset_hz) or abs(offset_hz) > 10e6:
        raise ModelInputError(f"start offset {offset_hz} Hz is not a measured offset")
    if not 10e-12 <= abs(step) <= 1e-9:
        raise ModelInputError(f"step {step} s is not a reference step in seconds")
    cycles = errors.size
    sampled = SampledLoop(loop)

    # baseline of the run
    drift = sampled.errors(cycles, offset_hz=offset_hz)
    unit = sampled.errors(cycles, error=1e-12)
    before = slice(0, step_cycle)
    initial = np.dot(errors[before] - drift[before], unit[before]) / np.dot(unit[before], unit[before])
    baseline = drift + initial * unit

    after = slice(step_cycle, cycles)
    run = (errors - baseline)[after]
    model = sampled.errors(cycles, reference=reference_step(cycles, step_cycle, step))[after]
    largest = np.max(np.abs(run))
    if largest < 0.1 * abs(step):
        raise ModelInputError("the run shows no correction after the step")
    return float(100 * np.max(np.abs(model - run)) / largest)


def loop_terms(loop, cycles, step_cycle=STEP_CYCLE, step=STEP):
    """The loop's own responses over the run: an initial time error, a start offset, the
    reference's jump at the step and the model's correction after it, one column each."""
    sampled = SampledLoop(loop)
    unit = sampled.errors(cycles, error=1e-12)
    drift = sampled.errors(cycles, offset_hz=100e3)
    jump = -reference_step(cycles, step_cycle, step)
    correction = sampled.errors(cycles, reference=reference_step(cycles, step_cycle, step)) - jump
    return np.column_stack([unit, drift, jump, correction])


def residue_error(loop, errors, residues, step_cycle=STEP_CYCLE, step=STEP, modulus=MODULUS):
    """Time error that the residue leaves after the DTC's correction, per full modulus.

    The errors are fitted as the loop's own responses (loop_terms), each with a free
    amplitude, plus c r(n) / modulus, and c is returned. The step and the correction after
    it are terms of their own, so neither leaks into c, and a model that misses the loop's
    gain only changes their amplitudes. A DTC gain off by a share x leaves c = x T_vco.
    """
    errors = check_errors(errors, step_cycle)
    try:
        residues = np.asarray(residues, float)
    except (TypeError, ValueError):
        raise ModelInputError("residues are not numbers") from None
    if residues.shape != errors.shape or np.any(residues < 0) or np.any(residues >= modulus):
        raise ModelInputError(f"residues must be one row of 0 to {modulus - 1}, as long as the errors")
    if np.ptp(residues) == 0:
        raise ModelInputError("the residue never changes, so its share cannot be told from the rest")
    terms = loop_terms(loop, errors.size, step_cycle, step)
    basis = np.column_stack([terms / np.max(np.abs(terms), axis=0), residues / modulus])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ModelInputError("the residue pattern follows the loop's own response")
    coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return float(coefficients[-1])


def compare(figures, errors, step_cycle=STEP_CYCLE, step=STEP, offset_hz=0.0, channel_mhz=CHANNEL_MHZ):
    """model_error_pct of a transistor run, with the loop taken from the corner's bench figures."""
    return model_error_pct(lock_loop(figures, channel_mhz), errors, step_cycle, step, offset_hz)
