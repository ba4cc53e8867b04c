"""Blocks bench at one corner: the block decks in their steady state, then the model."""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import measure, rundeck, supply_spur
from benches.loop import BenchError, deck_copy, run_decks
from model import bands, cold_start, jitter, loop_gain
from model.figures import ModelInputError

ROOT = Path(__file__).resolve().parent.parent

# The divider deck's fmax search, cut to its trials at 3.5 GHz and below: the 2440 MHz report
# and the 2.84 GHz step are left out to keep the bench inside its share of CPU.
DIVIDER_TRIALS = [
    ("let phase = 0\n", "let phase = 1\n"),
    ("let search = vector(2)\nlet search[0] = 2.84e9\nlet search[1] = 3.5e9\n",
     "let search = vector(2)\nlet search[0] = 3.5e9\nlet search[1] = 3.5e9\n"),
    ("        if index = 2\n", "        if index = 1\n"),
]


def divider_deck(rundir):
    return deck_copy("divider", rundir, DIVIDER_TRIALS)


# The supply spur deck drives band 8 through kit buffers from the rippled supply, so a copy
# drives the band that the vco deck finds nearest the channel instead. Its ones carry the ripple.
def band_buffer_lines(band, label):
    return [f"* enable and {label} through kit buffers\n"] + [
        f"xbuf_b{bit} {'sup' if (band >> bit) & 1 else '0'} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2\n" for bit in range(4)]


SPUR_BAND_LINES = band_buffer_lines(8, "band 8")


def supply_spur_deck(rundir, band):
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a band of the oscillator")
    return deck_copy("supply_spur", rundir, list(zip(SPUR_BAND_LINES, band_buffer_lines(band, "the lock band"))))


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"the {deck} deck printed no {name}")
    return values[name]


def divider_margin_pct(fmax_mhz, highest_mhz):
    """Margin of the divider's highest passing trial over the oscillator's highest frequency."""
    if fmax_mhz <= 0 or highest_mhz <= 0:
        raise BenchError("the divider passed no trial")
    return (fmax_mhz / highest_mhz - 1) * 100


# figures each deck hands on, printed under these names
PRINTED = {
    "vco": ["lock_band", "pushing_mhz_per_v", "pushing_10mhz_mhz_per_v", "ivreg_ma"],
    "ldo": ["dropout_v", "stack_margin_v", "ripple_gain_10mhz", "noise_nv_rthz", "startup_us", "ldo_settle_ns",
            "phase_margin_deg"],
    "vtune_window": ["low_rise_v", "low_fall_v", "high_rise_v", "high_fall_v", "window_ua", "window_delay_ns"],
    "loop_filter": ["filter_c1_pf", "filter_r2_kohm", "filter_c2_pf", "filter_r3_kohm"],
}


def lo_power(vco):
    """Largest power from vdd at a tuning point of the vco deck inside the channels, and its frequency.

    The vco deck's vdd feeds the LO buffer, the band bits' buffers and group B's bias divider,
    so this is the LO buffer with a few microwatts more.
    """
    points = []
    for key, power in vco.items():
        match = re.match(r"vdd_b(\d+)_v(\d+)_mw$", key)
        if not match:
            continue
        frequency = need(vco, f"f_b{match.group(1)}_v{match.group(2)}", "vco")
        if bands.CHANNELS_MHZ[0] <= frequency <= bands.CHANNELS_MHZ[-1]:
            points.append((power, frequency))
    if not points:
        raise BenchError("no tuning point of the vco deck with its vdd power lies inside the channels")
    return max(points)


def supply_products(vco, ldo):
    """The oscillator's pushing times the LDO's ripple gain at 10 MHz and its output noise.

    The noise from 1 to 10 MHz meets the static pushing at its low end and the 10 MHz one at
    its top, so it takes the larger. MHz/V times nV/rtHz is mHz/rtHz.
    """
    push_static = abs(need(vco, "pushing_mhz_per_v", "vco"))
    push_10mhz = abs(need(vco, "pushing_10mhz_mhz_per_v", "vco"))
    return dict(pushing_ripple_mhz_per_v=push_10mhz * need(ldo, "ripple_gain_10mhz", "ldo"),
                pushing_noise_hz_rthz=max(push_static, push_10mhz) * need(ldo, "noise_nv_rthz", "ldo") * 1e-3)


def spur_figures(rundir, log_figures):
    """The supply spur from the tank voltage that the supply spur deck wrote."""
    if log_figures.get("failed_measures") != 0:
        raise BenchError(f"the supply spur deck failed {log_figures.get('failed_measures')} measures")
    try:
        wave = supply_spur.read_wave(rundir / "spur_wave.txt")
        deviation, dbc, mean = supply_spur.spur_from_wave(*wave)
        drift = supply_spur.frequency_drift(*wave)
    except (OSError, ValueError, supply_spur.SpurError) as error:
        raise BenchError(f"supply spur not measured: {error}") from None
    # the spur is read in steady state only if vreg and the oscillator hold still over the window
    return dict(spur_deviation_khz=deviation / 1e3, spur_f_mhz=mean / 1e6, supply_spur_dbc=dbc,
                spur_vreg_drift_mv=need(log_figures, "vreg_drift_mv", "supply spur"), spur_f_drift_khz=drift / 1e3)


