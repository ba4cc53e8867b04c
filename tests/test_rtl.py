"""Icarus checks of the logic against a Python model of the accumulator."""
import math
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in
           ("synth_accumulator.sv", "synth_registers.sv", "synth_logic.sv")]
TESTBENCH = ROOT / "tests" / "rtl" / "tb_synth_logic.sv"

STEPS = 200
GAIN = 2577            # 10.066 with 8 fractional bits
GAIN_LIMIT = 3315      # floor(1023 / 79 * 256)
CHANNELS = [0, 1, 40, 79, 80, 81, 83]
SAMPLE = re.compile(r"sample en (\d+) pre (\d+) band (\d+) p (\d+) s (\d+) code (\d+) "
                    r"residue (\d+) trim (\d+) bleed (\d+)")


def reference(channel, gain, steps, lag=1):
    """p, s, code and residue at each accumulator step, code lagging by `lag` steps."""
    frequency = 2400 + channel
    n = frequency // 80
    k = frequency - 80 * n
    g = Fraction(min(gain, GAIN_LIMIT), 256)
    accumulator = 0
    residues = []
    rows = []
    for _ in range(steps):
        accumulator += k
        carry = accumulator >= 80
        accumulator -= 80 * carry
        p, s = divmod(n + carry, 4)
        residues.append(accumulator)
        r = residues[-1 - lag] if len(residues) > lag else 0
        rows.append((p, s, min(1023, math.floor(g * r + Fraction(1, 2))), r))
    return rows


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path_factory.mktemp("rtl") / "tb_synth_logic.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(TESTBENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    def run(channel, gain=GAIN, steps=STEPS):
        result = subprocess.run(["vvp", "-n", str(image), f"+channel={channel}", f"+gain={gain}",
                                 f"+steps={steps}", "+seed=7"],
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        assert "done" in result.stdout, result.stdout[-2000:]
        return result.stdout
    return run


def parse(text):
    samples = [tuple(map(int, match.groups())) for match in SAMPLE.finditer(text)]
    reads = {int(a): int(v) for a, v in re.findall(r"^read (\d+) (\d+)$", text, re.M)}
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}
    return samples, reads, figures


def running(samples):
    """Rows (p, s, code, residue) from the first sample with pre released."""
    start = next(i for i, row in enumerate(samples) if row[0] == 1 and row[1] == 0)
    return [(p, s, code, residue) for _, _, _, p, s, code, residue, _, _ in samples[start:]], samples[:start]


# reference model sanity
def test_reference_known_values():
    rows = reference(40, GAIN, 4)
    assert [4 * p + s for p, s, _, _ in rows] == [30, 31, 30, 31]
    assert [code for _, _, code, _ in rows] == [0, 403, 0, 403]
    assert reference(83, GAIN, 1)[0][:2] == (7, 3)
    assert (8, 0) in [row[:2] for row in reference(83, GAIN, 80)]
    assert max(code for _, _, code, _ in reference(79, 1 << 13, 80)) == 1023


@pytest.mark.parametrize("channel", CHANNELS)
def test_accumulator_matches_reference(simulator, channel):
    samples, reads, figures = parse(simulator(channel))
    rows, before = running(samples)
    assert len(rows) >= STEPS
    assert rows[:STEPS] == reference(channel, GAIN, STEPS)

    # before the start the counters hold the integer ratio and the code is 0
    n = (2400 + channel) // 80
    for _, _, _, p, s, code, residue, _, _ in before:
        assert (4 * p + s, code, residue) == (n, 0, 0)
    assert reads[1] == channel
    assert figures["unknown_outputs"] == 0
    assert figures["off_edge_changes"] == 0


def test_code_lags_its_step_by_one_cycle(simulator):
    rows, _ = running(parse(simulator(40))[0])
    assert rows[:STEPS] == reference(40, GAIN, STEPS, lag=1)
    assert rows[:STEPS] != reference(40, GAIN, STEPS, lag=0)
    assert rows[:STEPS] != reference(40, GAIN, STEPS, lag=2)


def test_gain_is_capped(simulator):
    samples, reads, _ = parse(simulator(79, gain=4096))
    rows, _ = running(samples)
    assert reads[2] == GAIN_LIMIT
    assert rows[:STEPS] == reference(79, 4096, STEPS)
    assert max(code for _, _, code, _ in rows) == 1023


def test_outputs_known_and_fixed_fields(simulator):
    samples, reads, figures = parse(simulator(1, steps=20))
    assert figures["unknown_outputs"] == 0
    assert all(row[2] == 9 and row[7] == 4 and row[8] == 16 for row in samples)
    assert reads[5] == 4
    assert reads[7] >> 11 == 16
    assert (reads[6] >> 8) & 3 == 2
