import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import supply_spur  # noqa: E402
from supply_spur import SpurError  # noqa: E402

CARRIER = 2.44e9
STEP = 8e-12


def fm_wave(deviation, tone=10e6, drift=0.0, tone_phase=0.0, end=250e-9):
    """Tank voltage of a carrier with an FM tone and a linear frequency drift (Hz/s)."""
    time = np.arange(0, end, STEP)
    phase = (2 * math.pi * CARRIER * time + math.pi * drift * time ** 2
             - deviation / tone * np.cos(2 * math.pi * tone * time + tone_phase))
    return time, 0.9 * np.sin(phase)


def test_known_tone():
    deviation, dbc, mean = supply_spur.spur_from_wave(*fm_wave(100e3))
    assert deviation == pytest.approx(100e3, rel=0.02)
    assert dbc == pytest.approx(20 * math.log10(100e3 / 20e6), abs=0.2)
    assert mean == pytest.approx(CARRIER, rel=1e-6)


def test_deviation_scales_and_ignores_tone_phase():
    small, _, _ = supply_spur.spur_from_wave(*fm_wave(50e3, tone_phase=1.1))
    large, _, _ = supply_spur.spur_from_wave(*fm_wave(200e3, tone_phase=2.3))
    assert small == pytest.approx(50e3, rel=0.03)
    assert large == pytest.approx(200e3, rel=0.02)


def test_drift_does_not_leak_into_tone():
    # 2 MHz of drift over 200 ns, far larger than the tone
    deviation, _, _ = supply_spur.spur_from_wave(*fm_wave(80e3, drift=1e13))
    assert deviation == pytest.approx(80e3, rel=0.05)


def test_frequency_drift_and_its_sign():
    # 1e13 Hz/s moves the mean by 1 MHz from one 100 ns half to the next
    rising = supply_spur.frequency_drift(*fm_wave(100e3, drift=1e13))
    falling = supply_spur.frequency_drift(*fm_wave(100e3, drift=-5e12))
    assert rising == pytest.approx(1e6, rel=0.02)
    assert falling == pytest.approx(-0.5e6, rel=0.02)


def test_tone_is_not_drift():
    assert abs(supply_spur.frequency_drift(*fm_wave(200e3, tone_phase=0.7))) < 2e3


def test_drift_of_a_short_wave_fails():
    with pytest.raises(SpurError):
        supply_spur.frequency_drift(*fm_wave(100e3, end=200e-9))


def test_harmonic_is_not_counted():
    deviation, _, _ = supply_spur.spur_from_wave(*fm_wave(100e3, tone=20e6))
    assert deviation < 5e3


def test_sideband_values_and_sign():
    assert supply_spur.sideband_dbc(200e3, 10e6) == pytest.approx(-40.0, abs=1e-9)
    assert supply_spur.sideband_dbc(20e6, 10e6) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(SpurError):
        supply_spur.sideband_dbc(0.0, 10e6)


def test_rising_crossings_of_a_sine():
    time = np.arange(0, 2e-9, 1e-12)
    crossings = supply_spur.rising_crossings(time, np.sin(2 * math.pi * 1e9 * time - 0.3))
    expected = (0.3 / (2 * math.pi) + np.arange(len(crossings))) / 1e9
    assert len(crossings) == 2
    assert crossings == pytest.approx(expected, abs=1e-15)


def test_short_wave_fails():
    time, voltage = fm_wave(100e3, end=200e-9)
    with pytest.raises(SpurError):
        supply_spur.spur_from_wave(time, voltage)


def test_flat_wave_fails():
    time = np.arange(0, 250e-9, STEP)
    with pytest.raises(SpurError):
        supply_spur.spur_from_wave(time, np.ones_like(time))


def test_mismatched_vectors_fail():
    with pytest.raises(SpurError):
        supply_spur.rising_crossings([0.0, 1.0, 2.0], [0.0, 1.0])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "spur_wave.txt"
    path.write_text("1.0e-9\n2.0e-9\n")
    with pytest.raises(SpurError):
        supply_spur.read_wave(path)
