"""Blocks bench at one corner: the block decks in their steady state, then the model."""
import argparse
import os
import re
import sys
import time
from pathlib import Path

from benches import rundeck, supply_spur
from benches.loop import BenchError, deck_copy, run_decks
from model import bands, cold_start, loop_gain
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
SPUR_BAND_LINES = ["* enable and band 8 through kit buffers\n"] + [
    f"xbuf_b{bit} {'sup' if bit == 3 else '0'} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2\n" for bit in range(4)]


def supply_spur_deck(rundir, band):
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a band of the oscillator")
    new = ["* enable and the lock band through kit buffers\n"] + [
        f"xbuf_b{bit} {'sup' if (band >> bit) & 1 else '0'} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2\n" for bit in range(4)]
    return deck_copy("supply_spur", rundir, list(zip(SPUR_BAND_LINES, new)))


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
    except ModelInputError as error:
        raise BenchError(f"the model cannot run: {error}") from None
    for name, value in rows.items():
        print(f"{name} = {value:.3f}")
    rundeck.report_cpu(spent, time.process_time() - model_started, started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
