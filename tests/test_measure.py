import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

PERIOD = 12.5e-9


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.9, rising=True)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert rising == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-15)
    assert falling == pytest.approx(np.arange(0, 10) * 1e-9 + 0.5e-9, abs=1e-15)


def test_pair_errors_sign_and_size():
    reference = np.arange(5) * PERIOD
    divider = reference + np.array([100e-12, -50e-12, 0, 3e-12, -3e-12])
    assert measure.pair_errors(reference, divider, PERIOD) == pytest.approx(
        [100e-12, -50e-12, 0, 3e-12, -3e-12], abs=1e-18)


def test_pair_errors_refuses_an_unlocked_pair():
    reference = np.arange(3) * PERIOD
    divider = reference + 7e-9
    with pytest.raises(MeasureError):
        measure.pair_errors(reference, divider[:1] + 20e-9, PERIOD)


def test_settle_khz_known_drift():
    # 0.1 ps a cycle at 80 MHz is 8.0e-6 of the frequency: 19.52 kHz at 2.44 GHz
    errors = 0.1e-12 * np.arange(64)
    assert measure.settle_khz(errors, PERIOD, 2.44e9) == pytest.approx(19.52, rel=1e-6)
    assert measure.settle_khz(2 * errors, PERIOD, 2.44e9) == pytest.approx(39.04, rel=1e-6)
    assert measure.settle_khz(-errors, PERIOD, 2.44e9) == pytest.approx(19.52, rel=1e-6)


def test_settle_khz_ignores_a_residue_pattern():
    errors = np.tile([3e-12, -3e-12], 32)
    assert measure.settle_khz(errors, PERIOD, 2.44e9) == pytest.approx(0, abs=1e-9)


def test_settle_khz_needs_two_windows():
    with pytest.raises(MeasureError):
        measure.settle_khz(np.zeros(31), PERIOD, 2.44e9)


def test_cycle_counts_and_errors():
    oscillator = np.arange(400) * 0.41e-9
    ratios = [30, 31, 30, 31, 31, 30]
    divider = oscillator[np.cumsum([5] + ratios)] + 0.2e-9
    counts = measure.cycle_counts(oscillator, divider)
    assert list(counts) == ratios
    assert measure.count_errors(counts, ratios) == 0
    assert measure.count_errors(counts, [31, 30, 30, 31, 31, 30]) == 2


def test_cycle_counts_refuses_short_oscillator_record():
    oscillator = np.arange(50) * 0.41e-9
    divider = np.array([1e-9, 40e-9])
    with pytest.raises(MeasureError):
        measure.cycle_counts(oscillator, divider)


def test_cycle_charges_of_known_pulses():
    time = np.linspace(-PERIOD / 2, 3.5 * PERIOD, 40001)
    current = np.zeros_like(time)
    # 260 uA for 100 ps after the first edge, -260 uA for 50 ps after the third
    current[(time >= 0) & (time < 100e-12)] = 260e-6
    current[(time >= 2 * PERIOD) & (time < 2 * PERIOD + 50e-12)] = -260e-6
    charges = measure.cycle_charges(time, current, [0, PERIOD, 2 * PERIOD], PERIOD)
    assert charges == pytest.approx([26e-15, 0, -13e-15], abs=0.5e-15)


def test_sign_errors_both_orders():
    errors = np.array([100e-12, -100e-12, 2e-12, 20e-12])
    right = np.array([26e-15, -26e-15, -1e-15, 5e-15])
    assert measure.sign_errors(errors, right) == 0
    assert measure.sign_errors(errors, -right) == 3
    assert measure.sign_errors(-errors, right) == 3
    assert measure.sign_errors(errors[::-1], right[::-1]) == 0


def test_average_power():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -5e-3)
    assert measure.average_power(time, current, 1.8) == pytest.approx(9e-3)


def test_read_table(tmp_path):
    table = tmp_path / "edges.txt"
    table.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, values = measure.read_table(table, 2)
    assert list(time) == [0, 1e-9]
    assert values[1].tolist() == [2, 4]


@pytest.mark.parametrize("text", [" 0 1 0 2\n 1e-9 x 1e-9 4\n", " 0 1 0\n 1e-9 3 1e-9 4\n",
                                  " 0 1 0 2\n", " 1e-9 1 1e-9 2\n 0 3 0 4\n", ""])
