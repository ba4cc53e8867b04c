"""Search-hold bench at one corner: runs benches/search_hold.sp and prints its figures with the CPU time."""
import argparse
import sys
from pathlib import Path

from benches import rundeck
from benches.loop import FATAL
from benches.pump_spur import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/search_hold.sp"
FIGURES = ("vtune_preset_v", "vtune_move_mv", "release_state_v", "release_up_delay_ps", "release_dn_delay_ps")


class HoldError(Exception):
    pass


def deck_figures(text):
    """The deck's figures; a control-script slip or a missing figure fails."""
    slip = FATAL.search(text)
    if slip:
        raise HoldError(f"search_hold deck failed: {slip.group(0)}")
    figures = read_figures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise HoldError(f"search_hold deck printed no {', '.join(missing)}")
    return figures


def main(argv=None):
    args = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__)).parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "search_hold")
    if args.signoff:
        workdir = workdir / "search_hold"

    code, log, cpu = rundeck.run(DECK, workdir, corner, args.core)
    text = log.read_text()
    if code != 0:
        sys.stdout.write(text)
        print(f"search_hold deck failed with exit code {code}", file=sys.stderr)
        return 1
    try:
        figures = deck_figures(text)
    except HoldError as error:
        sys.stdout.write(text)
        print(error, file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
