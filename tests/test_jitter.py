import math
from pathlib import Path

import numpy as np
import pytest

from model import figures, jitter
from model.figures import ModelInputError
from model.loop_gain import Loop, LoopFilter

CASES = Path(__file__).parent / "cases" / "jitter"
PERIOD = 1 / 2.44e9


# integration

def flat_then_falling(f):
    """1e-10 rad^2/Hz to 1 MHz, then 1/f^2."""
    return np.where(f <= 1e6, 1e-10, 1e-10 * (1e6 / f) ** 2)


# flat part 1e-10 (1e6 - 1e4), falling part 1e-10 1e12 (1/1e6 - 1/4e7)
KNOWN_INTEGRAL = 1e-10 * (1e6 - 1e4) + 1e2 * (1e-6 - 1 / 4e7)


def test_integral_of_a_flat_and_a_falling_segment():
    f = np.array([1e3, 1e6, 1e8])
    assert jitter.integrate(f, flat_then_falling(f)) == pytest.approx(KNOWN_INTEGRAL, rel=1e-9)


def test_integral_on_a_fine_grid_agrees():
    f = np.logspace(3, 8, 501)
    assert jitter.integrate(f, flat_then_falling(f)) == pytest.approx(KNOWN_INTEGRAL, rel=1e-3)


def test_rms_jitter_of_the_known_spectrum():
    # sqrt(1.965e-4) rad at 2.44 GHz is 0.9144 ps
    f = np.array([1e3, 1e6, 1e8])
    assert jitter.rms_jitter(f, flat_then_falling(f), 2.44e9) == pytest.approx(0.9144e-12, rel=1e-3)


def test_one_over_f_segment():
    f = np.array([1e3, 1e9])
    assert jitter.integrate(f, 1e-6 / f) == pytest.approx(1e-6 * math.log(4e7 / 1e4), rel=1e-9)


@pytest.mark.parametrize("f, density", [
    ([1e5, 1e8], [1.0, 1.0]),
    ([1e3, 1e7], [1.0, 1.0]),
    ([1e3, 1e8, 1e7], [1.0, 1.0, 1.0]),
    ([1e3, 1e8], [1.0, -1.0]),
    ([1e3, 1e8], [1.0, float("nan")]),
    ([1e3, 1e8], [1.0]),
    ([1e3, 1e8], ["one", "two"]),
])
def test_spectrum_that_cannot_be_integrated_fails(f, density):
    with pytest.raises(ModelInputError):
        jitter.integrate(f, density)


# impulse sensitivity

def isf(theta):
    return 0.8 * np.cos(theta) + 0.2


def synthetic_crossings(kicks, charge, tank_charge, cycles=200):
    """Rising crossings of an oscillator whose phase jumps by isf / tank charge at each kick,
    and the phase at which each kick landed."""
    phase, crossings, pending, phases = 0.0, [], list(kicks), []
    for count in range(cycles):
        time = (count - phase / (2 * math.pi)) * PERIOD
        while pending and pending[0] < time:
            kick = pending.pop(0)
            theta = 2 * math.pi * ((kick - crossings[-1]) / PERIOD % 1.0)
            phases.append(theta)
            phase += isf(theta) * charge / tank_charge
            time = (count - phase / (2 * math.pi)) * PERIOD
        crossings.append(time)
    return np.array(crossings), np.array(phases)


def kick_times(count=24, spacing=6):
    return np.array([(5 + spacing * index + (index + 0.5) / count) * PERIOD for index in range(count)])


def test_isf_of_a_known_sensitivity():
    charge, tank = 10e-15, 2e-12
    kicks = kick_times()
    crossings, landed = synthetic_crossings(kicks, charge, tank)
    phases, sensitivity = jitter.kick_sensitivity(crossings, kicks, charge)
    assert phases == pytest.approx(landed, abs=1e-6)
    assert sensitivity * tank == pytest.approx(isf(landed), abs=1e-6)
    rms, mean = jitter.isf_moments(phases, sensitivity)
    assert rms * tank == pytest.approx(math.sqrt(0.8 ** 2 / 2 + 0.2 ** 2), rel=0.01)
    assert mean * tank == pytest.approx(0.2, rel=0.01)


def test_a_kick_that_brings_crossings_earlier_is_positive():
    charge, tank = -10e-15, 2e-12
    kicks = kick_times()
    crossings, landed = synthetic_crossings(kicks, charge, tank)
    _, sensitivity = jitter.kick_sensitivity(crossings, kicks, charge)
    # the charge's sign is in the division, so the sensitivity keeps its own
    assert sensitivity * tank == pytest.approx(isf(landed), abs=1e-6)


