import numpy as np
import pytest

from abaxo.iip3 import available_dbm, im3_slope, two_tone
from abaxo.raw import MeasurementError

# y = a1 x + a3 x^3 on the open-circuit generator voltage x, with its IIP3 at
# 0 dBm of available power from 50 ohm
A1 = 10.0
IIP3_AMPLITUDE = np.sqrt(8 * 50 * 1e-3)
A3 = -4 * A1 / (3 * IIP3_AMPLITUDE ** 2)


def variable_steps(stop=60e-9):
    steps = np.random.default_rng(11).uniform(2e-12, 6e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def record(f1, f2, amplitude1, amplitude2):
    time = variable_steps()
    x = amplitude1 * np.cos(2 * np.pi * f1 * time + 0.3) + amplitude2 * np.cos(2 * np.pi * f2 * time + 1.1)
    return time, x, A1 * x + A3 * x ** 3


def amplitude_dbm(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_available_power():
    assert available_dbm(amplitude_dbm(-30)) == pytest.approx(-30)
    assert available_dbm(IIP3_AMPLITUDE) == pytest.approx(0)


@pytest.mark.parametrize("f1, f2", [(850e6, 900e6), (900e6, 850e6)])
def test_known_cubic(f1, f2):
    amplitude = amplitude_dbm(-30)
    levels = two_tone(*record(f1, f2, amplitude, amplitude), f1, f2)
    assert levels.pin_dbm == pytest.approx(-30, abs=0.01)
    assert levels.iip3_dbm == pytest.approx(0.0, abs=0.03)


@pytest.mark.parametrize("f1, f2", [(850e6, 900e6), (900e6, 850e6)])
def test_unequal_tones_take_conservative_pair(f1, f2):
    # the weaker output tone (second) against the stronger IM3 (at 2 f1 - f2)
    # reads 6 dB low; pairing it with the weaker IM3 would read 3 dB low
    amplitude = amplitude_dbm(-30)
    levels = two_tone(*record(f1, f2, amplitude, amplitude / 2), f1, f2)
    assert levels.iip3_dbm == pytest.approx(-20 * np.log10(2), abs=0.05)
    levels = two_tone(*record(f1, f2, amplitude / 2, amplitude), f1, f2)
    assert levels.iip3_dbm == pytest.approx(-20 * np.log10(2), abs=0.05)


def test_slope_is_three():
    low = two_tone(*record(850e6, 900e6, amplitude_dbm(-40), amplitude_dbm(-40)), 850e6, 900e6)
    high = two_tone(*record(850e6, 900e6, amplitude_dbm(-30), amplitude_dbm(-30)), 850e6, 900e6)
    assert im3_slope(low, high) == pytest.approx(3.0, abs=0.02)
    assert high.im3_db - low.im3_db == pytest.approx(30.0, abs=0.2)


def test_window_ends_at_record_end():
    # two common periods (40 ns) fit the 50 ns record, and the tones start at 9.5 ns
    time, x, y = record(850e6, 900e6, amplitude_dbm(-30), amplitude_dbm(-30))
    keep = time <= 50e-9
    time, x, y = time[keep], x[keep], y[keep]
    started = time >= time[-1] - 40.5e-9
    levels = two_tone(time, x * started, y * started, 850e6, 900e6)
    assert levels.pin_dbm == pytest.approx(-30, abs=0.01)
    assert levels.iip3_dbm == pytest.approx(0.0, abs=0.03)


def test_record_shorter_than_common_period_fails():
    time, x, y = record(850e6, 900e6, 0.01, 0.01)
    short = time < 15e-9
    with pytest.raises(MeasurementError, match="shorter than one period"):
        two_tone(time[short], x[short], y[short], 850e6, 900e6)


def test_equal_levels_give_no_slope():
    levels = two_tone(*record(850e6, 900e6, 0.01, 0.01), 850e6, 900e6)
    with pytest.raises(MeasurementError):
        im3_slope(levels, levels)


def test_coarse_record_fails():
    time = np.arange(0, 60e-9, 0.2e-9)
    x = 0.01 * np.cos(2 * np.pi * 850e6 * time) + 0.01 * np.cos(2 * np.pi * 900e6 * time)
    with pytest.raises(MeasurementError, match="too few"):
        two_tone(time, x, A1 * x + A3 * x ** 3, 850e6, 900e6)
