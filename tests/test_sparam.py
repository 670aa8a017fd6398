import numpy as np
import pytest
import skrf

from abaxo.sparam import mu, port_reflection, two_port

FREQUENCY = np.array([0.4e9, 1.0e9, 1.6e9])


@pytest.mark.parametrize("load, magnitude, degrees", [
    (100.0, 1 / 3, 0.0),
    (25.0, 1 / 3, 180.0),
    (50 + 50j, np.sqrt(0.2), 63.434949),
    (20 - 30j, np.sqrt(1800 / 5800), -111.801409),
])
def test_port_reflection(load, magnitude, degrees):
    v_gen = 0.8 * np.exp(0.5j) * np.ones(len(FREQUENCY))
    v_port = v_gen * load / (load + 50)
    s11 = port_reflection(FREQUENCY, v_gen, v_port).s[:, 0, 0]
    assert np.abs(s11) == pytest.approx(magnitude)
    assert np.cos(np.angle(s11) - np.radians(degrees)) == pytest.approx(1.0)


def test_port_reflection_falling_frequency():
    load = np.array([100.0, 25.0, 50 + 50j])
    v_port = load / (load + 50)
    network = port_reflection(FREQUENCY[::-1], np.ones(3), v_port)
    assert network.f == pytest.approx(FREQUENCY)
    assert network.s[:, 0, 0] == pytest.approx(np.array([0.2 + 0.4j, -1 / 3, 1 / 3]))


def single(s11, s12, s21, s22):
    return two_port([1e9], [s11], [s12], [s21], [s22])


def test_mu_hand_case():
    # swapping the ports gives 1.4286 and dropping the conjugate 1.0909
    assert mu(single(0.5j, 0.5, 0.5, 0.25j)) == pytest.approx([2.4])


def test_mu_lossless_is_one():
    reactance = 1j * 2 * np.pi * FREQUENCY * 5e-9
    s11 = reactance / (reactance + 100)
    s21 = 100 / (reactance + 100)
    assert mu(two_port(FREQUENCY, s11, s21, s21, s11)) == pytest.approx(np.ones(3))


def test_mu_matched_attenuator():
    loss = 10 ** (3 / 10)
    thru = 1 / np.sqrt(loss)
    assert mu(single(0, thru, thru, 0)) == pytest.approx([loss])


def test_two_port_keeps_entries():
    network = two_port([2e9, 1e9], [1, 2], [3, 4], [5, 6], [7, 8])
    assert isinstance(network, skrf.Network)
    assert network.s[0] == pytest.approx(np.array([[2, 4], [6, 8]]))