def test_isf_moments_do_not_depend_on_order():
    theta = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    forward = jitter.isf_moments(theta, isf(theta))
    backward = jitter.isf_moments(theta[::-1], isf(theta)[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_missed_crossing_fails():
    charge, tank = 10e-15, 2e-12
    kicks = kick_times()
    crossings = np.delete(synthetic_crossings(kicks, charge, tank)[0], 50)
    with pytest.raises(ModelInputError):
        jitter.kick_sensitivity(crossings, kicks, charge)


def test_kicks_too_close_fail():
    charge, tank = 10e-15, 2e-12
    kicks = kick_times(spacing=2)
    with pytest.raises(ModelInputError):
        jitter.kick_sensitivity(synthetic_crossings(kicks, charge, tank)[0], kicks, charge)


def test_kicks_in_half_a_cycle_fail():
    theta = np.linspace(0, math.pi, 16)
    with pytest.raises(ModelInputError):
        jitter.isf_moments(theta, isf(theta))


def test_tank_charge():
    # 2 nH at 2.44 GHz is 2.127 pF, so 1 V is 2.127 pC
    assert jitter.tank_charge(2.44e9, 1.0) == pytest.approx(2.127e-12, rel=1e-3)


# sources and the loop

LOOP = Loop(icp=260e-6, kvco_hz_per_v=80e6, ratio=30.5,
            loop_filter=LoopFilter(c1=0.8e-12, r2=14e3, c2=30e-12, r3=1e3, c3=0.6e-12))


def test_loop_shapes_split_the_noise():
    f = np.logspace(3, 8, 11)
    reference, oscillator = jitter.loop_shapes(LOOP, f)
    assert reference[0] == pytest.approx(1, rel=1e-3)
    assert oscillator[0] < 1e-6
    assert oscillator[-1] == pytest.approx(1, rel=0.05)


def test_oscillator_phase_noise_by_hand():
    # s_rms 3e11 rad/C, 1e-23 A^2/Hz at 1 MHz: 9e22 1e-23 / (2 pi 1e6)^2
    assert jitter.oscillator_phase_noise(1e6, 3e11, 1e-23) == pytest.approx(0.9 / (2 * math.pi * 1e6) ** 2)


def test_pump_noise_gated_by_its_duty():
    # white 1e-22 A^2/Hz on 2.5 % of the time, 260 uA: 0.025 1e-22 (12.5 ns / 260 uA)^2
    points, white = [1e4, 1e8], [1e-22, 1e-22]
    density = jitter.gated_time_noise(np.array([1e6]), points, white, 0.025, 260e-6)
    assert density[0] == pytest.approx(0.025 * 1e-22 * (12.5e-9 / 260e-6) ** 2, rel=1e-9)
    with pytest.raises(ModelInputError):
        jitter.gated_time_noise(np.array([1e6]), points, white, 1.5, 260e-6)


def test_slow_noise_keeps_the_square_of_the_duty():
    # 1e-20 at 10 kHz falling to a 1e-22 floor: 0.1^2 1e-20 + (0.1 - 0.01) 1e-22, times (12.5 ns / 100 uA)^2
    density = jitter.gated_time_noise(np.array([1e4]), [1e4, 1e8], [1e-20, 1e-22], 0.1, 100e-6)
    assert density[0] == pytest.approx((0.01 * 1e-20 + 0.09 * 1e-22) * (12.5e-9 / 100e-6) ** 2, rel=1e-9)


def test_filter_noise_at_low_frequency():
    # below every pole R2's noise reaches vtune by C2 / (C1 + C2 + C3), R3's by (C1 + C2) / (C1 + C2 + C3)
    from_r2, from_r3 = jitter.filter_noise_gain(LOOP.loop_filter, np.array([10.0]))
    assert abs(from_r2[0]) == pytest.approx(30 / 31.4, rel=1e-4)
    assert abs(from_r3[0]) == pytest.approx(30.8 / 31.4, rel=1e-4)


def test_filter_phase_noise_by_hand():
    # at 10 Hz: 4 k T (R2 (30/31.4)^2 + R3 (30.8/31.4)^2) at 300 K, times (80 MHz/V / 10 Hz)^2
    expected = 4 * 1.380649e-23 * 300 * (14e3 * (30 / 31.4) ** 2 + 1e3 * (30.8 / 31.4) ** 2) * (80e6 / 10) ** 2
    assert jitter.filter_phase_noise(np.array([10.0]), LOOP, 300)[0] == pytest.approx(expected, rel=1e-3)


def test_figure_of_merit():
    # 1 ps and 10 mW: -240 + 10 dB
    assert jitter.figure_of_merit_db(1e-12, 10e-3) == pytest.approx(-230, abs=1e-9)
    with pytest.raises(ModelInputError):
        jitter.figure_of_merit_db(0.0, 10e-3)


def test_budget_from_bench_figures():
    values = figures.read([CASES / "ss_figures.txt"])
    result = jitter.budget(values)
    assert set(result["shares"]) == set(jitter.SOURCES)
    squares = sum(share ** 2 for share in result["shares"].values())
    assert result["total"] == pytest.approx(math.sqrt(squares), rel=1e-6)
    assert 0.05e-12 < result["total"] < 20e-12


@pytest.mark.parametrize("name", ["isf_rms_rad_per_fc", "pump_noise_pa_rthz_1m", "pfd_on_ps", "noise_nv_rthz",
                                  "dtc_ramp_ps", "vco_noise_pa_rthz", "temp_c"])
def test_missing_figure_fails(name):
    values = figures.read([CASES / "ss_figures.txt"])
    del values[name]
    with pytest.raises(ModelInputError, match=name):
        jitter.budget(values)


def test_garbled_figure_fails():
    text = (CASES / "ss_figures.txt").read_text().replace("vco_noise_pa_rthz = ", "vco_noise_pa_rthz = 1.2.3")
    with pytest.raises(ModelInputError, match="garbled"):
        jitter.budget(figures.parse(text))


# the blocks bench's reading of the ISF deck

DECK_FIGURES = dict(isf_failures=0, kick_charge_fc=-5.0, kick_first_ns=5.01, kick_period_ns=2.069672,
                    kick_count=20, isf_amplitude_v=0.75)


def write_tank(path, frequency=2.44e9, amplitude=0.75):
    """A sine whose phase jumps by isf(theta) dq / q_max at each of the deck's kicks."""
    tank = jitter.tank_charge(frequency, amplitude)
    kicks = DECK_FIGURES["kick_first_ns"] * 1e-9 + DECK_FIGURES["kick_period_ns"] * 1e-9 * np.arange(20)
    time = np.arange(0, 46.35e-9, 2e-12)
    phase = np.zeros_like(time)
    for kick in kicks:
        theta = (2 * math.pi * frequency * kick + phase[np.searchsorted(time, kick)]) % (2 * math.pi)
        phase[time >= kick] += isf(theta) * DECK_FIGURES["kick_charge_fc"] * 1e-15 / tank
    value = amplitude * np.sin(2 * math.pi * frequency * time + phase)
    path.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, value)))


