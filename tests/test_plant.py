"""Known answers of the reference-cycle plant and of the logic bench's results."""
import math
import statistics
from pathlib import Path

import numpy as np
import pytest

from benches.logic.run import BenchError, case_figures, collect, failed_checks, unknown_outputs
from model.plant import Controls, Plant, PlantParameters, channel_frequency

PERIOD = 1 / 80e6


def ratio_controls(ratio, **fields):
    p, s = divmod(ratio, 4)
    if s > 0 and ratio < 32:
        p, s = 7, ratio - 28
    return Controls(p=p, s=s, **fields)


def run_fixed(plant, controls, cycles, first=0):
    for k in range(first, first + cycles):
        plant.window((k - 0.5) * PERIOD, controls)
    return first + cycles


def run_fractional(plant, gain, cycles, band, first=0):
    """Accumulator of the logic: code lags p and s by one step, as the counters need."""
    frequency = 2400 + plant.channel
    n, k = divmod(frequency, 80)
    accumulator = 0
    previous = 0
    for step in range(first, first + cycles):
        accumulator += k
        carry = accumulator >= 80
        accumulator -= 80 * carry
        controls = ratio_controls(n + carry, band=band, code=min(1023, round(gain * previous)))
        previous = accumulator
        plant.window((step - 0.5) * PERIOD, controls)
    return first + cycles


def divider_count(plant, first, cycles):
    return sum(record.edges for record in plant.records[first:first + cycles])


# locked loop, integer channel
def test_integer_lock_holds_skew_at_pump_offset():
    parameters = PlantParameters()
    plant = Plant(parameters, channel=80)
    band = parameters.nearest_band(channel_frequency(80))
    run_fixed(plant, ratio_controls(31, band=band), 3000)

    expected = -parameters.zero_skew_charge_c / parameters.pump_current(4)
    skew = statistics.mean(plant.skews(1000))
    assert skew == pytest.approx(expected, abs=0.15e-12)
    assert abs(plant.frequency_error(1000)) < 2e3
    assert plant.filter.vtune == pytest.approx(0.9 + (2480e6 - parameters.band_frequency(band)) / 80e6, abs=2e-3)


def test_bleed_lsb_is_the_pump_benchs():
    # 27 nA for 12.5 ns against 260 uA is 1.3 ps of lock point a code
    parameters = PlantParameters()
    assert parameters.bleed_lsb_a * PERIOD / parameters.pump_current(4) == pytest.approx(1.3e-12, rel=0.01)


def test_bleed_moves_lock_point_by_its_charge():
    parameters = PlantParameters(jitter_s=0.0)
    skews = {}
    for bleed in (16, 26):
        plant = Plant(parameters, channel=0)
        run_fixed(plant, ratio_controls(30, band=parameters.nearest_band(2400e6), bleed=bleed), 3000)
        skews[bleed] = statistics.mean(plant.skews(500))
    shift = 10 * parameters.bleed_lsb_a * PERIOD / parameters.pump_current(4)
    assert skews[26] - skews[16] == pytest.approx(-shift, rel=0.05)


def test_sign_follows_skew_against_arbiter_offset():
    for offset, sign in ((-5e-12, 1), (5e-12, 0)):
        plant = Plant(PlantParameters(arbiter_offset_s=offset, jitter_s=0.0), channel=0)
        run_fixed(plant, ratio_controls(30, band=plant.parameters.nearest_band(2400e6)), 2000)
        assert plant.sign_mean(200) == sign


# counts at the preset
def test_count_over_256_cycles_at_known_offset():
    cases = {2428.2e6: 259, 2400.1e6: 256, 2371.0e6: 252}
    for frequency, expected in cases.items():
        plant = Plant(PlantParameters(stuck_hz=frequency), channel=0)
        run_fixed(plant, ratio_controls(30, pre=1), 256)
        assert divider_count(plant, 0, 256) == expected


def test_frequency_error_sign_and_size():
    for offset in (0.5e6, -2e6):
        plant = Plant(PlantParameters(stuck_hz=2401e6 + offset), channel=1)
        run_fixed(plant, ratio_controls(30, pre=1), 300)
        assert plant.frequency_error(256) == pytest.approx(offset, abs=1.0)