# the oscillator's running levels in the lock band, as the vco deck prints them
ISF_LEVELS = [("cm_run", "slow_tank_v"), ("ptail_run", "slow_ptail_v"), ("pgate_start", "start_pgate_v"),
              ("var_a_start", "start_var_a_v"), ("var_c_start", "start_var_c_v"), ("var_b_start", "start_var_b_v")]
ISF_BIASES = [("pgate_bias", "slow_pgate_bias_v"), ("bias_a", "slow_bias_a_v"), ("bias_b", "slow_bias_b_v")]


def lock_decks(folder, vco, vtune):
    """The ISF and pump noise decks at the lock band and vtune of 2440 MHz, and the DTC noise deck."""
    band = int(need(vco, "lock_band", "vco"))
    levels = " ".join(f"{name}={need(vco, figure, 'vco'):.4f}" for name, figure in ISF_LEVELS)
    biases = " ".join(f"{name}={need(vco, figure, 'vco'):.4f}" for name, figure in ISF_BIASES)
    isf = deck_copy("vco_isf", folder / "vco_isf_deck", [
        (".param lock_code=8 lock_vtune=0.9\n", f".param lock_code={band} lock_vtune={vtune:.4f}\n"),
        (".param cm_run=0.45 ptail_run=0.9 pgate_start=0.4 var_a_start=0.6 var_c_start=1.2 var_b_start=1.66\n",
         f".param {levels}\n"),
        (".param pgate_bias=0.4 bias_a=0.6 bias_b=1.66\n", f".param {biases}\n")])
    pump = deck_copy("noise_pump", folder / "noise_pump_deck",
                     [(".param lock_vtune=0.9\n", f".param lock_vtune={vtune:.4f}\n")])
    return dict(vco_isf=isf, noise_pump=pump, noise_dtc=ROOT / "benches/noise_dtc.sp")


def isf_figures(rundir, log_figures):
    """The ISF's rms and mean from the kicks in the tank voltage that the ISF deck wrote."""
    if log_figures.get("isf_failures") != 0:
        raise BenchError(f"the ISF deck failed {log_figures.get('isf_failures')} measures")
    charge = need(log_figures, "kick_charge_fc", "vco_isf") * 1e-15
    first = need(log_figures, "kick_first_ns", "vco_isf") * 1e-9
    period = need(log_figures, "kick_period_ns", "vco_isf") * 1e-9
    count = int(need(log_figures, "kick_count", "vco_isf"))
    try:
        time_axis, (tank,) = measure.read_table(rundir / "isf_wave.txt", 1)
        edges = measure.crossings(time_axis, tank, 0.0)
        kicks = first + period * np.arange(count)
        # the crossings of the start-up, 2 ns and more before the first kick, are left out
        phases, sensitivity = jitter.kick_sensitivity(edges[edges > first - 2e-9], kicks, charge)
        rms, mean = jitter.isf_moments(phases, sensitivity)
    except (measure.MeasureError, ModelInputError) as error:
        raise BenchError(f"ISF not measured: {error}") from None
    inside = edges[(edges > first) & (edges < kicks[-1])]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    charge_tank = jitter.tank_charge(frequency, need(log_figures, "isf_amplitude_v", "vco_isf"))
    result = dict(isf_rms_rad_per_fc=rms * 1e-15, isf_dc_rad_per_fc=mean * 1e-15, isf_f_mhz=frequency / 1e6,
                  isf_tank_charge_pc=charge_tank * 1e12, isf_gamma_rms=rms * charge_tank,
                  isf_gamma_dc=mean * charge_tank)
    return {name: float(value) for name, value in result.items()}


def jitter_figures(values, power_mw, workdir):
    """Random jitter by source at 2440 MHz and the jitter-power figure of merit, an estimate."""
    result = jitter.budget(values)
    total = result["total"]
    rows = dict(rj_ps=total * 1e12, fom_db=jitter.figure_of_merit_db(total, power_mw * 1e-3))
    for name, share in result["shares"].items():
        rows[f"rj_{name}_ps"] = share * 1e12
        rows[f"rj_{name}_pct"] = 100 * share ** 2 / total ** 2
    # make budget reads the inputs back to draw the spectra
    (workdir / "jitter_inputs.txt").write_text("".join(f"{name} = {float(value)!r}\n" for name, value in values.items()))
    return rows


