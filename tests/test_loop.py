import numpy as np
import pytest

from model import loop


def test_accumulator_at_2440():
    ratios, residues = loop.accumulator(40, 4)
    assert ratios == [30, 31, 30, 31]
    assert residues == [40, 0, 40, 0]


def test_accumulator_at_2401_and_2481():
    ratios, residues = loop.accumulator(1, 81)
    assert residues[:3] == [1, 2, 3]
    assert ratios.count(31) == 1 and ratios[79] == 31 and residues[79] == 0
    ratios, residues = loop.accumulator(81, 2)
    assert ratios == [31, 31] and residues == [1, 2]


def test_ratio_bits():
    for ratio in (30, 31, 32):
        p, s = loop.ratio_bits(ratio)
        assert 4 * p + s == ratio and p >= s


def test_dtc_code_rounds_halves_up_and_saturates():
    assert loop.dtc_code(10.0625, 40) == 403
    assert loop.dtc_code(0.5, 1) == 1
    assert loop.dtc_code(12.95, 79) == 1023
    assert loop.dtc_code(16.0, 79) == 1023


def test_gain_register():
    # 409.8 ps / 80 = 5.123 ps per residue step; at 0.748 ps a code that is 6.849, 1753 / 256
    assert loop.gain_register(0.748e-12) == 1753
    assert loop.gain_register(0.374e-12) == 3315


def test_figures_reads_only_name_value_lines():
    text = "band_low_mhz = 2248.5\nsome words = here\nf_b8_v900 = 2.4366e3\n  x=1\nbad = 1.2.3\n"
    assert loop.figures(text) == {"band_low_mhz": 2248.5, "f_b8_v900": 2436.6, "x": 1.0}


def test_oscillator_fit_finds_lock_voltage():
    vco = {"step_ps": 1e-6}
    for band, offset in ((7, 25), (8, 0), (9, -25)):
        for mv in (400, 700, 800, 900, 1000, 1100, 1400):
            vco[f"f_b{band}_v{mv}"] = 2436 + offset + 80 * (mv / 1000 - 0.9)
        vco[f"cvtune_b{band}_ff"] = 640
    fit = loop.oscillator_fit(vco, 1.8)
    assert fit["band"] == 8
    assert fit["vlock"] == pytest.approx(0.95, abs=1e-4)
    assert fit["gain"] == pytest.approx(80e6, rel=1e-3)
    assert fit["cvt"] == pytest.approx(640e-15)


def test_oscillator_fit_refuses_a_band_that_misses_the_channel():
    vco = {f"f_b0_v{mv}": 2300 + 80 * (mv / 1000 - 0.9) for mv in (400, 700, 800, 900, 1000, 1100, 1400)}
    vco.update(cvtune_b0_ff=600, step_ps=1e-6)
    with pytest.raises(loop.BenchError):
        loop.oscillator_fit(vco, 1.8)


def test_oscillator_fit_refuses_a_missing_load():
    vco = {f"f_b0_v{mv}": 2440 + 80 * (mv / 1000 - 0.9) for mv in (400, 700, 800, 900, 1000, 1100, 1400)}
    vco["step_ps"] = 1e-6
    with pytest.raises(loop.BenchError):
        loop.oscillator_fit(vco, 1.8)


def test_decode_bits():
    assert loop.decode([1.8, 1.8, 1.8, 0], 1.8) == 7
    assert loop.decode([0, 0, 0, 1.8], 1.8) == 8


def test_trapezoid_ratio():
    # 55 steps a cycle slow a tank by 0.11 %, 200 steps by 0.008 %
    assert loop.trapezoid_ratio(2.44e9, 7.4e-12) == pytest.approx(0.99893, abs=2e-5)
    assert loop.trapezoid_ratio(2.44e9, 1 / 2.44e9 / 200) == pytest.approx(0.99992, abs=1e-5)


def test_oscillator_fit_corrects_the_bench_step():
    vco = {f"f_b0_v{mv}": 2436 + 80 * (mv / 1000 - 0.9) for mv in (400, 700, 800, 900, 1000, 1100, 1400)}
    vco.update(cvtune_b0_ff=600, step_ps=7.4)
    fit = loop.oscillator_fit(vco, 1.8)
    # 2436 MHz read at 55 steps a cycle is 2438.6 MHz, so lock moves down by 2.6 / 80 V
    assert fit["vlock"] == pytest.approx(0.95 - 2.6 / 80, abs=0.002)
