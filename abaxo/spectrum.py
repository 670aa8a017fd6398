import math

import numpy as np

from abaxo.raw import MeasurementError


def common_period(frequencies):
    """Shortest time holding a whole number of cycles of every tone."""
    hertz = [round(frequency) for frequency in frequencies]
    if any(count <= 0 or abs(count - frequency) > 1e-6 * frequency
           for count, frequency in zip(hertz, frequencies)):
        raise MeasurementError(f"tones must be whole numbers of Hz: {frequencies}")
    return 1 / math.gcd(*hertz)


class Record:
    """Last whole periods of a transient record, resampled onto a uniform grid."""

    def __init__(self, time, period):
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
            raise MeasurementError("time axis is not rising")
        self.count = math.floor((time[-1] - time[0]) / period + 1e-6)
        if self.count < 1:
            raise MeasurementError(
                f"record of {time[-1] - time[0]:.4g} s is shorter than one period of {period:.4g} s")
        self.duration = self.count * period
        self.start = time[-1] - self.duration
        self.time = time

        # resample at the simulator's mean step, because a coarser grid lets linear
        # interpolation put spurs near the IM3 level; one point for each step keeps a
        # fixed-step record on its own lattice, so the error does not spread into empty bins
        self.points = int(np.count_nonzero(time >= self.start)) - 1
        if self.points < 2:
            raise MeasurementError(f"{self.points + 1} time points in a window of {self.duration:.4g} s")
        self.grid = self.start + self.duration * np.arange(self.points) / self.points

    def samples(self, wave):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != self.time.shape:
            raise MeasurementError(f"wave of {wave.size} points against {self.time.size} time points")
        return np.interp(self.grid, self.time, wave)

    def amplitudes(self, wave, frequencies):
        """Peak amplitude of each frequency, rectangular window."""
        spectrum = np.fft.rfft(self.samples(wave)) / self.points
        result = []
        for frequency in frequencies:
            cycles = frequency * self.duration
            index = round(cycles)
            if index < 1 or abs(cycles - index) > 1e-6:
                raise MeasurementError(f"{frequency:.6g} Hz falls on no bin of a {self.duration:.4g} s window")
            if self.points < 20 * index:
                raise MeasurementError(f"{self.points} points are too few for {index} cycles of {frequency:.6g} Hz")
            result.append(2 * abs(spectrum[index]))
        return np.array(result)

    def mean(self, wave):
        return float(np.mean(self.samples(wave)))
