from dataclasses import dataclass

import numpy as np

from abaxo.raw import MeasurementError
from abaxo.spectrum import Record, common_period


def available_dbm(amplitude, rs=50.0):
    """Available power of an open-circuit generator amplitude behind rs."""
    return 10 * np.log10(amplitude ** 2 / (8 * rs) / 1e-3)


@dataclass
class TwoTone:
    pin_dbm: float
    fund_db: float
    im3_db: float

    @property
    def iip3_dbm(self):
        return self.pin_dbm + (self.fund_db - self.im3_db) / 2


def two_tone(time, generator, output, f1, f2, rs=50.0):
    """Tone and IM3 levels of a two-tone record, taking the weaker output tone and the stronger IM3."""
    low_im3, high_im3 = 2 * f1 - f2, 2 * f2 - f1
    if f1 == f2 or min(low_im3, high_im3) <= 0:
        raise MeasurementError(f"tones {f1:.6g} and {f2:.6g} Hz give no IM3 pair")

    record = Record(time, common_period([f1, f2]))
    tones_in = record.amplitudes(generator, [f1, f2])
    tones_out = record.amplitudes(output, [f1, f2])
    im3_out = record.amplitudes(output, [low_im3, high_im3])
    if np.any(tones_in == 0) or np.any(tones_out == 0) or np.any(im3_out == 0):
        raise MeasurementError("a tone or IM3 product is exactly zero")

    weaker = int(np.argmin(tones_out))
    return TwoTone(
        pin_dbm=float(available_dbm(tones_in[weaker], rs)),
        fund_db=float(20 * np.log10(tones_out[weaker])),
        im3_db=float(20 * np.log10(np.max(im3_out))),
    )


def im3_slope(low, high):
    """Output IM3 growth in dB per dB of input between two drive levels."""
    step = high.pin_dbm - low.pin_dbm
    if abs(step) < 1.0:
        raise MeasurementError(f"drive levels {low.pin_dbm:.2f} and {high.pin_dbm:.2f} dBm are too close")
    return (high.im3_db - low.im3_db) / step
