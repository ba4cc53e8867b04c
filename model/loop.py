"""Loop bench at one corner: block benches, settling run and transistor run."""
import argparse
import math
import os
import re
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from model import measure, rundeck
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F_REF = 80e6
T_REF = 1 / F_REF
MODULUS = 80
CHANNEL_MHZ = 2440
PHASE_STEP = 100e-12
CODE_BITS = 10
TRIM_CODE = 4
BLEED_ZERO = 16
SETTLE_CYCLES = 320
TRANSISTOR_CYCLES = 12

# ngspice also prints "Error:" for a model expression that overflows during a Newton
# iteration it then recovers from, so only these lines mean a run has failed
FATAL = re.compile(r"simulation\(s\) aborted|Timestep too small|no such vector|unknown subckt|"
                   r"Error on line|incomplete or empty netlist|could not find a valid modelname|"
                   r"fatal error|Error: measure", re.I)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def accumulator(channel_mhz, steps, start=0):
    """Ratios and residues of the modulus-80 accumulator, one entry a step."""
    frequency = 2400 + channel_mhz if channel_mhz < 100 else channel_mhz
    integer = frequency // MODULUS
    increment = frequency - MODULUS * integer
    value, ratios, residues = start, [], []
    for _ in range(steps):
        value += increment
        carry = value >= MODULUS
        value -= MODULUS * carry
        ratios.append(integer + carry)
        residues.append(value)
    return ratios, residues


def ratio_bits(ratio):
    """p and s of the pulse-swallow divider for ratio 4p + s with p >= s."""
    return {30: (7, 2), 31: (7, 3), 32: (8, 0)}[ratio]


def dtc_code(gain, residue):
    """round(g r) as the logic rounds it, halves up, saturated at full scale."""
    return min(int(math.floor(gain * residue + 0.5)), 2 ** CODE_BITS - 1)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, rundir, corner, core, prepared=True):
    started = cpu_seconds()
    code, log = rundeck.run(deck, rundir, corner, core, prepared=prepared)
    text = log.read_text()
    spent = cpu_seconds() - started
    if code != 0 or FATAL.search(text):
        raise BenchError(f"{deck}: ngspice failed, see {log}")
    return text, spent


# oscillator fit

def trapezoid_ratio(frequency, step):
    """Frequency that trapezoidal integration gives an LC tank, over the true one."""
    theta = 2 * math.pi * frequency * step
    return 2 * math.atan(theta / 2) / theta


def oscillator_fit(vco, vdd):
    """Band nearest the channel at 0.9 V, its tuning curve, load and lock voltage.

    The vco bench runs about 55 steps a cycle, where the trapezoidal rule
    slows an LC tank by 0.1 %; the curve is corrected to the true frequency,
    which the 200-step transistor run reproduces within 0.01 %.
    """
    if "step_ps" not in vco:
        raise BenchError("the vco bench printed no step_ps")
    step = vco["step_ps"] * 1e-12
    vco = {key: (value / trapezoid_ratio(value * 1e6, step) if key.startswith("f_b") else value)
           for key, value in vco.items()}
    target = CHANNEL_MHZ
    bands = sorted({int(m.group(1)) for key in vco for m in [re.match(r"f_b(\d+)_v900$", key)] if m})
    if not bands:
        raise BenchError("the vco bench printed no f_bN_v900")
    # the vco bench picks the band and prints its finer tuning points
    band = int(vco["lock_band"]) if "lock_band" in vco else min(
        bands, key=lambda b: abs(vco[f"f_b{b}_v900"] - target))
    # the cubic covers 0.7 to 1.1 V, where the loop works; the varactor flattens beyond
    points = sorted((int(m.group(1)) / 1000, vco[key] * 1e6)
                    for key in vco for m in [re.match(rf"f_b{band}_v(\d+)$", key)] if m
                    and 650 <= int(m.group(1)) <= 1150)
    if len(points) < 4:
        raise BenchError(f"band {band}: fewer than four tuning points")
    volts = np.array([p[0] for p in points])
    hertz = np.array([p[1] for p in points])
    degree = min(3, len(points) - 1)
    coefficients = np.polyfit(volts - 0.9, hertz, degree)[::-1]
    coefficients = np.concatenate([coefficients, np.zeros(4 - len(coefficients))])
    grid = np.linspace(volts.min(), volts.max(), 2001)
    curve = np.polyval(coefficients[::-1], grid - 0.9)
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band}: tuning curve is not monotonic")
    if not curve[0] <= target * 1e6 <= curve[-1]:
        raise BenchError(f"band {band} does not reach {target} MHz")
    lock = float(np.interp(target * 1e6, curve, grid))
    capacitance = vco.get(f"cvtune_b{band}_ff")
    if capacitance is None:
        raise BenchError(f"the vco bench printed no cvtune_b{band}_ff")
    return dict(band=band, coefficients=coefficients, vlock=lock,
                cvt=capacitance * 1e-15, gain=float(np.polyval(np.polyder(coefficients[::-1]), lock - 0.9)))