def model_figures(values):
    """Band, loop and cold-start rows of the model from this corner's deck figures."""
    table = bands.tuning_table(values)
    result = dict(band_low_mhz=bands.band_low_mhz(table), band_high_mhz=bands.band_high_mhz(table),
                  band_overlap_mhz=bands.band_overlap_mhz(table))
    result.update({key: value for key, value in loop_gain.dynamics(values, table).items() if key != "rows"})
    try:
        start = cold_start.cold_start(values, table)
    except cold_start.ColdStartError as error:
        # a design failure, so the row stays without a figure and fails
        print(f"cold start not reached: {error}")
    else:
        result["cold_start_us"] = start["cold_start_us"]
        worst = start["worst"]
        print(f"cold start: worst channel {worst['channel']} MHz in band {worst['band']}, "
              f"{worst['offset_mhz']:+.1f} MHz at the preset, acquisition {worst['acquisition_us']:.1f} us")
    return result


def main(argv=None):
    args = rundeck.bench_arguments(argparse.ArgumentParser(description=__doc__)).parse_args(argv)
    corner, workdir = rundeck.bench_place(args, "blocks")
    vdd = float(os.environ.get("SIGNOFF_VDD", rundeck.CORNERS[corner]["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", rundeck.CORNERS[corner]["temp"]))
    started = time.time()

    # the supply spur deck runs in the vco deck's lock band
    results, spent = run_decks({"vco": ROOT / "benches/vco.sp"}, corner, workdir, args.core)
    band = int(need(results["vco"], "lock_band", "vco"))
    decks = {name: ROOT / f"benches/{name}.sp" for name in ("ldo", "loop_filter", "pump_current", "vtune_window")}
    decks["supply_spur"] = supply_spur_deck(workdir / "supply_spur_deck", band)
    decks["divider"] = divider_deck(workdir / "divider_deck")
    more, seconds = run_decks(decks, corner, workdir, args.core)
    results.update(more)
    spent.update(seconds)

    for deck, names in PRINTED.items():
        for name in names:
            print(f"{name} = {need(results[deck], name, deck):.6g}")
    vco, divider = results["vco"], results["divider"]
    highest = max(value for key, value in vco.items() if key.startswith("f_b"))
    print(f"divider_fmax_mhz = {need(divider, 'fmax_mhz', 'divider'):.0f}")
    print(f"divider_margin_pct = {divider_margin_pct(divider['fmax_mhz'], highest):.2f}")
    for name, value in spur_figures(workdir / "supply_spur", results["supply_spur"]).items():
        print(f"{name} = {value:.3f}")
    for name, value in supply_products(vco, results["ldo"]).items():
        print(f"{name} = {value:.3f}")
    power, frequency = lo_power(vco)
    print(f"lo_power_mw = {power:.3f}")
    print(f"lo_power_f_mhz = {frequency:.1f}")

    values = dict(vco, vdd=vdd)
    for deck in ("loop_filter", "pump_current"):
        values.update(results[deck])
    values["startup_us"] = need(results["ldo"], "startup_us", "ldo")
    model_started = time.process_time()
    try:
        rows = model_figures(values)
        table = bands.tuning_table(values)
        lock_vtune, _ = bands.lock_point(table, int(need(vco, "lock_band", "vco")), jitter.CHANNEL_MHZ, vdd)
    except ModelInputError as error:
        raise BenchError(f"the model cannot run: {error}") from None
    for name, value in rows.items():
        print(f"{name} = {value:.3f}")
    model_seconds = time.process_time() - model_started

    # random jitter, an estimate: ISF kicks and .noise at the lock point, then the model
    noise_results, noise_spent = run_decks(lock_decks(workdir, vco, lock_vtune), corner, workdir, args.core)
    spent.update(noise_spent)
    model_started = time.process_time()
    isf = isf_figures(workdir / "vco_isf", noise_results["vco_isf"])
    for name, value in isf.items():
        print(f"{name} = {value:.6g}")
    for deck in ("noise_pump", "noise_dtc"):
        if noise_results[deck].get(f"{deck}_failures") != 0:
            raise BenchError(f"the {deck} deck failed a measure")
        values.update(noise_results[deck])
    values.update(isf)
    values["vco_noise_pa_rthz"] = need(noise_results["vco_isf"], "vco_noise_pa_rthz", "vco_isf")
    values["noise_nv_rthz"] = need(results["ldo"], "noise_nv_rthz", "ldo")
    values["temp_c"] = temp
    # The figure of merit takes the oscillator core (drawn from vdd through the LDO) and its
    # LO buffer as measured in the ISF run. The rest of the synthesizer is not in this bench,
    # so the figure is optimistic by that share of the power.
    power = need(noise_results["vco_isf"], "isf_power_mw", "vco_isf")
    try:
        rows = jitter_figures(values, power, workdir)
    except ModelInputError as error:
        raise BenchError(f"the jitter estimate cannot run: {error}") from None
    print(f"random jitter below is an estimate from ISF kicks and .noise at the lock point, "
          f"{jitter.CHANNEL_MHZ} MHz, {jitter.F_LOW / 1e3:.0f} kHz to {jitter.F_HIGH / 1e6:.0f} MHz")
    print(f"fom_power_mw = {power:.3f}")
    for name, value in rows.items():
        print(f"{name} = {value:.3f}")
    model_seconds += time.process_time() - model_started
    rundeck.report_cpu(spent, model_seconds, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
