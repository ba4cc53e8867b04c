import numpy as np
import pytest

from model import step
from model.figures import ModelInputError
from model.loop_gain import Loop, LoopFilter

LOOP = Loop(icp=260e-6, kvco_hz_per_v=80e6, ratio=30.5,
            loop_filter=LoopFilter(c1=0.8e-12, r2=14e3, c2=30e-12, r3=1e3, c3=0.6e-12))


def run_of(loop, offset_hz, cycles=11):
    sampled = step.SampledLoop(loop)
    return sampled.errors(cycles, offset_hz=offset_hz, error=-0.3e-12, reference=step.reference_step(cycles))


def test_first_cycles_after_a_step_by_hand():
    # one 10.02 pF capacitor in effect: 100 uA for 100 ps is -1 mV, -100 kHz at 100 MHz/V,
    # which brings the 2.4 GHz divider 0.5208 ps later each 12.5 ns
    tiny = dict(r2=10.0, c2=10e-15, r3=10.0, c3=10e-15)
    loop = Loop(icp=100e-6, kvco_hz_per_v=100e6, ratio=30, loop_filter=LoopFilter(c1=10e-12, **tiny))
    errors = step.SampledLoop(loop).errors(5, reference=step.reference_step(5, step_cycle=2))
    per_volt = 100e6 / 2.4e9 * 12.5e-9
    first = -100e-12 + 100e-6 * 100e-12 / 10.02e-12 * per_volt
    second = first + 100e-6 * (100e-12 - first) / 10.02e-12 * per_volt
    assert errors[:2] == pytest.approx([0, 0], abs=1e-18)
    assert errors[2] == pytest.approx(-100e-12, rel=1e-9)
    assert errors[3] == pytest.approx(first, rel=1e-6)
    assert errors[4] == pytest.approx(second, rel=1e-6)


def test_offset_drifts_the_divider_earlier():
    errors = step.SampledLoop(LOOP).errors(3, offset_hz=500e3)
    # 500 kHz above 2.44 GHz: 2.56 ps earlier in the first cycle
    assert errors[1] == pytest.approx(-500e3 / 2.44e9 * 12.5e-9, rel=1e-3)


def test_model_against_itself_with_a_start_offset():
    run = run_of(LOOP, 500e3)
    assert step.model_error_pct(LOOP, run, offset_hz=500e3) < 2


def test_offset_left_out_shows():
    run = run_of(LOOP, 500e3)
    assert step.model_error_pct(LOOP, run, offset_hz=0.0) > 5


def test_sign_flipped_run_fails_the_comparison():
    run = run_of(LOOP, 500e3)
    assert step.model_error_pct(LOOP, -run, offset_hz=500e3) > 100


def test_doubled_gain_shows():
    doubled = Loop(LOOP.icp, 2 * LOOP.kvco_hz_per_v, LOOP.ratio, LOOP.loop_filter)
    run = run_of(doubled, 0.0)
    assert step.model_error_pct(LOOP, run) > 20


def test_garbled_errors_fail():
    run = run_of(LOOP, 0.0)
    with pytest.raises(ModelInputError):
        step.model_error_pct(LOOP, np.where(np.arange(run.size) == 6, np.nan, run))
    with pytest.raises(ModelInputError, match="seconds"):
        step.model_error_pct(LOOP, run * 1e12)
    with pytest.raises(ModelInputError, match="too few"):
        step.model_error_pct(LOOP, run[:6])
    with pytest.raises(ModelInputError):
        step.model_error_pct(LOOP, ["a"] * 11)


def test_run_without_a_step_fails():
    sampled = step.SampledLoop(LOOP)
    with pytest.raises(ModelInputError, match="no correction"):
        step.model_error_pct(LOOP, sampled.errors(11, offset_hz=20e3))


# residues of cycles 0 to 9 at 2440 MHz after reset, and the other order
ORDERS = [np.array([0, 0, 40, 0, 40, 0, 40, 0, 40, 0]), np.array([0, 40, 0, 40, 0, 40, 0, 40, 0, 40])]


def stepped(loop, size=100e-12, offset_hz=300e3):
    return step.SampledLoop(loop).errors(10, offset_hz=offset_hz, error=-3e-12,
                                         reference=step.reference_step(10, 4, size))


@pytest.mark.parametrize("gain", [0.7, 1.0, 1.4])
@pytest.mark.parametrize("size", [100e-12, -100e-12])
def test_step_response_without_a_residue_term_reads_none(gain, size):
    # the run's loop gain off the model's by up to 40 %
    run = stepped(Loop(LOOP.icp * gain, LOOP.kvco_hz_per_v, LOOP.ratio, LOOP.loop_filter), size)
    for residues in ORDERS:
        assert abs(step.residue_error(LOOP, run, residues, step=size)) < 0.5e-12


@pytest.mark.parametrize("size", [100e-12, -100e-12])
@pytest.mark.parametrize("order", [0, 1])
def test_residue_term_reads_in_both_orders(size, order):
    residues = ORDERS[order]
    run = stepped(Loop(LOOP.icp * 1.3, LOOP.kvco_hz_per_v, LOOP.ratio, LOOP.loop_filter), size)
    assert step.residue_error(LOOP, run + 10e-12 * residues / 80, residues, step=size) == pytest.approx(
        10e-12, abs=0.5e-12)
    assert step.residue_error(LOOP, run - 10e-12 * residues / 80, residues, step=size) == pytest.approx(
        -10e-12, abs=0.5e-12)


def test_a_fit_without_the_step_terms_takes_the_step_for_a_residue():
    run = stepped(LOOP)
    index = np.arange(10)
    basis = np.column_stack([np.ones(10), index, ORDERS[0] / 80])
    leaked = np.linalg.lstsq(basis, run, rcond=None)[0][-1]
    assert abs(leaked) > 10e-12
    assert abs(step.residue_error(LOOP, run, ORDERS[0])) < 0.1e-12


@pytest.mark.parametrize("residues", [[0, 40] * 4, [40] * 10, [0, 80] * 5, ["a"] * 10])
def test_residue_error_refuses_residues_it_cannot_judge(residues):
    with pytest.raises(ModelInputError):
        step.residue_error(LOOP, stepped(LOOP), residues)


def test_compare_takes_the_loop_from_bench_figures():
    from model.figures import parse
    text = ("vdd = 1.8\nlock_band = 0\ncvtune_b0_ff = 600\nfilter_c1_pf = 0.8\nfilter_r2_kohm = 14\n"
            "filter_c2_pf = 30\nfilter_r3_kohm = 1\nf_b0_v400 = 2400\nf_b0_v900 = 2440\nf_b0_v1400 = 2480\n"
            + "".join(f"icp_up_ua_{side} = 260\nicp_dn_ua_{side} = 260\n" for side in ("lo", "mid", "hi")))
    loop = Loop(260e-6, 80e6, 30.5, LoopFilter(0.8e-12, 14e3, 30e-12, 1e3, 0.6e-12))
    run = run_of(loop, 200e3)
    assert step.compare(parse(text), run, offset_hz=200e3) < 1e-6
    with pytest.raises(ModelInputError, match="filter_r2_kohm"):
        step.compare(parse(text.replace("filter_r2_kohm = 14", "")), run, offset_hz=200e3)
