import numpy as np

from abaxo.raw import MeasurementError

BAND_LOW = 0.4e9
BAND_HIGH = 1.6e9

# a sweep that stops a rounding error short of an edge still counts as covering it
EDGE_TOLERANCE = 1e-9


def _sorted(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError(f"frequency and values differ in shape: {frequency.shape}, {values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite frequency or value")
    order = np.argsort(frequency, kind="stable")
    return frequency[order], values[order]


def value_at(frequency, values, target):
    frequency, values = _sorted(frequency, values)
    if not frequency[0] * (1 - EDGE_TOLERANCE) <= target <= frequency[-1] * (1 + EDGE_TOLERANCE):
        raise MeasurementError(
            f"{target:.6g} Hz lies outside the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return float(np.interp(target, frequency, values))


def in_band(frequency, values, low=BAND_LOW, high=BAND_HIGH):
    """Points strictly inside the band plus both edges, interpolated."""
    frequency, values = _sorted(frequency, values)
    edges = [value_at(frequency, values, low), value_at(frequency, values, high)]
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return band_frequency, band_values


def band_min(frequency, values, low=BAND_LOW, high=BAND_HIGH):
    band_frequency, band_values = in_band(frequency, values, low, high)
    index = int(np.argmin(band_values))
    return float(band_values[index]), float(band_frequency[index])


def band_max(frequency, values, low=BAND_LOW, high=BAND_HIGH):
    band_frequency, band_values = in_band(frequency, values, low, high)
    index = int(np.argmax(band_values))
    return float(band_values[index]), float(band_frequency[index])
