"""LO chain bench: the oscillator's own tank through the LO buffer, prescaler and counters, cycle by cycle."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import rundeck
from benches.loop import BenchError, deck_figures
from benches.measure import MeasureError, cycle_peaks, divider_errors, duty_cycles, follower_misses, \
    logic_edges, read_table, running_start

DECK = Path(__file__).resolve().parent / "lo_chain.sp"
RATIO = 30
BAND = 8
VTUNE = 0.71
STOP_NS = 150
STEPS = 50
COLUMNS = ("tank", "ck", "lop", "lon", "pout", "div")

# logic levels as shares of the supply
LOW, HIGH = 0.2, 0.8

# Counting starts this long after the tank first reaches 90 % of its running swing, which
# covers the buffer's own delay and its first cycles. The counters start from their
# power-up state, so their first edge may come up to three ratios later.
SETTLE_S = 2e-9
FIRST_WITHIN = 3 * RATIO

# The tank's mean falls as it starts to swing, and the self-biased stages take their coupling
# capacitors' new charge on a time constant of about 10 ns, moving the LO's duty cycle by up to
# 5 % meanwhile. The running LO's swing and duty cycle are read from 40 ns after the start.
RUNNING_AFTER_S = 40e-9


def deck_text(band, vtune, stop_ns, steps=STEPS):
    text = DECK.read_text()
    line = f".param band={band} vtune_lock={vtune} vpin={{2*vbg}} tstop={stop_ns}n steps={steps}"
    text, found = re.subn(r"^\.param band=.*$", line, text, count=1, flags=re.M)
    if found != 1:
        raise BenchError("the lo_chain deck has no band parameter line")
    return text


def chain_figures(time, waves, supply):
    """Counts, swings and duty cycles from the deck's table."""
    signals = dict(zip(COLUMNS, waves))
    swing_start, running = running_start(time, signals["tank"])
    start = swing_start + SETTLE_S
    tank_edges = logic_edges(time, signals["tank"], -0.1 * running, 0.1 * running)
    stop = time[-1]
    low, high = LOW * supply, HIGH * supply

    figures = {"tank_peak_v": running, "start_ns": swing_start * 1e9,
               "f_mhz": 1e-6 / np.median(np.diff(tank_edges[tank_edges >= start]))}
    pout_edges = logic_edges(time, signals["pout"], low, high)
    div_edges = logic_edges(time, signals["div"], low, high)
    figures["divider_errors"], figures["divider_cycles"] = divider_errors(tank_edges, div_edges, start, RATIO, FIRST_WITHIN)
    figures["prescaler_cycles"] = pout_edges[pout_edges >= start].size

    figures["ck_missed"] = follower_misses(tank_edges, logic_edges(time, signals["ck"], low, high), start, stop)
    running_edges = tank_edges[tank_edges >= swing_start + RUNNING_AFTER_S]
    ck_swing = cycle_peaks(time, signals["ck"], running_edges) + cycle_peaks(time, -signals["ck"], running_edges)
    figures["ck_swing_min_v"] = ck_swing.min()

    missed, swings, duties = 0, [], []
    for name in ("lop", "lon"):
        rising = logic_edges(time, signals[name], low, high)
        missed += follower_misses(tank_edges, rising, start, stop)
        swings.append(cycle_peaks(time, signals[name], running_edges) + cycle_peaks(time, -signals[name], running_edges))
        falling = logic_edges(time, signals[name], low, high, rising=False)
        rising = rising[rising >= running_edges[0]]
        try:
            duties.append(duty_cycles(rising, falling))
        except MeasureError:
            duties.append(np.array([np.nan]))
    figures["lo_missed"] = missed
    figures["lo_swing_min_v"] = min(swing.min() for swing in swings)
    duty = np.concatenate(duties)
    if np.all(np.isfinite(duty)):
        figures["lo_duty_min_pct"] = 100 * duty.min()
        figures["lo_duty_max_pct"] = 100 * duty.max()
    return figures


def main(argv=None):
    parser = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__))
    parser.add_argument("--temp", type=float, help="temperature of a crossing, outside signoff")
    parser.add_argument("--vdd", type=float, help="supply of a crossing, outside signoff")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--vtune", type=float, default=VTUNE)
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps a cycle at 2.4835 GHz")
    args = parser.parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "lo_chain")
    rundir = rundeck.prepare(workdir, corner)
    if not args.signoff:
        rundeck.crossing_header(rundir, corner, args.temp, args.vdd)
    deck = rundir / DECK.name
    deck.write_text(deck_text(args.band, args.vtune, args.stop_ns, args.steps))

    code, log, cpu = rundeck.run(deck, rundir, core=args.core, prepared=True)
    text = log.read_text()
    if code != 0:
        print(f"cpu_s = {cpu:.1f}")
        raise BenchError(f"ngspice exited with {code}, see {log}")
    values = deck_figures(text, "lo chain", ("vreg_v", "supply_v"))
    try:
        time, waves = read_table(rundir / "lo_chain.txt", len(COLUMNS))
        values.update(chain_figures(time, waves, values["supply_v"]))
    except MeasureError as error:
        print(f"cpu_s = {cpu:.1f}")
        raise BenchError(str(error)) from None
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"lo chain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