def test_read_table_refuses_garbled_input(tmp_path, text):
    table = tmp_path / "edges.txt"
    table.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(table, 2)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_read_table_keeps_the_later_of_repeated_points(tmp_path):
    table = tmp_path / "edges.txt"
    table.write_text(" 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    time, values = measure.read_table(table, 1)
    assert list(time) == [0, 1e-9, 2e-9]
    assert values[0].tolist() == [1, 3, 4]


def tank(offset_hz, stop=60e-9, seed=1):
    """A differential tank offset_hz above 2440 MHz on an uneven grid of about 100 steps a cycle."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2.5e-12, 5.7e-12, int(stop / 4.1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time, 0.8 * np.sin(2 * math.pi * (2.44e9 + offset_hz) * time + 0.3)


@pytest.mark.parametrize("offset", [60e3, -60e3, 120e3])
def test_oscillator_offset_of_a_known_tank(offset):
    time, value = tank(offset)
    assert measure.oscillator_offset(time, value, 3e-9, 53e-9, 2.44e9) == pytest.approx(offset, abs=2e3)


def test_oscillator_offset_holds_no_residue_pattern():
    # cycles 0 to 3 at 2440 MHz carry residues 0, 0, 40, 0; the DTC is 8 ps late at 40
    offset = 60e3
    time, value = tank(offset)
    residues = np.array([0, 0, 40, 0])
    divider = 5e-9 + np.arange(4) * 30.5 / (2.44e9 + offset) + 8e-12 * residues / 40
    errors = divider - (5e-9 + PERIOD * np.arange(4))
    through_errors = -np.polyfit(np.arange(4), errors, 1)[0] / PERIOD * 2.44e9
    assert abs(through_errors - offset) > 100e3
    assert measure.oscillator_offset(time, value, divider[0], divider[-1], 2.44e9) == pytest.approx(offset, abs=2e3)


def test_oscillator_offset_refuses_a_window_it_cannot_read():
    time, value = tank(60e3)
    with pytest.raises(MeasureError):
        measure.oscillator_offset(time, value, 53e-9, 3e-9, 2.44e9)
    with pytest.raises(MeasureError):
        measure.oscillator_offset(time, value, 70e-9, 90e-9, 2.44e9)
    stopped = np.where((time > 20e-9) & (time < 22e-9), 0.0, value)
    with pytest.raises(MeasureError):
        measure.oscillator_offset(time, stopped, 3e-9, 53e-9, 2.44e9)


def test_time_above_of_known_pulses():
    time = np.linspace(0, 10e-9, 1001)
    pulse = np.where((time > 2e-9) & (time < 3e-9), 1.8, 0.0)
    # samples every 10 ps: the pulse crosses half way between its last low and first high sample
    assert measure.time_above(time, pulse, 0.9, 0, 5e-9) == pytest.approx(0.99e-9, abs=1e-15)
    assert measure.time_above(time, pulse, 0.9, 2.5e-9, 5e-9) == pytest.approx(0.495e-9, abs=1e-15)
    assert measure.time_above(time, 1.8 - pulse, 0.9, 0, 5e-9) == pytest.approx(4.01e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.time_above(time, pulse, 0.9, 5e-9, 11e-9)


def test_mean_over_a_ramp_and_a_step():
    time = np.linspace(0, 10e-9, 11)
    assert measure.mean_over(time, time * 1e9, 2e-9, 4e-9) == pytest.approx(3.0)
    assert measure.mean_over(time, time * 1e9, 2.5e-9, 3.5e-9) == pytest.approx(3.0)
    step = np.where(time < 5e-9, 1.0, 3.0)
    assert measure.mean_over(time, step, 6e-9, 8e-9) == pytest.approx(3.0)


def test_mean_over_refuses_a_window_outside_the_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time, 8e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time, 4e-9, 4e-9)


def swept_tank(drift, tuning=None, gain=77e6, stop=135e-9, f0=2.44e9):
    """A tank whose frequency moves by drift (Hz/s) and by gain times a tuning voltage."""
    time = np.arange(0, stop, 1 / f0 / 100)
    frequency = f0 + drift * time + (gain * tuning(time) if tuning else 0.0)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))
    return time, np.sin(2 * math.pi * phase)


def step_correction(time):
    """vtune of a loop correcting a step at cycle 4: 9 mV at once, then half of it back."""
    after = np.clip(time - 5e-9 - 4 * PERIOD, 0, None)
    return np.where(after > 0, 9e-3 * (0.5 + 0.5 * np.exp(-after / 20e-9)), 0.0)


BOUNDS = 5e-9 + PERIOD * np.arange(11)


@pytest.mark.parametrize("drift", [1.2e12, -1.2e12, 20e9, -20e9])
def test_drift_of_a_ramping_tank(drift):
    time, value = swept_tank(drift)
    assert measure.oscillator_drift(time, value, BOUNDS) == pytest.approx(drift, rel=0.05, abs=1e9)


def test_drift_of_a_flat_tank_is_near_zero():
    time, value = swept_tank(0.0)
    assert abs(measure.oscillator_drift(time, value, BOUNDS)) < 1e9


@pytest.mark.parametrize("drift", [300e9, -300e9])
def test_drift_net_of_the_loop_tuning(drift):
    time, value = swept_tank(drift, step_correction)
    tuning = 0.9 + step_correction(time)
    # the loop's gain is 8 % under the curve's that the bench passes, so it is fitted
    through_gain = measure.oscillator_drift(time, value, BOUNDS, tuning, 84e6)
    assert through_gain == pytest.approx(drift, rel=0.05)
    assert abs(measure.oscillator_drift(time, value, BOUNDS) - drift) > 1e12


def test_drift_with_a_still_vtune_takes_the_given_gain():
    ramp = lambda time: 0.5e-3 * time / 135e-9  # noqa: E731
    time, value = swept_tank(0.0, ramp)
    tuning = 0.9 + ramp(time)
    assert abs(measure.oscillator_drift(time, value, BOUNDS, tuning, 77e6)) < 1e9
    assert measure.oscillator_drift(time, value, BOUNDS) == pytest.approx(77e6 * 0.5e-3 / 135e-9, rel=0.05)


def test_drift_refuses_what_it_cannot_read():
    time, value = swept_tank(1e12)
    with pytest.raises(MeasureError):
        measure.oscillator_drift(time, value, BOUNDS[:3])
    with pytest.raises(MeasureError):
        measure.oscillator_drift(time, value, BOUNDS[::-1])
    with pytest.raises(MeasureError):
        measure.oscillator_drift(time, value, BOUNDS + 20e-9)
    garbled = value.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.oscillator_drift(time, garbled, BOUNDS)
    with pytest.raises(MeasureError):
        measure.oscillator_drift(time, value, BOUNDS, np.full_like(time, 0.9))
    with pytest.raises(MeasureError):
        measure.oscillator_drift(time, np.zeros_like(value), BOUNDS)


# logic edges, swings and counts of the LO chain bench

def square(time, period, duty=0.5, delay=0.0, low=0.0, high=1.8, rise=20e-12):
    """A trapezoidal clock with the given duty cycle and levels."""
    phase = ((time - delay) % period) / period
    up = np.clip(phase * period / rise, 0, 1)
    down = np.clip((phase - duty) * period / rise, 0, 1)
    return low + (high - low) * (up - down)


def test_logic_edges_of_a_clock():
    time = np.linspace(0, 4e-9, 40001)
    clock = square(time, 1e-9, duty=0.3, delay=0.1e-9)
    rising = measure.logic_edges(time, clock, 0.36, 1.44)
    falling = measure.logic_edges(time, clock, 0.36, 1.44, rising=False)
    assert rising == pytest.approx(0.1e-9 + np.arange(0, 4) * 1e-9 + 10e-12, abs=1e-13)
    assert falling == pytest.approx(0.1e-9 + np.arange(0, 4) * 1e-9 + 0.3e-9 + 10e-12, abs=1e-13)


def test_logic_edges_ignore_a_stalled_swing():
    time = np.linspace(0, 4e-9, 40001)
    stalled = 1.1 + 0.3 * np.sin(2 * math.pi * 1e9 * time)
    assert measure.logic_edges(time, stalled, 0.36, 1.44).size == 0


def test_logic_edges_refuse_bad_input():
    with pytest.raises(MeasureError):
        measure.logic_edges([0, 1], [0, 1, 2], 0.2, 0.8)
    with pytest.raises(MeasureError):
        measure.logic_edges([0, 1, 2], [0, 1, 2], 0.8, 0.2)


def test_running_start_of_a_growing_tank():
    time = np.linspace(0, 40e-9, 160001)
    envelope = np.minimum(time / 10e-9, 1.0) * 0.7
    tank = envelope * np.sin(2 * math.pi * 2.4e9 * time)
    start, peak = measure.running_start(time, tank)
    assert peak == pytest.approx(0.7, rel=1e-3)
    assert 8.6e-9 < start < 9.5e-9


def test_running_start_refuses_a_rising_tank():
    time = np.linspace(0, 20e-9, 80001)
    tank = time / 20e-9 * np.sin(2 * math.pi * 2.4e9 * time)
    with pytest.raises(MeasureError):
        measure.running_start(time, tank)


def test_follower_misses_counts_dropped_and_extra_edges():
    reference = np.arange(100) * 0.4e-9
    follower = reference + 0.13e-9
    assert measure.follower_misses(reference, follower, 0, 40e-9) == 0
    assert measure.follower_misses(reference, np.delete(follower, [10, 11, 50]), 0, 40e-9) == 3
    assert measure.follower_misses(reference, np.append(follower, 20.3e-9), 0, 40e-9) == 1
    assert measure.follower_misses(reference, follower[::2], 0, 40e-9) == 49
    assert measure.follower_misses(reference, [], 0, 40e-9) == 99


def test_mean_delay_wraps_round_the_period():
    assert measure.mean_delay([0.1, 0.3], 1.0) == pytest.approx(0.2)
    assert measure.mean_delay([0.6, 0.8], 1.0) == pytest.approx(0.7)
    wrapped = measure.mean_delay([0.02, 0.98, 1.04, -0.04], 1.0)
    assert min(wrapped, 1.0 - wrapped) < 1e-9


def test_follower_misses_with_a_delay_near_a_period():
    reference = np.arange(100) * 0.4e-9
    follower = reference + 0.39e-9 + 0.02e-9 * np.sin(np.arange(100))
    assert measure.follower_misses(reference, follower, 0, 40e-9) == 0


def test_duty_cycles_both_ways():
    time = np.linspace(0, 5e-9, 50001)
    for duty in (0.46, 0.54):
        clock = square(time, 1e-9, duty=duty)
        rising = measure.logic_edges(time, clock, 0.36, 1.44)
        falling = measure.logic_edges(time, clock, 0.36, 1.44, rising=False)
        assert measure.duty_cycles(rising, falling) == pytest.approx(np.full(4, duty), abs=1e-4)


def test_duty_cycles_refuse_a_missing_fall():
    with pytest.raises(MeasureError):
        measure.duty_cycles([0, 1e-9, 2e-9], [0.5e-9])


def test_cycle_peaks_of_a_sine():
    time = np.linspace(0, 5e-9, 50001)
    wave = 0.9 + 0.8 * np.sin(2 * math.pi * 1e9 * time)
    peaks = measure.cycle_peaks(time, wave, np.arange(5) * 1e-9)
    lows = -measure.cycle_peaks(time, -wave, np.arange(5) * 1e-9)
    assert peaks == pytest.approx(np.full(4, 1.7), abs=1e-6)
    assert lows == pytest.approx(np.full(4, 0.1), abs=1e-6)


def test_divider_errors_counts_wrong_and_missing_cycles():
    oscillator = np.arange(400) * 0.41e-9
    divider = oscillator[[7, 37, 67, 97, 127, 157, 187, 217, 247, 277, 307, 337, 367, 397]] + 0.3e-9
    assert measure.divider_errors(oscillator, divider, 0.0, 30, 10) == (0, 13)
    assert measure.divider_errors(oscillator, np.delete(divider, 5), 0.0, 30, 10)[0] == 1
    assert measure.divider_errors(oscillator, divider[:6], 0.0, 30, 10)[0] == 8
    assert measure.divider_errors(oscillator, divider[2:], 0.0, 30, 10) == (1, 11)
    assert measure.divider_errors(oscillator, divider[2:], 0.0, 30, 90) == (0, 11)
    assert measure.divider_errors(oscillator, divider, 0.0, 31, 10)[0] == 13


def test_divider_errors_with_edges_at_the_oscillator_crossings():
    oscillator = np.arange(400) * 0.41e-9
    jitter = 2e-12 * np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1])
    divider = oscillator[[7, 37, 67, 97, 127, 157, 187, 217, 247, 277, 307, 337, 367, 397]] + jitter
    assert measure.divider_errors(oscillator, divider, 0.0, 30, 10) == (0, 13)
    assert measure.divider_errors(oscillator, np.delete(divider, 5), 0.0, 30, 10)[0] == 1


def test_divider_errors_without_any_edge():
    oscillator = np.arange(400) * 0.41e-9
    assert measure.divider_errors(oscillator, [], 0.0, 30, 10) == (13, 0)
    assert measure.divider_errors(oscillator[:70], [], 0.0, 30, 90) == (1, 0)


def test_divider_errors_refuses_a_short_record():
    with pytest.raises(MeasureError):
        measure.divider_errors(np.arange(40) * 0.41e-9, [1e-9], 0.0, 30, 10)