def test_band_table_count_at_preset():
    parameters = PlantParameters()
    plant = Plant(parameters, channel=40)
    start = run_fixed(plant, ratio_controls(30, pre=1, band=10), 300)
    run_fixed(plant, ratio_controls(30, pre=1, band=12), 300, start)
    assert divider_count(plant, 10, 256) == 262          # 2460 MHz
    assert divider_count(plant, start + 10, 256) == 257  # 2412 MHz


# DTC and fractional lock
def test_dtc_delay_per_code():
    parameters = PlantParameters()
    skews = []
    for code in (0, 400):
        plant = Plant(PlantParameters(jitter_s=0.0, stuck_hz=2400e6), channel=0)
        run_fixed(plant, ratio_controls(30, code=code), 40)
        skews.append(plant.records[-1].skew)
    assert skews[1] - skews[0] == pytest.approx(400 * 0.748e-12, rel=1e-3)
    assert parameters.true_gain(2400e6) == pytest.approx(6.963, abs=1e-3)


def test_fractional_lock_at_true_gain_only():
    parameters = PlantParameters()
    spread = {}
    for scale in (1.0, 1.2):
        plant = Plant(parameters, channel=1)
        run_fractional(plant, parameters.true_gain(2401e6) * scale, 3000, parameters.nearest_band(2401e6))
        spread[scale] = statistics.pstdev(plant.skews(800))
        assert abs(plant.frequency_error(800)) < 20e3
    assert spread[1.0] < 1e-12
    assert spread[1.2] > 5 * spread[1.0]


# vtune window
def test_stuck_oscillator_rails_vtune_and_sets_flag():
    for offset, flag in ((1e6, "low"), (-1e6, "high"), (-100e3, "high")):
        plant = Plant(PlantParameters(stuck_hz=2480e6 + offset), channel=80)
        run_fixed(plant, ratio_controls(31, band=9), 4000)
        assert getattr(plant, flag) == 1
        assert plant.low + plant.high == 1


def test_flags_follow_hysteresis():
    plant = Plant(PlantParameters(), channel=0)
    steps = ((0.397, 1, 0), (0.4015, 1, 0), (0.403, 0, 0), (0.3985, 0, 0), (0.397, 1, 0),
             (1.4015, 0, 0), (1.403, 0, 1), (1.3985, 0, 1), (1.397, 0, 0))
    for vtune, low, high in steps:
        plant.filter.start_at(vtune)
        events = []
        plant.compare(0.0, events)
        assert (plant.low, plant.high) == (low, high)


def test_flags_follow_vtune_while_preset_and_clear_without_en():
    plant = Plant(PlantParameters(stuck_hz=2400e6), channel=0)
    plant.filter.start_at(0.2)
    events = plant.window(-0.5 * PERIOD, ratio_controls(30, pre=1))
    assert ("vtune_low", 1) in [(pin, value) for _, pin, value in events]
    assert (plant.low, plant.high) == (1, 0)
    events = plant.window(0.5 * PERIOD, ratio_controls(30, pre=1, en=0))
    assert ("vtune_low", 0) in [(pin, value) for _, pin, value in events]
    assert (plant.low, plant.high) == (0, 0)


# preset
def preset_modes(parameters):
    """Slow time constant of the preset's return, and vtune's share of an even start in that mode.

    C3 is lumped with C1 at cp, which sees the preset through R3, and C2 hangs from cp by R2.
    """
    source = parameters.preset_resistance + parameters.r3
    shunt = parameters.c1 + parameters.c3
    branch = parameters.r2 * parameters.c2
    trace = -(1 / source + 1 / parameters.r2) / shunt - 1 / branch
    determinant = 1 / (source * shunt * branch)
    root = math.sqrt(trace * trace - 4 * determinant)
    slow, fast = (trace + root) / 2, (trace - root) / 2
    ratio_slow, ratio_fast = 1 + slow * branch, 1 + fast * branch
    amplitude = (1 - ratio_fast) / (ratio_slow - ratio_fast)
    return -1 / slow, amplitude * ratio_slow * parameters.preset_resistance / source


