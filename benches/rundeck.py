"""Run one ngspice deck at one corner in its own folder.

The deck includes header.spice (models, temperature, vdd, vbg) and cells.spice
(every block of circuits/ plus the kit's standard cells). Under signoff the
header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; on a bare
checkout they are written here from the same kit files.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# corners of the specification table
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="typical", vbg=0.6),
    "ss": dict(process="ss", vdd=1.71, temp=85, rescap="high", vbg=0.588),
    "ff": dict(process="ff", vdd=1.89, temp=-40, rescap="low", vbg=0.612),
}

BLOCKS = ["coil", "vco", "lo_buffer", "prescaler", "counters", "dtc", "pfd",
          "pump", "loop_filter", "bias", "ldo", "vtune_window"]


def kit_header(corner, temp=None, vdd=None):
    """Model includes for a corner, as signoff writes them."""
    c = CORNERS[corner]
    p, rc = c["process"], c["rescap"]
    lines = [f"* {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    level = "nom" if rc == "typical" else rc
    for name in (f"parameters_fet_{p}", f"parameters_res_{level}", f"parameters_cap_{level}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines.append(f".include {COMBINED}/corners/{p}.spice")
    lines.append(f".include {COMBINED}/corners/{p}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rc}__cap_{rc}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rc}__cap_{rc}__lin.spice")
    lines.append(".option seed=1")
    lines.append(f".temp {c['temp'] if temp is None else temp}")
    lines.append(f".param vdd={c['vdd'] if vdd is None else vdd}")
    lines.append(f".param vbg={c['vbg']}")
    return "\n".join(lines) + "\n"


def block_netlist():
    parts = []
    for block in BLOCKS:
        path = ROOT / "circuits" / f"{block}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def without_subcircuits(text, names):
    """Drop the named subcircuit definitions from a netlist."""
    for name in names:
        text = re.sub(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text,
                      flags=re.M | re.S | re.I)
    return text


def prepare(rundir, corner=None, behavioural=()):
    """Write header.spice and cells.spice into rundir.

    Blocks named in behavioural are replaced by their stand-ins from
    benches/behavioural/blocks.sp, for closing a loop before they exist.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        text = Path(header).read_text()
        cells = Path(netlist).read_text()
    else:
        text = kit_header(corner or "tt")
        cells = block_netlist()
    if behavioural:
        cells = without_subcircuits(cells, behavioural)
        stand_ins = (ROOT / "benches/behavioural/blocks.sp").read_text()
        cells += "\n" + without_subcircuits(stand_ins, [b for b in BLOCKS if b not in behavioural])
    text += f".include {KIT_CELLS}\n"
    (rundir / "header.spice").write_text(text)
    (rundir / "cells.spice").write_text(cells)
    return rundir


def crossing_header(rundir, corner, temp=None, vdd=None):
    """Outside signoff, rewrite rundir's header for a crossing of the corner's models with
    another temperature or supply; with neither given, leave it as it is."""
    if temp is None and vdd is None:
        return
    header = kit_header(corner, temp=temp, vdd=vdd)
    (Path(rundir) / "header.spice").write_text(header + f".include {KIT_CELLS}\n")


def bench_arguments(parser):
    """Options that every bench script takes."""
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir")
    parser.add_argument("--core", type=int)
    parser.add_argument("--signoff", action="store_true", help="take corner and folder from signoff")
    return parser


def bench_place(args, name):
    """Corner and run folder of a bench: signoff's under --signoff, else build/NAME/CORNER."""
    if args.signoff:
        if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_HEADER" not in os.environ:
            raise SystemExit("--signoff needs SIGNOFF_DIR and SIGNOFF_HEADER")
        corner, workdir = os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = args.corner
        workdir = Path(args.workdir or ROOT / "build" / name / corner)
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return corner, workdir


def cores():
    """Cores this bench may keep busy: signoff gives each bench run one (OMP_NUM_THREADS)."""
    given = os.environ.get("OMP_NUM_THREADS")
    if given:
        if not given.isdigit() or int(given) < 1:
            raise SystemExit(f"OMP_NUM_THREADS={given!r} is not a core count")
        return int(given)
    return len(os.sched_getaffinity(0))


def run(deck, rundir, corner=None, core=None, prepared=False):
    """Copy deck into rundir, prepare includes unless done, run ngspice in batch mode.

    Returns the exit code, the log and the CPU seconds of that ngspice alone, so runs
    made side by side are charged separately.
    """
    rundir = Path(rundir) if prepared else prepare(rundir, corner)
    target = rundir / Path(deck).name
    if Path(deck).resolve() != target.resolve():
        shutil.copy(deck, target)
    command = ["ngspice", "-b", target.name]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    with open(rundir / (target.stem + ".log"), "w") as log:
        process = subprocess.Popen(command, cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, rundir / (target.stem + ".log"), usage.ru_utime + usage.ru_stime


def report_cpu(spent, model_seconds, started):
    """CPU seconds of each deck and of the model, their sum with this process's own, and wall time."""
    for name, seconds in spent.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_model_s = {model_seconds:.1f}")
    print(f"cpu_s = {sum(spent.values()) + time.process_time():.1f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: rundeck.py CORNER DECK RUNDIR [CORE]")
    code, log, cpu = run(sys.argv[2], sys.argv[3], sys.argv[1],
                         int(sys.argv[4]) if len(sys.argv) > 4 else None)
    print(log.read_text())
    print(f"cpu_s = {cpu:.1f}")
    sys.exit(code)
