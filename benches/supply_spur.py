"""Supply spur bench: runs benches/supply_spur.sp at one corner and prints the FM sideband.

The deck writes the tank voltage from the start of its ripple window. The oscillator's
frequency is taken period by period from the rising zero crossings and fitted with a
quadratic drift and a tone at the ripple frequency; the tone's amplitude is the peak
deviation, and the narrow-band FM sideband is deviation / (2 f_ripple).
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundeck  # noqa: E402

DECK = Path(__file__).resolve().parent / "supply_spur.sp"
RIPPLE_HZ = 10e6
WINDOW = (40e-9, 240e-9)


class SpurError(Exception):
    pass


def rising_crossings(time, voltage):
    """Times where voltage rises through zero, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise SpurError("time and voltage must be equal, non-trivial vectors")
    index = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    fraction = -voltage[index] / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_frequencies(crossings):
    """Frequency of each period and the time of its middle."""
    crossings = np.asarray(crossings, dtype=float)
    periods = np.diff(crossings)
    if periods.size < 8 or np.any(periods <= 0):
        raise SpurError("too few or unordered crossings")
    return (crossings[:-1] + crossings[1:]) / 2, 1 / periods


def tone_fit(times, values, tone_hz):
    """Least-squares fit of a quadratic plus a tone.

    Returns the tone's amplitude and the mean of the values.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    span = times[-1] - times[0]
    if span * tone_hz < 1.5:
        raise SpurError("the window holds fewer than 1.5 periods of the tone")
    x = (times - times.mean()) / span
    phase = 2 * math.pi * tone_hz * times
    basis = np.column_stack([np.ones_like(x), x, x * x, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(coefficients[3], coefficients[4])), float(values.mean())


def sideband_dbc(deviation_hz, tone_hz):
    """Narrow-band FM sideband against the carrier."""
    if deviation_hz <= 0 or tone_hz <= 0:
        raise SpurError("deviation and tone must be positive")
    return 20 * math.log10(deviation_hz / (2 * tone_hz))


def window_frequencies(time, voltage, window=WINDOW):
    """Frequency of each period of a tank waveform inside the window, and the time of its middle."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size == 0 or time[-1] < window[1] * 0.999:
        raise SpurError("the waveform ends before the window")
    keep = (time >= window[0]) & (time <= window[1])
    return period_frequencies(rising_crossings(time[keep], voltage[keep]))


def spur_from_wave(time, voltage, window=WINDOW, tone_hz=RIPPLE_HZ):
    """Deviation (Hz), sideband (dBc) and mean frequency (Hz) of a tank waveform."""
    middles, frequencies = window_frequencies(time, voltage, window)
    deviation, mean = tone_fit(middles, frequencies, tone_hz)
    return deviation, sideband_dbc(deviation, tone_hz), mean


def frequency_drift(time, voltage, window=WINDOW):
    """Mean frequency (Hz) of the window's second half less that of its first.

    Each half holds whole ripple periods, so the tone drops out and what is left is the
    oscillator's own drift.
    """
    middles, frequencies = window_frequencies(time, voltage, window)
    split = (window[0] + window[1]) / 2
    first, second = frequencies[middles < split], frequencies[middles >= split]
    if first.size < 8 or second.size < 8:
        raise SpurError("too few periods in a half of the window")
    return float(second.mean() - first.mean())


def read_wave(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise SpurError(f"{path} holds no time and voltage columns")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(rundeck.CORNERS))
    parser.add_argument("rundir")
    parser.add_argument("core", nargs="?", type=int)
    parser.add_argument("--temp", type=float, help="temperature of a crossing")
    parser.add_argument("--vdd", type=float, help="supply of a crossing")
    parser.add_argument("--vbg", type=float, help="reference other than the corner's")
    args = parser.parse_args(argv)

    rundir = rundeck.prepare(args.rundir, args.corner)
    if args.temp is not None or args.vdd is not None or args.vbg is not None:
        header = rundeck.kit_header(args.corner, temp=args.temp, vdd=args.vdd)
        if args.vbg is not None:
            header = re.sub(r"^\.param vbg=.*$", f".param vbg={args.vbg}", header, flags=re.M)
        (rundir / "header.spice").write_text(header + f".include {rundeck.KIT_CELLS}\n")
    wave = rundir / "spur_wave.txt"
    if wave.exists():
        wave.unlink()

    code, log, cpu = rundeck.run(DECK, rundir, core=args.core, prepared=True)
    text = log.read_text()
    for line in text.splitlines():
        if re.match(r"^\s*[a-z_0-9]+ = ", line):
            print(line.strip())
    failed = re.search(r"failed_measures = (\d+)", text)
    if code != 0 or not failed or failed.group(1) != "0" or not wave.exists():
        print(f"cpu_s = {cpu:.1f}")
        sys.exit(f"supply spur deck failed (exit {code}), see {log}")

    try:
        samples = read_wave(wave)
        deviation, dbc, mean = spur_from_wave(*samples)
        drift = frequency_drift(*samples)
    except SpurError as error:
        print(f"cpu_s = {cpu:.1f}")
        sys.exit(f"supply spur not measured: {error}")
    print(f"spur_deviation_khz = {deviation / 1e3:.3f}")
    print(f"spur_f_mhz = {mean / 1e6:.3f}")
    print(f"spur_f_drift_khz = {drift / 1e3:.1f}")
    print(f"supply_spur_dbc = {dbc:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