def preset_return(parameters, start_voltage, cycles=400, bleed=16):
    plant = Plant(parameters, channel=0)
    plant.filter.start_at(start_voltage)
    run_fixed(plant, ratio_controls(30, pre=1, bleed=bleed), cycles)
    times = np.array([(k + 1) * PERIOD for k in range(cycles)])
    return times, np.array([record.vtune for record in plant.records]), plant


def test_preset_pole_is_about_1p8_us():
    pole, share = preset_modes(PlantParameters())
    assert pole == pytest.approx(1.85e-6, rel=0.01)
    assert share == pytest.approx(0.762, abs=0.002)


@pytest.mark.parametrize("start_voltage", [1.6, 0.2])
def test_vtune_returns_to_preset_with_its_pole(start_voltage):
    parameters = PlantParameters(stuck_hz=2400e6)
    times, vtune, _ = preset_return(parameters, start_voltage)
    deviation = vtune - parameters.vtune_preset
    assert np.all(np.sign(deviation) == np.sign(start_voltage - 0.9))

    # Within 20 ns C1 and C3 fall to the share of C2's deviation that R2 and the preset leave
    # them, and from there the return is one exponential.
    pole, share = preset_modes(parameters)
    late = times > 0.2e-6
    slope, intercept = np.polyfit(times[late], np.log(np.abs(deviation[late])), 1)
    assert -1 / slope == pytest.approx(pole, rel=0.02)
    assert math.exp(intercept) == pytest.approx(share * abs(start_voltage - 0.9), rel=0.01)
    assert deviation[-1] == pytest.approx(share * (start_voltage - 0.9) * math.exp(-times[-1] / pole), rel=0.02)


def test_preset_is_half_vdd_at_the_corner():
    for vdd in (1.71, 1.8, 1.89):
        parameters = PlantParameters(vdd=vdd, stuck_hz=2400e6)
        assert parameters.vtune_preset == pytest.approx(vdd / 2)
        _, vtune, _ = preset_return(parameters, 0.9, cycles=2000)
        assert vtune[-1] == pytest.approx(vdd / 2, abs=1e-4)


@pytest.mark.parametrize("bleed", [26, 6])
def test_bleed_flows_into_the_preset(bleed):
    parameters = PlantParameters(stuck_hz=2400e6)
    _, vtune, _ = preset_return(parameters, 0.9, cycles=2000, bleed=bleed)
    expected = (bleed - 16) * parameters.bleed_lsb_a * parameters.preset_resistance
    assert vtune[-1] - 0.9 == pytest.approx(expected, rel=0.02)


def test_held_pfd_gives_no_sign_and_no_charge():
    # 5 MHz off the channel and with a large zero-skew charge, a running PFD would rail vtune
    parameters = PlantParameters(stuck_hz=2445e6, zero_skew_charge_c=50e-15, arbiter_offset_s=-1e-9)
    plant = Plant(parameters, channel=40)
    plant.sign = 0
    controls = ratio_controls(30, pre=1, band=8)
    events = []
    for k in range(300):
        events += plant.window((k - 0.5) * PERIOD, controls)
        assert plant.pfd_state == 0 and plant.up_time is None and plant.down_time is None
    assert not [event for event in events if event[1] == "sign"]
    assert plant.sign == 0
    assert all(record.skew is None for record in plant.records)
    assert max(abs(record.vtune - 0.9) for record in plant.records) < 1e-9


@pytest.mark.parametrize("state, dtc_base_s", [(1, 0.681e-9), (-1, 8e-9)])
def test_first_pulse_after_preset_starts_clear(state, dtc_base_s):
    # A divider edge 0.83 ns into each window (one cycle at ratio 32, then 30 at 2400 MHz);
    # the DTC edge then leads the reference at 0.681 ns and follows it at 8 ns.
    parameters = PlantParameters(stuck_hz=2400e6, jitter_s=0.0, dtc_base_s=dtc_base_s)
    plant = Plant(parameters, channel=0)
    plant.window(-0.5 * PERIOD, ratio_controls(32))
    start = run_fixed(plant, ratio_controls(30), 3, first=1)

    # the state a PFD that ran on through the preset could be left in
    plant.pfd_state = state
    plant.up_time = plant.down_time = None
    if state > 0:
        plant.up_time = (start - 1) * PERIOD
    else:
        plant.down_time = (start - 1) * PERIOD
    events = plant.window((start - 0.5) * PERIOD, ratio_controls(30, pre=1))
    assert plant.pfd_state == 0 and plant.up_time is None and plant.down_time is None
    assert plant.records[-1].skew is None and not [event for event in events if event[1] == "sign"]

    window_start = (start + 0.5) * PERIOD
    events = plant.window(window_start, ratio_controls(30))
    divider = [time for time, pin, value in events if (pin, value) == ("div", 1)]
    assert len(divider) == 1
    dtc = divider[0] - parameters.divider_wire_s + dtc_base_s
    reference = window_start + PERIOD / 2 - parameters.clock_tree_s
    assert (dtc < reference) == (state > 0)
    assert plant.records[-1].skew == pytest.approx(dtc - reference, abs=1e-15)
    assert plant.pfd_state == 0


