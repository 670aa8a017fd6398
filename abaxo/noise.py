import numpy as np

from abaxo.raw import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise, rs=50.0):
    """NF from ngspice's inoise_spectrum (V/sqrt(Hz)) referred to a noiseless source resistor."""
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise):
        inoise = np.abs(inoise)
    if np.any(inoise < 0):
        raise MeasurementError("negative noise density")
    factor = 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * rs)
    return 10 * np.log10(factor)
