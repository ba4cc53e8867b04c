"""Pump bench at one corner: runs benches/pump.sp and reads the reference spur from vtune."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure, rundeck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/pump.sp"
F_REF = 80e6
# highest oscillator gain at lock in the budget, taken as a bound at every corner
KVCO_HZ_PER_V = 92e6
LEVELS = ("lo", "mid", "hi")
# the lock run's last cycle, as the deck writes it
WINDOW_CYCLES = 1

DECK_FIGURES = (
    ["icp_ua", "arbiter_offset_ps", "reset_pulse_ps", "bleed_code", "lock_skew_ps", "vtune_v", "vtune_drift_mv",
     "pump_power_mw", "pfd_power_mw"]
    + [f"charge_fc_{level}" for level in LEVELS]
    + [f"bleed_reach_up_fc_{level}" for level in LEVELS]
    + [f"bleed_reach_down_fc_{level}" for level in LEVELS]
    + [f"bleed_lsb_na_{level}" for level in LEVELS]
)

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Figures printed one a line as name = number; any other line is skipped."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def tone_amplitude(time, value, frequency, cycles):
    """Amplitude of one tone over the last whole cycles of a waveform.

    The window is resampled on a uniform grid, and the line through its two
    ends is taken out first, so a slow drift of the lock does not leak into the
    tone. A least-squares line would not do, because it takes up part of the
    tone itself.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("values that are not finite")
    if frequency <= 0 or cycles < 1:
        raise measure.MeasureError("frequency and cycles must be positive")
    span = cycles / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-6 * span:
        raise measure.MeasureError(f"waveform covers {time[-1] - time[0]:.3g} s, under {cycles} cycles")
    points = 2000 * cycles
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, value)
    ends = np.interp([start, stop], time, value)
    samples = samples - (ends[1] - ends[0]) * (grid - start) / span
    return 2 * abs(np.mean(samples * np.exp(-2j * math.pi * frequency * grid)))


def spur_dbc(gain, amplitude, frequency=F_REF):
    """Sideband of a sinusoidal tuning ripple, narrow-band FM: gain * amplitude / (2 f)."""
    if gain <= 0 or amplitude <= 0:
        raise measure.MeasureError("gain and ripple must be positive")
    return 20 * math.log10(gain * amplitude / (2 * frequency))


def bleed_margin_fc(figures, skew_ps=0.0):
    """Worst charge left in the bleed's reach after it cancels the pump's charge.

    The charge at each out level is taken at zero skew and moved by Icp times
    skew_ps, so skew_ps = arbiter_offset_ps gives the charge that the offset
    loop must cancel in lock. A negative charge needs the bleed to source, so
    it is held against the upward reach, and a positive one against the
    downward reach.
    """
    margins = []
    try:
        shift = figures["icp_ua"] * skew_ps * 1e-3 if skew_ps else 0.0
        for level in LEVELS:
            charge = figures[f"charge_fc_{level}"] + shift
            up = figures[f"bleed_reach_up_fc_{level}"]
            down = figures[f"bleed_reach_down_fc_{level}"]
            margins.append(up + charge if charge < 0 else down - charge)
    except KeyError as missing:
        raise measure.MeasureError(f"no figure {missing}") from None
    return min(margins)


def main(argv=None):
    args = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__)).parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "pump")
    if args.signoff:
        workdir = workdir / "pump"

    code, log, cpu = rundeck.run(DECK, workdir, corner, args.core)
    text = log.read_text()
    if code != 0:
        sys.stdout.write(text)
        print(f"pump deck failed with exit code {code}", file=sys.stderr)
        return 1
    figures = read_figures(text)
    missing = [name for name in DECK_FIGURES if name not in figures]
    if missing:
        print(f"pump deck printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    time, (vtune, _) = measure.read_table(workdir / "pump_lock.txt", 2)
    ripple = tone_amplitude(time, vtune, F_REF, WINDOW_CYCLES)
    for name in DECK_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"bleed_margin_fc = {bleed_margin_fc(figures):.4f}")
    print(f"bleed_margin_lock_fc = {bleed_margin_fc(figures, figures['arbiter_offset_ps']):.4f}")
    print(f"vtune_80mhz_uv = {ripple * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {KVCO_HZ_PER_V / 1e6:.1f}")
    print(f"ref_spur_dbc = {spur_dbc(KVCO_HZ_PER_V, ripple):.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"pump bench: {error}", file=sys.stderr)
        sys.exit(1)
