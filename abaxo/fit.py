import math

import numpy as np

from abaxo.iip3 import available_dbm
from abaxo.raw import MeasurementError

ITERATIONS = 200
TOLERANCE = 1e-12


def _checked(frequency, *values):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise MeasurementError(f"{frequency.size} frequency points are too few to fit")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasurementError("frequency points must be finite and positive")
    arrays = []
    for value in values:
        value = np.asarray(value)
        if value.shape != frequency.shape:
            raise MeasurementError(f"{value.size} values against {frequency.size} frequency points")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("non-finite value in a response to fit")
        arrays.append(value)
    return frequency, arrays


def two_pole(frequency, gain, pole1, pole2):
    frequency = np.asarray(frequency, dtype=float)
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def _starting_poles(frequency, response):
    """Poles from the linearized fit H (1 + j f c1 - f^2 c2) = A (Levy's method), in units of the
    highest frequency."""
    design = np.column_stack([np.ones_like(frequency), -1j * frequency * response, frequency ** 2 * response])
    stacked = np.vstack([design.real, design.imag])
    target = np.concatenate([response.real, response.imag])
    (_, c1, c2), *_ = np.linalg.lstsq(stacked, target, rcond=None)

    # c1 = 1/f1 + 1/f2 and c2 = 1/(f1 f2); a complex pair starts as two equal poles
    if not (c1 > 0 and c2 > 0):
        return 3.0, 3.0
    discriminant = c1 ** 2 - 4 * c2
    if discriminant <= 0:
        return 2 / c1, 2 / c1
    root = math.sqrt(discriminant)
    return 2 / (c1 + root), 2 / (c1 - root)


def _gain_for(frequency, response, pole1, pole2):
    shape = two_pole(frequency, 1.0, pole1, pole2)
    return float(np.sum((np.conj(shape) * response).real) / np.sum(np.abs(shape) ** 2))


def fit_gain(frequency, response):
    """Real gain and two real poles (Hz) of gain / ((1 + j f/pole1) (1 + j f/pole2)) by least squares
    on the complex response, with pole1 the lower pole."""
    frequency, (response,) = _checked(frequency, response)
    response = response.astype(complex)
    if np.any(response == 0):
        raise MeasurementError("zero in the response to fit")

    # levenberg-marquardt on the gain and the logarithms of the poles, with the frequency scaled
    # to its highest point. Equal starting poles are split, because the steps keep them equal.
    scale = frequency.max()
    frequency = frequency / scale
    pole1, pole2 = _starting_poles(frequency, response)
    if pole2 < 1.05 * pole1:
        pole1, pole2 = pole1 / 1.5, pole2 * 1.5
    parameters = np.array([_gain_for(frequency, response, pole1, pole2), math.log(pole1), math.log(pole2)])

    def residual(values):
        # a trial step can send a pole far out, which the cost then refuses
        with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
            difference = two_pole(frequency, values[0], math.exp(min(values[1], 700)),
                                  math.exp(min(values[2], 700))) - response
        return np.concatenate([difference.real, difference.imag])

    def jacobian(values):
        model = two_pole(frequency, values[0], math.exp(values[1]), math.exp(values[2]))
        columns = [model / values[0]]
        for logarithm in values[1:]:
            ratio = 1j * frequency / math.exp(logarithm)
            columns.append(model * ratio / (1 + ratio))
        matrix = np.column_stack(columns)
        return np.vstack([matrix.real, matrix.imag])

    damping = 1e-3
    error = residual(parameters)
    cost = float(error @ error)
    for _ in range(ITERATIONS):
        matrix = jacobian(parameters)
        normal = matrix.T @ matrix
        gradient = matrix.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        trial = parameters + step
        trial_error = residual(trial)
        trial_cost = float(trial_error @ trial_error)
        if math.isfinite(trial_cost) and trial_cost < cost:
            converged = cost - trial_cost <= TOLERANCE * cost
            parameters, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break

    gain, pole1, pole2 = parameters[0], scale * math.exp(parameters[1]), scale * math.exp(parameters[2])
    if not all(math.isfinite(value) for value in (gain, pole1, pole2)) or gain == 0:
        raise MeasurementError(f"gain fit failed: gain {gain:.4g}, poles {pole1:.4g} and {pole2:.4g} Hz")
    return float(gain), float(min(pole1, pole2)), float(max(pole1, pole2))


