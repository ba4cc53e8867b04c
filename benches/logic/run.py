"""Logic bench: the cocotb cases around the plant, then the Icarus reset test."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOP = "synth_logic"


class BenchError(Exception):
    pass


def copy_rtl(source, target, fault):
    """Copy the RTL, and patch the copy for a planted fault; the source is never touched."""
    sources = sorted(source.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {source}")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for path in sources:
        shutil.copy2(path, target / path.name)
    if fault:
        patch = HERE / "faults" / f"{fault}.patch"
        if not patch.is_file():
            raise BenchError(f"no fault named {fault}")
        result = subprocess.run(["patch", "-p2", "--batch", "--forward", "-d", str(target), "-i", str(patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"fault {fault} does not apply:\n{result.stdout}{result.stderr}")
    return sorted(target.glob("*.sv"))


def run_cases(sources, work, case):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}")

    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    xml = work / "results.xml"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=work / "sim", timescale=("1ps", "1ps"),
                 always=True, log_file=work / "build.log")
    environment = {"LOGIC_BENCH_RESULTS": str(results),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module="benches.logic.cases", hdl_toplevel=TOP, build_dir=work / "sim", test_dir=work,
                results_xml=str(xml), extra_env=environment, testcase=case, seed=1,
                log_file=work / "cases.log")

    outcome = collect(xml, results, work / "cases.log")
    missing = sorted(set(case.split(",") if case else expected_cases()) - {name for name, *_ in outcome})
    if missing:
        raise BenchError(f"the simulation stopped before {', '.join(missing)}, see {work / 'cases.log'}")
    return outcome


def expected_cases():
    source = (HERE / "cases.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", source, re.MULTILINE)


def collect(xml, results, log="the simulator's log"):
    """Every case in cocotb's results file, with its checks, or one failed check if it stopped early."""
    if not xml.is_file():
        raise BenchError(f"no results from the simulation, see {log}")
    try:
        names = [test.get("name") for test in ElementTree.parse(xml).getroot().iter("testcase")]
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results {xml}: {error}")
    if not names:
        raise BenchError(f"the simulation ran no case, see {log}")
    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            try:
                record = json.loads(line)
                figures = {name: float(value) for name, value in record.get("figures", {}).items()}
                records[record["case"]] = (record["checks"], record["cycles"], figures)
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise BenchError(f"unreadable case record in {results}: {error}")
    stopped = ([("finished", False, "the case stopped before its checks")], 0, {})
    return [(name, *records.get(name, stopped)) for name in names]


def failed_checks(outcome):
    return [(name, label, detail) for name, checks, *_ in outcome for label, passed, detail in checks if not passed]


def case_figures(outcome, name):
    """Each case's value of one figure, in case order, and the largest of them."""
    values = [(case, figures[name]) for case, _, _, figures in outcome if name in figures]
    return values, max((value for _, value in values), default=None)


def run_reset_test(sources, work):
    image = work / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(HERE / "reset_test.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / "reset_test.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("output bit"):
            print(line)
    return unknown_outputs(run.stdout, run.returncode)


def unknown_outputs(text, returncode=0):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if returncode != 0 or len(found) != 1 or "samples = " not in text:
        raise BenchError("the reset test did not finish")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fault", help="planted fault, a patch in benches/logic/faults")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--case", help="run only these cases (comma-separated)")
    arguments = parser.parse_args(argv)

    rtl = Path(os.environ.get("LOGIC_RTL", ROOT / "rtl")).resolve()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "patch"):
        if not shutil.which(tool):
            print(f"{tool} is not on PATH", file=sys.stderr)
            return 2

    try:
        sources = copy_rtl(rtl, work / "rtl", arguments.fault)
        outcome = run_cases(sources, work, arguments.case)
        unknown = run_reset_test(sources, work)
    except (BenchError, RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    failed = failed_checks(outcome)
    for name, label, detail in failed:
        print(f"FAIL {name}: {label} ({detail})")
    tones, loudest = case_figures(outcome, "offset_tone_dbc")
    for name, value in tones:
        print(f"offset loop's tone in {name}: {value:.1f} dBc")
    print(f"rtl: {rtl}{' with fault ' + arguments.fault if arguments.fault else ''}")
    print(f"cases = {len(outcome)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    if loudest is not None:
        print(f"offset_tone_dbc = {loudest:.2f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    sys.exit(main())
