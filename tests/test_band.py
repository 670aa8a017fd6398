import numpy as np
import pytest

from abaxo.band import band_max, band_min, value_at
from abaxo.raw import MeasurementError

FREQUENCY = np.array([0.3, 0.5, 0.8, 1.0, 1.3, 1.5, 1.7]) * 1e9

# lowest in band at the 0.4 GHz edge (12 dB, halfway from 10 to 14); the 10 dB
# point at 0.3 GHz lies outside the band
LOW_EDGE_WORST = np.array([10.0, 14.0, 15.0, 16.0, 16.0, 15.5, 15.0])

# lowest in band at the 1.6 GHz edge (12 dB, halfway from 14 to 10)
HIGH_EDGE_WORST = np.array([15.0, 15.5, 16.0, 16.0, 15.0, 14.0, 10.0])

INTERIOR_WORST = np.array([17.0, 16.0, 13.0, 15.0, 14.0, 15.5, 16.0])


def orders():
    shuffled = np.random.default_rng(3).permutation(len(FREQUENCY))
    return [np.arange(len(FREQUENCY)), np.arange(len(FREQUENCY))[::-1], shuffled]


@pytest.mark.parametrize("order", orders(), ids=["rising", "falling", "shuffled"])
@pytest.mark.parametrize("values, worst, where", [
    (LOW_EDGE_WORST, 12.0, 0.4e9),
    (HIGH_EDGE_WORST, 12.0, 1.6e9),
    (INTERIOR_WORST, 13.0, 0.8e9),
], ids=["low_edge", "high_edge", "interior"])
def test_lowest_gain(order, values, worst, where):
    value, frequency = band_min(FREQUENCY[order], values[order])
    assert value == pytest.approx(worst)
    assert frequency == pytest.approx(where)


@pytest.mark.parametrize("order", orders(), ids=["rising", "falling", "shuffled"])
@pytest.mark.parametrize("values, where", [
    (LOW_EDGE_WORST, 0.4e9),
    (HIGH_EDGE_WORST, 1.6e9),
], ids=["low_edge", "high_edge"])
def test_highest_reflection(order, values, where):
    s11 = -values
    value, frequency = band_max(FREQUENCY[order], s11[order])
    assert value == pytest.approx(-12.0)
    assert frequency == pytest.approx(where)


def test_value_between_points():
    assert value_at(FREQUENCY[::-1], HIGH_EDGE_WORST[::-1], 0.65e9) == pytest.approx(15.75)


@pytest.mark.parametrize("frequency", [FREQUENCY[1:], FREQUENCY[:-1]], ids=["no_low_edge", "no_high_edge"])
def test_sweep_short_of_band_fails(frequency):
    with pytest.raises(MeasurementError, match="outside the sweep"):
        band_min(frequency, np.ones_like(frequency))


def test_non_finite_value_fails():
    values = LOW_EDGE_WORST.copy()
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        band_min(FREQUENCY, values)
