import math
from dataclasses import dataclass

import numpy as np

from abaxo.raw import MeasurementError
from abaxo.spectrum import Record, common_period

SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
LEVEL_AGREEMENT_DB = 1.0
FLOOR_MARGIN_DB = 20.0


def available_dbm(amplitude, rs=50.0):
    """Available power of an open-circuit generator amplitude behind rs."""
    return 10 * np.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def generator_amplitude(power_dbm, rs=50.0):
    """Open-circuit generator amplitude of an available power behind rs."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (power_dbm / 10))


@dataclass
class TwoTone:
    pin_dbm: float
    fund_db: float
    im3_db: float
    floor_db: float
    start: float

    @property
    def iip3_dbm(self):
        return self.pin_dbm + (self.fund_db - self.im3_db) / 2


def empty_bins(record, low, high):
    """Frequencies of the window's bins from low to high that hold no mixing product of the tones."""
    spacing = 1 / record.duration
    first, last = math.ceil(low / spacing - 1e-6), math.floor(high / spacing + 1e-6)
    return [index * spacing for index in range(first, last + 1) if index % record.count]


def two_tone(time, generator, output, f1, f2, rs=50.0):
    """Tone and IM3 levels of a two-tone record, taking the weaker output tone and the stronger IM3.

    floor_db is the strongest bin near the tones that no mixing product can reach, which holds
    the simulator's error and whatever has not settled.
    """
    low_im3, high_im3 = 2 * f1 - f2, 2 * f2 - f1
    if f1 == f2 or min(low_im3, high_im3) <= 0:
        raise MeasurementError(f"tones {f1:.6g} and {f2:.6g} Hz give no IM3 pair")

    record = Record(time, common_period([f1, f2]))
    if record.count < 2:
        raise MeasurementError(f"record of {record.duration:.4g} s holds one common period, so no bin is empty")
    tones_in = record.amplitudes(generator, [f1, f2])
    tones_out = record.amplitudes(output, [f1, f2])
    im3_out = record.amplitudes(output, [low_im3, high_im3])
    if np.any(tones_in == 0) or np.any(tones_out == 0) or np.any(im3_out == 0):
        raise MeasurementError("a tone or IM3 product is exactly zero")
    spread = abs(f2 - f1)
    empty = record.amplitudes(output, empty_bins(record, min(low_im3, high_im3) - spread,
                                                 max(low_im3, high_im3) + spread))

    weaker = int(np.argmin(tones_out))
    return TwoTone(
        pin_dbm=float(available_dbm(tones_in[weaker], rs)),
        fund_db=float(20 * np.log10(tones_out[weaker])),
        im3_db=float(20 * np.log10(np.max(im3_out))),
        floor_db=float(20 * np.log10(max(np.max(empty), 1e-300))),
        start=record.start,
    )


def im3_slope(low, high):
    """Output IM3 growth in dB per dB of input between two drive levels."""
    step = high.pin_dbm - low.pin_dbm
    if abs(step) < 1.0:
        raise MeasurementError(f"drive levels {low.pin_dbm:.2f} and {high.pin_dbm:.2f} dBm are too close")
    return (high.im3_db - low.im3_db) / step


def check_levels(low, high):
    """Refuse a pair of drive levels whose IIP3 is not read in the region of slope 3."""
    for level in (low, high):
        margin = level.im3_db - level.floor_db
        if margin < FLOOR_MARGIN_DB:
            raise MeasurementError(f"IM3 at {level.pin_dbm:.1f} dBm lies {margin:.1f} dB above the empty bins, "
                                   f"less than {FLOOR_MARGIN_DB:g} dB")
    slope = im3_slope(low, high)
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise MeasurementError(f"IM3 slope {slope:.3f} is off {SLOPE:g} by more than {SLOPE_TOLERANCE:g}")
    difference = abs(low.iip3_dbm - high.iip3_dbm)
    if difference > LEVEL_AGREEMENT_DB:
        raise MeasurementError(f"IIP3 at {low.pin_dbm:.1f} and {high.pin_dbm:.1f} dBm differ by {difference:.2f} dB, "
                               f"more than {LEVEL_AGREEMENT_DB:g} dB")
    return slope