# bad inputs
@pytest.mark.parametrize("fields", [dict(band=16), dict(code=-1), dict(code=1024), dict(p=None),
                                    dict(bleed=32), dict(p=1, s=0), dict(pre=2), dict(pre=None), dict(en=None)])
def test_garbled_controls_fail(fields):
    plant = Plant(PlantParameters(), channel=0)
    with pytest.raises(ValueError):
        plant.window(0.0, Controls(**fields))


@pytest.mark.parametrize("resistance", [0.0, -45e3, None, float("nan")])
def test_garbled_preset_resistance_fails(resistance):
    with pytest.raises(ValueError):
        Plant(PlantParameters(preset_resistance=resistance), channel=0)


# logic bench results
CASES = Path(__file__).resolve().parent / "cases" / "logic"


def test_bench_counts_failed_checks_and_stopped_cases():
    outcome = collect(CASES / "results.xml", CASES / "cases.jsonl")
    assert [name for name, *_ in outcome] == ["cold_2401", "calibration_fails", "warm_start"]
    failed = failed_checks(outcome)
    assert [(name, label) for name, label, _ in failed] == [
        ("calibration_fails", "never locked"), ("calibration_fails", "loop open"), ("warm_start", "finished")]


def test_bench_reads_case_figures(tmp_path):
    records = ['{"case": "cold_2401", "cycles": 1, "checks": [], "figures": {"offset_tone_dbc": -61.5}}',
               '{"case": "calibration_fails", "cycles": 1, "checks": [], "figures": {"offset_tone_dbc": -55.25}}']
    for order in (records, records[::-1]):
        path = tmp_path / "cases.jsonl"
        path.write_text("\n".join(order) + "\n")
        outcome = collect(CASES / "results.xml", path)
        values, loudest = case_figures(outcome, "offset_tone_dbc")
        assert values == [("cold_2401", -61.5), ("calibration_fails", -55.25)]
        assert loudest == -55.25
    # a record without figures, and a case that stopped, give none
    assert case_figures(collect(CASES / "results.xml", CASES / "cases.jsonl"), "offset_tone_dbc") == ([], None)
    for garbled in ('"figures": {"offset_tone_dbc": "x"}', '"figures": [1]'):
        path.write_text('{"case": "cold_2401", "cycles": 1, "checks": [], ' + garbled + '}\n')
        with pytest.raises(BenchError):
            collect(CASES / "results.xml", path)


def test_bench_results_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        collect(tmp_path / "results.xml", CASES / "cases.jsonl")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text((CASES / "results.xml").read_text()[:300])
    with pytest.raises(BenchError):
        collect(garbled, CASES / "cases.jsonl")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(BenchError):
        collect(empty, CASES / "cases.jsonl")
    record = tmp_path / "cases.jsonl"
    record.write_text('{"case": "cold_2401", "cycles": 3014, "checks": [["lock", tr\n')
    with pytest.raises(BenchError):
        collect(CASES / "results.xml", record)


def test_reset_test_figure():
    text = (CASES / "reset_test.log").read_text()
    assert unknown_outputs(text) == 1
    assert unknown_outputs(text.replace("= 1", "= 0")) == 0
    for broken in (text.replace("unknown_outputs", "unknown"), text.replace("samples", "sample"),
                   text + "unknown_outputs = 0\n"):
        with pytest.raises(BenchError):
            unknown_outputs(broken)
    with pytest.raises(BenchError):
        unknown_outputs(text, returncode=1)
