"""Oscillator start bench: start-up gain and running current from benches/vco_start.sp, with its CPU time."""
import argparse
import sys
from pathlib import Path

from benches import rundeck
from benches.loop import BenchError, deck_figures

DECK = Path(__file__).resolve().parent / "vco_start.sp"
NEEDED = ("start_gain", "start_band", "ivreg_ma", "running", "meas_failures")


def figures(text):
    """Figures the deck printed; a failed deck, a garbled or missing figure or a missed measure fails."""
    return deck_figures(text, "vco start", NEEDED)


def main(argv=None):
    parser = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__))
    parser.add_argument("--temp", type=float, help="temperature of a crossing, outside signoff")
    parser.add_argument("--vdd", type=float, help="supply of a crossing, outside signoff")
    args = parser.parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "vco_start")
    rundir = rundeck.prepare(workdir, corner)
    if not args.signoff:
        rundeck.crossing_header(rundir, corner, args.temp, args.vdd)

    code, log, cpu = rundeck.run(DECK, rundir, core=args.core, prepared=True)
    text = log.read_text()
    if code != 0:
        print(f"cpu_s = {cpu:.1f}")
        raise BenchError(f"ngspice exited with {code}, see {log}")
    values = figures(text)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"vco start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