def test_bench_reads_the_isf_of_a_known_tank(tmp_path):
    from benches import blocks
    write_tank(tmp_path / "isf_wave.txt")
    result = blocks.isf_figures(tmp_path, DECK_FIGURES)
    assert result["isf_f_mhz"] == pytest.approx(2440, abs=0.5)
    assert result["isf_gamma_rms"] == pytest.approx(math.sqrt(0.8 ** 2 / 2 + 0.2 ** 2), rel=0.02)
    assert result["isf_gamma_dc"] == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("damage", ["missing", "garbled", "failed"])
def test_bench_fails_on_a_broken_isf_run(tmp_path, damage):
    from benches import blocks
    from benches.loop import BenchError
    figures_of_run = dict(DECK_FIGURES)
    if damage != "missing":
        write_tank(tmp_path / "isf_wave.txt")
    if damage == "garbled":
        lines = (tmp_path / "isf_wave.txt").read_text().splitlines()
        lines[3000] = " 6.0e-09 nan"
        (tmp_path / "isf_wave.txt").write_text("\n".join(lines) + "\n")
    if damage == "failed":
        figures_of_run["isf_failures"] = 1
    with pytest.raises(BenchError):
        blocks.isf_figures(tmp_path, figures_of_run)


def test_budget_at_another_channel_takes_its_own_band():
    values = figures.read([CASES / "ss_figures.txt"])
    # band 6 locks 2440 MHz at ss but does not reach 2480 MHz
    result = jitter.budget(values, 2480)
    assert result["loop"].ratio == pytest.approx(31)
    assert 0.05e-12 < result["total"] < 20e-12
