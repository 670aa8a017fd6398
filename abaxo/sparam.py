import numpy as np
import skrf

from abaxo.raw import MeasurementError

Z0 = 50.0


def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(frequency, kind="stable")
    if np.any(np.diff(frequency[order]) <= 0):
        raise MeasurementError("repeated frequency points")
    return skrf.Frequency.from_f(frequency[order], unit="hz"), order


def port_reflection(frequency, v_gen, v_port, z0=Z0):
    """One-port network seen from behind the source resistor, from the generator and port voltages."""
    axis, order = _frequency(frequency)
    v_gen = np.asarray(v_gen, dtype=complex)[order]
    v_port = np.asarray(v_port, dtype=complex)[order]
    current = v_gen - v_port
    if np.any(np.abs(current) == 0):
        raise MeasurementError("no current into the port")
    impedance = z0 * v_port / current
    return skrf.Network(frequency=axis, z=impedance.reshape(-1, 1, 1), z0=z0)


def two_port(frequency, s11, s12, s21, s22, z0=Z0):
    axis, order = _frequency(frequency)
    s = np.empty((len(order), 2, 2), dtype=complex)
    s[:, 0, 0] = np.asarray(s11)[order]
    s[:, 0, 1] = np.asarray(s12)[order]
    s[:, 1, 0] = np.asarray(s21)[order]
    s[:, 1, 1] = np.asarray(s22)[order]
    return skrf.Network(frequency=axis, s=s, z0=z0)


def mu(network):
    """Edwards-Sinsky stability factor, distance to the unstable region of the load plane."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))
