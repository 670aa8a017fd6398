import numpy as np
import pytest

from abaxo.iip3 import TwoTone, available_dbm, check_levels, empty_bins, im3_slope, two_tone
from abaxo.raw import MeasurementError
from abaxo.spectrum import Record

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


def fixed_steps(start=0.0, stop=240e-9, step=2e-12):
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def tones(time, amplitude, f1=850e6, f2=900e6):
    return amplitude * np.cos(2 * np.pi * f1 * time + 0.3) + amplitude * np.cos(2 * np.pi * f2 * time + 1.1)


def test_empty_bins_lie_between_the_products():
    record = Record(fixed_steps(198e-9), 20e-9)
    assert record.count == 2
    assert empty_bins(record, 750e6, 1000e6) == pytest.approx([775e6, 825e6, 875e6, 925e6, 975e6])


def test_fixed_step_record_keeps_the_empty_bins_clean():
    time = fixed_steps(198e-9)
    x = tones(time, amplitude_dbm(-45))
    levels = two_tone(time, x, A1 * x + A3 * x ** 3, 850e6, 900e6)
    assert levels.start == pytest.approx(200e-9)
    assert levels.iip3_dbm == pytest.approx(0.0, abs=0.01)
    assert levels.im3_db - levels.floor_db > 100


def test_one_common_period_gives_no_empty_bin():
    time = fixed_steps(219e-9)
    x = tones(time, 0.01)
    with pytest.raises(MeasurementError, match="no bin is empty"):
        two_tone(time, x, A1 * x + A3 * x ** 3, 850e6, 900e6)


def levels_of(polynomial, dbm_low=-45, dbm_high=-35):
    time = fixed_steps(198e-9)
    result = []
    for dbm in (dbm_low, dbm_high):
        x = tones(time, amplitude_dbm(dbm))
        result.append(two_tone(time, x, polynomial(x), 850e6, 900e6))
    return result


def test_cubic_passes_the_level_checks():
    low, high = levels_of(lambda x: A1 * x + A3 * x ** 3)
    assert check_levels(low, high) == pytest.approx(3.0, abs=0.01)
    assert check_levels(high, low) == pytest.approx(3.0, abs=0.01)


def test_fifth_order_term_fails_the_slope():
    # a5 sets an IIP3-like crossing near 0 dBm, but IM3 grows 5 dB per dB
    a5 = A3 / IIP3_AMPLITUDE ** 2
    low, high = levels_of(lambda x: A1 * x + a5 * x ** 5, -25, -15)
    with pytest.raises(MeasurementError, match="slope"):
        check_levels(low, high)


def test_linear_amplifier_fails_on_the_empty_bins():
    low, high = levels_of(lambda x: A1 * x)
    with pytest.raises(MeasurementError, match="empty bins"):
        check_levels(low, high)


def test_unsettled_record_fails_on_the_empty_bins():
    # an output that still settles by 45 uV across the record (1 mV at the start, 100 ns time
    # constant) leaks into every bin
    time = fixed_steps(198e-9)
    low, high = [two_tone(time, x, A1 * x + A3 * x ** 3 + 1e-3 * np.exp(-time / 100e-9), 850e6, 900e6)
                 for x in (tones(time, amplitude_dbm(-45)), tones(time, amplitude_dbm(-35)))]
    with pytest.raises(MeasurementError, match="empty bins"):
        check_levels(low, high)


def level(pin_dbm, iip3_dbm):
    # a slope-3 pair of levels with a chosen IIP3 at each
    fund_db = pin_dbm + 20.0
    return TwoTone(pin_dbm=pin_dbm, fund_db=fund_db, im3_db=fund_db - 2 * (iip3_dbm - pin_dbm),
                   floor_db=-300.0, start=200e-9)


@pytest.mark.parametrize("first, second", [(0.0, -1.2), (-1.2, 0.0)])
def test_levels_more_than_1db_apart_fail_in_either_order(first, second):
    with pytest.raises(MeasurementError, match="differ by"):
        check_levels(level(-45, first), level(-35, second))
    with pytest.raises(MeasurementError, match="differ by"):
        check_levels(level(-35, second), level(-45, first))


@pytest.mark.parametrize("first, second", [(0.0, -0.8), (-0.8, 0.0)])
def test_levels_within_1db_pass_in_either_order(first, second):
    # the slope of such a pair is 3 - 2 (0.8 / 10) = 2.84 or 3.16, inside 3 +- 0.3
    slope = check_levels(level(-45, first), level(-35, second))
    assert slope == pytest.approx(3 - 2 * (second - first) / 10, abs=1e-9)


@pytest.mark.parametrize("im3_step, fails", [(26.9, True), (27.1, False), (32.9, False), (33.1, True)])
def test_slope_limits(im3_step, fails):
    low = TwoTone(pin_dbm=-45, fund_db=-25, im3_db=-105, floor_db=-300, start=200e-9)
    high = TwoTone(pin_dbm=-35, fund_db=-15, im3_db=-105 + im3_step, floor_db=-300, start=200e-9)
    if fails:
        with pytest.raises(MeasurementError, match="slope"):
            check_levels(low, high)
    else:
        try:
            check_levels(low, high)
        except MeasurementError as error:
            assert "slope" not in str(error)
