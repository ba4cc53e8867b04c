"""Flow bench: the kit's stock OpenROAD flow on the logic, then route violations, slack and power."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"
STAGES = Path("logs/sky130hd/synth_logic/base")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "power_mw")


class FlowError(Exception):
    pass


def route_violations(text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if not counts[-1].isdigit():
        raise FlowError(f"unreadable violation count {counts[-1]!r}")
    return int(counts[-1])


def readback_figures(text):
    """Slack and power lines of flow/readback.tcl; each must appear once with a finite value."""
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError("the read-back stopped on an error")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} lines in the read-back")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name}: unreadable value {found[0]!r}")
        # OpenSTA gives 1e30 where nothing is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {found[0]}: no constrained path")
        figures[name] = value
    if figures["power_mw"] <= 0:
        raise FlowError(f"power_mw = {figures['power_mw']}: not a power")
    return figures


def figures_of(workdir):
    route_log = workdir / STAGES / "5_2_route.log"
    readback = workdir / "readback.log"
    for path in (route_log, readback):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    figures = {"route_violations": route_violations(route_log.read_text())}
    figures.update(readback_figures(readback.read_text()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, default=ROOT / "build/flow")
    parser.add_argument("--core", type=int)
    parser.add_argument("--signoff", action="store_true", help="work in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    if args.signoff:
        if "SIGNOFF_DIR" not in os.environ:
            raise SystemExit("--signoff needs SIGNOFF_DIR")
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        workdir = args.workdir
    workdir = workdir.resolve()

    # A stale stage would pass as up to date in the flow's make, so every run starts empty.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(workdir / folder, ignore_errors=True)
    for name in ("flow.log", "readback.log"):
        (workdir / name).unlink(missing_ok=True)
    workdir.mkdir(parents=True, exist_ok=True)

    command = ["bash", str(SCRIPT), str(workdir)]
    if args.core is not None:
        command = ["taskset", "-c", str(args.core)] + command
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime + time_of_self()
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        print(f"flow failed with exit code {result.returncode} (log in {workdir / 'flow.log'})", file=sys.stderr)
        print(f"cpu_s = {cpu_s:.1f}")
        return 1

    try:
        figures = figures_of(workdir)
    except FlowError as error:
        sys.stdout.write(result.stdout)
        print(error, file=sys.stderr)
        print(f"cpu_s = {cpu_s:.1f}")
        return 1

    print(f"route_violations = {figures['route_violations']}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


def time_of_self():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
