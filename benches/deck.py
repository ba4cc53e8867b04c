"""One block deck as a signoff command bench: python3 -m benches.deck NAME."""
import os
import sys
from pathlib import Path

from benches import rundeck
from benches.loop import FAILURE_COUNTS, FATAL, figures

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m benches.deck NAME")
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_HEADER" not in os.environ:
        raise SystemExit("benches.deck runs under signoff (SIGNOFF_DIR and SIGNOFF_HEADER)")
    deck = ROOT / "benches" / f"{argv[0]}.sp"
    if not deck.is_file():
        raise SystemExit(f"no deck {deck}")
    code, log, seconds = rundeck.run(deck, Path(os.environ["SIGNOFF_DIR"]) / argv[0], os.environ.get("SIGNOFF_CORNER"))
    text = log.read_text()
    values = figures(text)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.1f}")
    failed = [name for name in FAILURE_COUNTS if values.get(name, 0) != 0]
    if code != 0 or FATAL.search(text) or not values or failed:
        print(f"deck {argv[0]} failed, see {log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