def input_admittance(frequency, v_gen, v_port, v_in, rs=50.0, pad=200e-15):
    """Admittance of the amplifier at in, from the source's current less the pad's."""
    frequency, (v_gen, v_port, v_in) = _checked(frequency, v_gen, v_port, v_in)
    if np.any(v_in == 0):
        raise MeasurementError("no signal at in")
    return (v_gen - v_port) / (rs * v_in) - 2j * np.pi * frequency * pad


def fit_input(frequency, admittance):
    """Rin and Cin of a parallel RC by least squares on the real and imaginary parts."""
    frequency, (admittance,) = _checked(frequency, admittance)
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance < 0:
        raise MeasurementError(f"input admittance gives no parallel RC: G {conductance:.4g} S, C {capacitance:.4g} F")
    return 1 / conductance, capacitance


def fit_noise(frequency, inoise, source, node):
    """Noise voltage (V/rtHz) and current (A/rtHz) at in that give the measured source-referred density.

    source is the impedance behind in and node the admittance from in to ground, so that
    inoise^2 = en^2 |1 + source node|^2 + in^2 |source|^2. Both densities are fitted, neither
    below zero, by least squares relative to each point.
    """
    frequency, (inoise, source, node) = _checked(frequency, inoise, source, node)
    inoise = np.abs(inoise)
    if np.any(inoise <= 0):
        raise MeasurementError("noise density of zero or below")
    design = np.column_stack([np.abs(1 + source * node) ** 2, np.abs(source) ** 2]) / inoise[:, None] ** 2
    target = np.ones_like(frequency)

    candidates = []
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    if np.all(solution >= 0):
        candidates.append(solution)
    for column in range(2):
        single = np.zeros(2)
        single[column] = design[:, column] @ target / (design[:, column] @ design[:, column])
        candidates.append(single)
    best = min(candidates, key=lambda values: float(np.sum((design @ values - target) ** 2)))
    if not np.any(best > 0):
        raise MeasurementError("noise fit gives no density")
    return float(math.sqrt(best[0])), float(math.sqrt(best[1]))


def iip3_for(vip3, f1, f2, gain_response, input_response, rs=50.0):
    """Two-tone IIP3 (dBm of available power) of a cubic with its intercept at vip3 (peak volts at in),
    placed between the input and the gain, read as abaxo.iip3.two_tone reads it.

    gain_response(f) is the gain from in to the output and input_response(f) the transfer from
    the generator to in. The weaker output tone and the stronger IM3 product are taken.
    """
    tones = np.array([f1, f2], dtype=float)
    products = np.array([2 * f1 - f2, 2 * f2 - f1], dtype=float)
    gain = np.abs(gain_response(np.concatenate([tones, products])))
    drive = np.abs(input_response(tones))
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(drive))) or np.any(gain == 0) or np.any(drive == 0):
        raise MeasurementError("gain or input transfer of zero or not finite at the tones")

    # amplitudes for 1 V of generator amplitude
    fundamental = (gain[:2] * drive).min()
    third = max(gain[2] * drive[0] ** 2 * drive[1], gain[3] * drive[0] * drive[1] ** 2) / vip3 ** 2
    return float(available_dbm(1.0, rs) + 10 * math.log10(fundamental / third))


def vip3_for(iip3_dbm, f1, f2, gain_response, input_response, rs=50.0):
    """The intercept at in that gives a two-tone IIP3 of iip3_dbm, as iip3_for reads it."""
    if not math.isfinite(iip3_dbm):
        raise MeasurementError(f"IIP3 of {iip3_dbm} dBm")
    return float(10 ** ((iip3_dbm - iip3_for(1.0, f1, f2, gain_response, input_response, rs)) / 20))
