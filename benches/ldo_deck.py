"""LDO bench at one corner: runs benches/ldo.sp and prints its figures with the CPU time."""
import argparse
import sys
from pathlib import Path

from benches import loop, rundeck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ldo.sp"
FIGURES = ("vreg_v", "iq_ua", "dropout_v", "stack_margin_v", "ripple_gain_10mhz", "noise_nv_rthz", "phase_margin_deg",
           "startup_us", "ldo_settle_ns")


def deck_figures(text):
    """The deck's figures; a failed deck, a garbled or missing figure fails."""
    return loop.deck_figures(text, "ldo", FIGURES)


def main(argv=None):
    args = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__)).parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "ldo")
    if args.signoff:
        workdir = workdir / "ldo"

    code, log, cpu = rundeck.run(DECK, workdir, corner, args.core)
    text = log.read_text()
    if code != 0:
        sys.stdout.write(text)
        print(f"ldo deck failed with exit code {code}", file=sys.stderr)
        return 1
    try:
        figures = deck_figures(text)
    except loop.BenchError as error:
        sys.stdout.write(text)
        print(error, file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
