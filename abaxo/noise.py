import numpy as np

from abaxo.raw import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise, rs=50.0):
    """NF from ngspice's inoise_spectrum (V/sqrt(Hz)) referred to a noiseless source resistor."""
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise):
        inoise = np.abs(inoise)
    if inoise.size == 0 or not np.all(np.isfinite(inoise)):
        raise MeasurementError("noise density missing or not finite")
    # an amplifier adds noise, so a density of zero means a wrong or empty vector
    if np.any(inoise <= 0):
        raise MeasurementError("noise density of zero or below")
    factor = 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * rs)
    return 10 * np.log10(factor)