# stimulus helpers

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def digital_source(name, node, levels, times, vdd, edge=100e-12):
    """A logic level that changes at the given times, through 100 ohm as a buffer would drive it."""
    points = [(0.0, levels[0] * vdd)]
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points += [(when, before * vdd), (when + edge, after * vdd)]
    return f"v{name} {node}_src 0 {pwl(points)}\nr{name} {node}_src {node} 100"


def constant_bits(prefix, value, bits, vdd):
    lines = []
    for bit in range(bits):
        level = (value >> bit) & 1
        lines.append(f"v{prefix}{bit} l_{prefix}{bit} 0 {level * vdd}")
    return "\n".join(lines)


# settling run

QUARTER = T_REF / 4
SUPPLIES = ["", "* supplies and pins", "vsupply vdd_src 0 {vdd}", "rsupply vdd_src vdd 0.2",
            "vbandgap vbg_src 0 {vbg}", "rbandgap vbg_src vbg 1k"]


def settle_deck(fit, gain, vdd, cycles, phase0, start_vtune):
    """Deck text of the settling run: reference edges at m T + T/4."""
    f0 = CHANNEL_MHZ * 1e6
    ratios, residues = accumulator(CHANNEL_MHZ - 2400, cycles)
    edge_residue = [0] + residues[:cycles - 1]
    rho_points, code_times, codes = [(0.0, 0.0)], [], [0]
    for m in range(1, cycles):
        change = m * T_REF - T_REF / 2
        rho_points += [(change, edge_residue[m - 1] / MODULUS),
                       (change + 50e-12, edge_residue[m] / MODULUS)]
        code_times.append(m * T_REF - QUARTER)
        codes.append(dtc_code(gain, edge_residue[m]))
    k = fit["coefficients"]
    lines = [
        "* settling run: behavioural oscillator and dividers, transistor pfd, dtc, pump, filter and bias",
        ".include header.spice",
        ".include cells.spice",
        ".include synth_top.sp",
        ".include osc_divider.sp",
        *SUPPLIES,
        f"vref ref_src 0 pulse(0 {{vdd}} {QUARTER - 25e-12:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
        "rref ref_src refin 50",
        "",
        "* the LDO's bias input, as the LDO loads it",
        "xibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* logic levels",
        "ven l_en 0 {vdd}",
        "vpre l_pre 0 0",
        constant_bits("t", TRIM_CODE, 3, vdd),
        constant_bits("o", BLEED_ZERO, 5, vdd),
    ]
    for bit in range(CODE_BITS):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(digital_source(f"c{bit}", f"l_c{bit}", levels, code_times, vdd))
    lines += [
        "",
        "* oscillator and dividers",
        f"vrho rho 0 {pwl(rho_points)}",
        f"xosc vtune rho rawdiv 0 osc_divider f0={f0:.6e} fref={F_REF:.6e} vc=0.9 "
        f"k0={k[0]:.6e} k1={k[1]:.6e} k2={k[2]:.6e} k3={k[3]:.6e} cvt={fit['cvt']:.4e} vhigh={{vdd}} tdel={QUARTER:.6e}",
        "xdiva rawdiv 0 0 vdd vdd divb sky130_fd_sc_hd__inv_2",
        "xdivb divb 0 0 vdd vdd div sky130_fd_sc_hd__inv_2",
        "",
        "xcore vdd 0 vbg refin div vtune refclk sign ibn en l_en l_pre "
        + " ".join(f"l_c{b}" for b in range(CODE_BITS)) + " l_t0 l_t1 l_t2 "
        + " ".join(f"l_o{b}" for b in range(5)) + " synth_core",
        "",
        f".ic v(xcore.xpfd.resetb)=0 v(xcore.cp)={start_vtune} v(xcore.xfilter.mid)={start_vtune} v(vtune)={start_vtune} "
        f"v(xosc.x)={phase0:.6e}",
        ".options trtol=1 reltol=1e-4 klu",
        f".tran 0.1n {cycles * T_REF:.6e}",
        ".control",
        "set num_threads=1",
        "save v(refclk) v(xcore.dtcout) v(vtune)",
        "run",
        "wrdata settle_edges.txt v(refclk) v(xcore.dtcout) v(vtune)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_errors(rundir, vdd):
    time_axis, (reference, divider, vtune) = measure.read_table(rundir / "settle_edges.txt", 3)
    reference_edges = measure.crossings(time_axis, reference, vdd / 2, rising=True)
    divider_edges = measure.crossings(time_axis, divider, vdd / 2, rising=True)
    errors = measure.pair_errors(reference_edges, divider_edges, T_REF)
    return reference_edges, errors, vtune[-1]


def reference_path_delay(reference_edges):
    """Source edge (its midpoint at m T + T/4) to the PFD's reference input."""
    delays = (reference_edges - QUARTER) % T_REF
    if np.ptp(delays) > 2e-12 or delays.mean() > 1e-9:
        raise BenchError("reference path delay is not constant")
    return float(delays.mean())


def settling_run(fit, gain, vdd, corner, workdir, core, cycles=SETTLE_CYCLES, behavioural=None):
    """Two passes: a short one places the start 100 ps late, the long one settles."""
    f0 = CHANNEL_MHZ * 1e6
    start = 0.9
    spent = 0.0
    phase0 = -PHASE_STEP * f0
    for attempt in range(2):
        rundir = workdir / f"settle_place{attempt}"
        prepare_loop_folder(rundir, corner, behavioural)
        (rundir / "settle.sp").write_text(settle_deck(fit, gain, vdd, 3, phase0, start))
        _, seconds = run_deck(rundir / "settle.sp", rundir, corner, core)
        spent += seconds
        edges, errors, _ = settle_errors(rundir, vdd)
        phase0 += (errors[0] - PHASE_STEP) * f0
        path_delay = reference_path_delay(edges)
    rundir = workdir / "settle"
    prepare_loop_folder(rundir, corner, behavioural)
    (rundir / "settle.sp").write_text(settle_deck(fit, gain, vdd, cycles, phase0, start))
    _, seconds = run_deck(rundir / "settle.sp", rundir, corner, core)
    spent += seconds
    edges, errors, final_vtune = settle_errors(rundir, vdd)
    settled = measure.settle_khz(errors, T_REF, f0) if errors.size >= 32 else None
    return dict(errors=errors, vtune=final_vtune, cpu=spent, path_delay=path_delay, settle_khz=settled)


# blocks replaced by behavioural stand-ins while a loop is first closed; empty in every bench
STAND_INS = ()


def prepare_loop_folder(rundir, corner, behavioural=None):
    behavioural = STAND_INS if behavioural is None else behavioural
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundeck.prepare(rundir, corner, behavioural)
    shutil.copy(ROOT / "circuits/synth_top.sp", rundir / "synth_top.sp")
    shutil.copy(ROOT / "benches/behavioural/osc_divider.sp", rundir / "osc_divider.sp")
    return rundir


# transistor run

LOGIC_INPUTS = ["clock", "rst_n", "sign"] + [f"band{b}" for b in (3, 2, 1, 0)] + [f"gain{b}" for b in range(13, -1, -1)]
LOGIC_OUTPUTS = (["en", "pre"] + [f"b{b}" for b in (3, 2, 1, 0)] + [f"p{b}" for b in (3, 2, 1, 0)]
                 + ["s1", "s0"] + [f"c{b}" for b in range(9, -1, -1)] + ["t2", "t1", "t0"]
                 + [f"o{b}" for b in range(4, -1, -1)] + [f"r{b}" for b in range(6, -1, -1)])
# The logic holds these at one value through the run. d_cosim's outputs are zero at the
# operating point, which would start the bias, LDO and oscillator from off, so the bench
# drives them at their running values and checks the logic's own copies against them.
HELD = ["en"] + [f"b{b}" for b in range(4)] + [f"t{b}" for b in range(3)] + [f"o{b}" for b in range(5)]
TOP_LOGIC_PINS = (["en", "pre"] + [f"c{b}" for b in range(10)] + [f"t{b}" for b in range(3)]
                  + [f"o{b}" for b in range(5)] + [f"b{b}" for b in range(4)]
                  + [f"p{b}" for b in range(4)] + ["s0", "s1"])


def held_levels(band):
    levels = {"en": 1}
    levels.update({f"b{b}": (band >> b) & 1 for b in range(4)})
    levels.update({f"t{b}": (TRIM_CODE >> b) & 1 for b in range(3)})
    levels.update({f"o{b}": (BLEED_ZERO >> b) & 1 for b in range(5)})
    return levels


def gain_register(lsb_seconds):
    """DTC gain in the register's format: codes per residue step, 8 fractional bits."""
    period = 1 / (CHANNEL_MHZ * 1e6)
    return min(int(round(256 * period / MODULUS / lsb_seconds)), 3315)


def reference_source(switch, rising, falling, vdd, edge=50e-12):
    """Reference source expression: a copy of the DTC output until switch, then the given edges.

    Both runs of the transistor bench use this one expression, so their netlists and operating
    points are the same and the main run repeats the start-up run exactly until switch.
    """
    points = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        points += [(up - edge / 2, 0.0), (up + edge / 2, vdd), (down - edge / 2, vdd), (down + edge / 2, 0.0)]
    points.append((1.0, 0.0))
    table = ", ".join(f"{t:.6e}, {v:.4g}" for t, v in points)
    return f"time < {switch:.6e} ? v(xtop.xcore.dtcout) : pwl(time, {table})"


def transistor_deck(fit, gain, vdd, library, reference, release, stop, kick, outputs):
    step = 1 / (CHANNEL_MHZ * 1e6) / 200
    held = held_levels(fit["band"])
    bits = {"band": fit["band"], "gain": gain}
    input_nodes = ["d_clock", "d_rst_n", "d_sign"]
    constants = []
    for name in LOGIC_INPUTS[3:]:
        field, bit = (name[:4], int(name[4:])) if name.startswith("band") else (name[:4], int(name[4:]))
        level = (bits[field] >> bit) & 1
        input_nodes.append("d_one" if level else "d_zero")
    output_nodes = [f"d_{name}" for name in LOGIC_OUTPUTS]
    bridged = [name for name in LOGIC_OUTPUTS if name not in HELD]
    lines = [
        "* transistor run: every analog block on transistors, logic in d_cosim, started in lock",
        ".include header.spice",
        ".include cells.spice",
        ".include synth_top.sp",
        *SUPPLIES,
        f"bref ref_src 0 v={{{reference}}}",
        "rref ref_src refin 50",
        f"vreset rst_src 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})",
        "",
        "* mixer load on each LO output",
        "xloadp lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4",
        "xloadn lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4",
        "",
        "* controls that the logic holds through the run",
    ]
    for name in HELD:
        lines.append(f"vheld_{name} l_{name} 0 {held[name] * vdd}")
    lines += [
        "",
        "* logic",
        "vone one 0 {vdd}",
        "azero [zero_analog] [d_zero] tobit",
        "vzero zero_analog 0 0",
        "aone [one] [d_one] tobit",
        "ain [refclk rst_src sign] [d_clock d_rst_n d_sign] tobit",
        ".model tobit adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)",
        "alogic [" + " ".join(input_nodes) + "] [" + " ".join(output_nodes) + "] logic",
        f'.model logic d_cosim simulation="{library}" delay=300p',
        "aout [" + " ".join(f"d_{name}" for name in bridged) + "] ["
        + " ".join(f"l_{name}" if name in TOP_LOGIC_PINS else f"logic_{name}" for name in bridged) + "] toanalog",
        "acheck [" + " ".join(f"d_{name}" for name in HELD) + "] ["
        + " ".join(f"logic_{name}" for name in HELD) + "] toanalog",
        ".model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "",
        "xtop vdd 0 vbg refin refclk sign lop lon " + " ".join(f"l_{name}" for name in
            ["en", "pre"] + [f"c{b}" for b in range(10)] + [f"t{b}" for b in range(3)]
            + [f"o{b}" for b in range(5)] + [f"b{b}" for b in range(4)]
            + [f"p{b}" for b in range(4)] + ["s0", "s1"]) + " synth_top",
        "",
        # the PFD's flip-flops start reset, as they are in lock between edges
        f".ic v(xtop.xcore.xpfd.resetb)=0 v(xtop.vtune)={fit['vlock']:.5f} v(xtop.xcore.cp)={fit['vlock']:.5f} "
        f"v(xtop.xcore.xfilter.mid)={fit['vlock']:.5f}"
        + (f" v(xtop.outp)={kick[0]:.5f} v(xtop.outn)={kick[1]:.5f}" if kick else ""),
        ".nodeset v(xtop.vreg)=1.2",
        # KLU is three times faster than the default solver here, but stops with a time step
        # too small after a nanosecond unless every node has a small shunt. 100 pS to ground
        # drains 0.3 nA from the filter, a drift of 9 kHz a cycle that the run does not see.
        ".options reltol=1e-4 method=trap klu rshunt=1e10",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "set num_threads=1",
        "save " + " ".join(outputs),
        "run",
        "wrdata transistor.txt " + " ".join(outputs),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The pump's net charge is read where it lands: the currents leaving cp through C1, R2 and R3.
# A switch transistor's id leaves out part of the charge that its capacitances carry, which
# read as 11 fC an edge in the first runs.
FILTER_CURRENTS = ["@c.xtop.xcore.xfilter.xc1.c1[i]", "@r.xtop.xcore.xfilter.xr2.rhead[i]",
                   "@r.xtop.xcore.xfilter.xr3.rhead[i]"]


def transistor_outputs(rundir):
    ratio_nodes = [f"v(xtop.p{b})" for b in range(4)] + ["v(xtop.s0)", "v(xtop.s1)"]
    residue_nodes = [f"v(logic_r{b})" for b in range(7)]
    held_nodes = [f"v(logic_{name})" for name in HELD]
    return (["v(refclk)", "v(xtop.xcore.dtcout)", "v(xtop.div)", "v(xtop.outp)", "v(xtop.outn)"]
            + FILTER_CURRENTS + ["i(vsupply)", "v(xtop.vtune)"] + ratio_nodes + residue_nodes + held_nodes)


def decode(values, vdd):
    return sum((1 << bit) * (value > vdd / 2) for bit, value in enumerate(values))


def transistor_run(fit, gain, vdd, corner, workdir, core, library, path_delay, cycles=TRANSISTOR_CYCLES,
                   initial_error=0.0, step_cycle=2):
    """Start in lock, run the cycles, step the reference by 100 ps after step_cycle."""
    f0 = CHANNEL_MHZ * 1e6
    spent = 0.0

    # The coil shorts outp to outn at dc, so 3 mV each way at the operating point leaves
    # 2 mA in the coil at the start, which kicks the tank to about 0.1 V. A larger kick
    # stops KLU at the first time step.
    kick = (0.6 + 0.003, 0.6 - 0.003)

    # Start-up run. The oscillator and dividers need about 20 ns to settle from the kick, and
    # the first divider cycles are of any length, so the reference follows the DTC output
    # there; the PFD then sees both edges together and the pump stays quiet, as in lock.
    # The run stops at the first DTC edge after 20 ns, which anchors the main run.
    settle_time = 20e-9
    rundir = prepare_loop_folder(workdir / "transistor_start", corner)
    outputs = ["v(xtop.xcore.dtcout)", "v(xtop.div)"] + [f"v(xtop.p{b})" for b in range(4)] + ["v(xtop.s0)", "v(xtop.s1)"]
    reference = reference_source(1.0, [0.5], [0.6], vdd)
    deck = transistor_deck(fit, gain, vdd, library, reference, 1.0, settle_time + 20e-9, kick, outputs)
    deck = re.sub(r"^run$", f"stop when time > {settle_time:.3e} when v(xtop.xcore.dtcout) > {0.75 * vdd:.3f}\nrun",
                  deck, count=1, flags=re.M)
    (rundir / "start.sp").write_text(deck)
    _, seconds = run_deck(rundir / "start.sp", rundir, corner, core)
    spent += seconds
    time_axis, values = measure.read_table(rundir / "transistor.txt", len(outputs))
    dtc_rising = measure.crossings(time_axis, values[0], vdd / 2)
    dtc_falling = measure.crossings(time_axis, values[0], vdd / 2, rising=False)
    divider_edges = measure.crossings(time_axis, values[1], vdd / 2)
    later = dtc_rising[dtc_rising > settle_time]
    if later.size == 0:
        raise BenchError("no DTC edge between 20 and 40 ns in the start-up run")
    first = later[0]
    early_falling = dtc_falling[dtc_falling < first]
    opening = divider_edges[divider_edges < first][-1]
    at_first = np.searchsorted(time_axis, opening)
    p_bits = decode([values[2 + b][at_first] for b in range(4)], vdd)
    s_bits = decode([values[6 + b][at_first] for b in range(2)], vdd)
    first_ratio = 4 * p_bits + s_bits
    if first_ratio not in (30, 31, 32):
        raise BenchError(f"the first divider cycle has ratio {first_ratio}")

    # reference edges: the first on the anchor, the second one cycle of that ratio later
    source = [first - path_delay, first - path_delay + first_ratio / f0]
    while len(source) < cycles:
        source.append(source[-1] + T_REF)
    source = np.array(source)
    source -= initial_error
    source[step_cycle:] += PHASE_STEP
    stop = source[-1] + T_REF / 2 + path_delay + 0.2e-9
    # switch between the last early falling edge and the anchor
    switch = (early_falling[-1] + first) / 2 if early_falling.size else first - 1e-9
    reference = reference_source(switch, list(source), list(source + T_REF / 2), vdd)
    rundir = prepare_loop_folder(workdir / "transistor", corner)
    outputs = transistor_outputs(rundir)
    (rundir / "transistor.sp").write_text(transistor_deck(fit, gain, vdd, library, reference,
                                                          source[0] + 1e-9, stop, kick, outputs))
    _, seconds = run_deck(rundir / "transistor.sp", rundir, corner, core)
    spent += seconds
    return analyse_transistor(rundir, outputs, vdd, source + path_delay, spent, held_levels(fit["band"]))


def analyse_transistor(rundir, outputs, vdd, expected_reference, spent, held):
    time_axis, values = measure.read_table(rundir / "transistor.txt", len(outputs))
    column = {name: index for index, name in enumerate(outputs)}
    reference_edges = measure.crossings(time_axis, values[0], vdd / 2)
    reference_edges = reference_edges[reference_edges > expected_reference[0] - T_REF / 4]
    if reference_edges.size != len(expected_reference):
        raise BenchError(f"{reference_edges.size} reference edges, expected {len(expected_reference)}")
    dtc_edges = measure.crossings(time_axis, values[1], vdd / 2)
    errors = measure.pair_errors(reference_edges, dtc_edges, T_REF)

    # oscillator cycles between divider edges against the ratio loaded at the opening edge
    divider_edges = measure.crossings(time_axis, values[2], vdd / 2)
    oscillator_edges = measure.crossings(time_axis, values[3] - values[4], 0.0)
    divider_edges = divider_edges[divider_edges >= reference_edges[0] - T_REF / 2]
    counts = measure.cycle_counts(oscillator_edges, divider_edges)
    commanded = []
    for edge in divider_edges[:-1]:
        index = np.searchsorted(time_axis, edge)
        p_bits = decode([values[column[f"v(xtop.p{b})"]][index] for b in range(4)], vdd)
        s_bits = decode([values[column[f"v(xtop.s{b})"]][index] for b in range(2)], vdd)
        commanded.append(4 * p_bits + s_bits if p_bits >= s_bits and p_bits in (7, 8) else -1)
    count_errors = measure.count_errors(counts, commanded)

    # net pump charge into the filter each reference cycle
    current = values[5] + values[6] + values[7]
    charges = measure.cycle_charges(time_axis, current, reference_edges, T_REF)
    sign_errors = measure.sign_errors(errors, charges)

    residues = []
    for edge in dtc_edges[[np.argmin(np.abs(dtc_edges - r)) for r in reference_edges]]:
        index = np.searchsorted(time_axis, edge)
        residues.append(decode([values[column[f"v(logic_r{b})"]][index] for b in range(7)], vdd))
    residual = measure.residue_residual(errors, residues)

    held_wrong = 0
    for name in HELD:
        logic_copy = values[column[f"v(logic_{name})"]]
        judged = time_axis > reference_edges[0]
        expected = bool(held[name])
        held_wrong += int(np.any((logic_copy[judged] > vdd / 2) != expected))

    window = (time_axis >= reference_edges[0]) & (time_axis <= reference_edges[-1])
    power = measure.average_power(time_axis[window], values[column["i(vsupply)"]][window], vdd)
    return dict(errors=errors, charges=charges, counts=counts, commanded=commanded,
                residues=residues, count_errors=count_errors, sign_errors=sign_errors,
                residual=residual, power=power, held_wrong=held_wrong, cpu=spent,
                vtune=values[column["v(xtop.vtune)"]][-1])



# block benches

def block_benches(corner, workdir, core):
    """vco, divider and dtc benches at the corner, in parallel, one core each."""
    import concurrent.futures
    names = ["vco", "divider", "dtc"]
    cores = [None] * 3 if core is None else [core] * 3
    started = cpu_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(rundeck.run, ROOT / f"benches/{name}.sp", workdir / name, corner, cores[i])
                for i, name in enumerate(names)}
        results = {}
        for name, job in jobs.items():
            code, log = job.result()
            text = log.read_text()
            if code != 0 or FATAL.search(text):
                raise BenchError(f"bench {name} failed, see {log}")
            results[name] = figures(text)
    return results, cpu_seconds() - started


def report_settle(result):
    errors = result["errors"]
    print("settling run: mean PFD time error of each 16-cycle window (ps)")
    for start in range(0, len(errors) - 15, 16):
        print(f"  cycles {start:3d}-{start + 15:3d}  {np.mean(errors[start:start + 16]) * 1e12:9.2f}")


def report_transistor(result):
    print("transistor run: each reference cycle")
    print("  cycle  error_ps  charge_fC  residue")
    for n, (error, charge, residue) in enumerate(zip(result["errors"], result["charges"], result["residues"])):
        print(f"  {n:5d}  {error * 1e12:8.2f}  {charge * 1e15:9.2f}  {residue:7d}")
    print("  divider cycle counts: " + " ".join(str(c) for c in result["counts"]))
    print("  commanded ratios:     " + " ".join(str(c) for c in result["commanded"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir")
    parser.add_argument("--core", type=int)
    parser.add_argument("--signoff", action="store_true", help="take corner and folder from signoff")
    parser.add_argument("--full", action="store_true", help="full transistor lock from a 100 ps error")
    parser.add_argument("--cycles", type=int)
    args = parser.parse_args(argv)

    if args.signoff:
        if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_HEADER" not in os.environ:
            raise SystemExit("--signoff needs SIGNOFF_DIR and SIGNOFF_HEADER")
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    else:
        corner = args.corner
        workdir = Path(args.workdir or ROOT / "build/loop" / corner)
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", rundeck.CORNERS[corner]["vdd"]))
    library = ROOT / "build/cosim/synth_cosim.so"
    if not library.is_file():
        raise SystemExit(f"{library} is missing: run make cosim")

    started = time.time()
    blocks, cpu_blocks = block_benches(corner, workdir / "blocks", args.core)
    fit = oscillator_fit(blocks["vco"], vdd)
    dtc = blocks["dtc"]
    if "lsb_ps" not in dtc:
        raise BenchError("the dtc bench printed no lsb_ps")
    gain = gain_register(dtc["lsb_ps"] * 1e-12)
    print(f"corner {corner}: band {fit['band']}, lock at vtune {fit['vlock']:.3f} V, "
          f"gain {fit['gain'] / 1e6:.1f} MHz/V, vtune load {fit['cvt'] * 1e15:.0f} fF, "
          f"DTC LSB {dtc['lsb_ps']:.3f} ps, gain register {gain} ({gain / 256:.3f})")
    for key in ("ratio_errors", "fmax_mhz", "div_latency_skew_ps"):
        if key in blocks["divider"]:
            print(f"divider {key}: {blocks['divider'][key]:g}")
    print(f"cpu_blocks_s = {cpu_blocks:.0f}")

    if args.full:
        cycles = args.cycles or 160
        placement = settling_run(fit, gain / 256, vdd, corner, workdir, args.core, cycles=3)
        result = transistor_run(fit, gain, vdd, corner, workdir, args.core, library,
                                placement["path_delay"], cycles=cycles,
                                initial_error=PHASE_STEP, step_cycle=cycles)
        report_transistor(result)
        errors = result["errors"]
        print(f"settle_khz = {measure.settle_khz(errors, T_REF, CHANNEL_MHZ * 1e6):.3f}")
        print(f"cpu_full_s = {result['cpu']:.0f}")
        return 0

    settle = settling_run(fit, gain / 256, vdd, corner, workdir, args.core, args.cycles or SETTLE_CYCLES)
    report_settle(settle)
    print(f"settle_khz = {settle['settle_khz']:.3f}")
    print(f"cpu_settle_s = {settle['cpu']:.0f}")

    result = transistor_run(fit, gain, vdd, corner, workdir, args.core, library, settle["path_delay"])
    report_transistor(result)
    print(f"residual after cancellation: {result['residual'] * 1e12:.2f} ps at the largest residue")
    if result["held_wrong"]:
        raise BenchError(f"{result['held_wrong']} held controls differ from the logic's own outputs")
    print(f"count_errors = {result['count_errors']}")
    print(f"sign_errors = {result['sign_errors']}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"cpu_transistor_s = {result['cpu']:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
