import math
import os
import subprocess
import sys

import numpy as np
import pytest

from abaxo.fit import fit_gain, fit_input, fit_noise, input_admittance, two_pole, vip3_for
from abaxo.iip3 import TwoTone, two_tone
from abaxo.model import figures, fit, input_transfer, node_admittance, read_transistors, source_impedance
from abaxo.raw import MeasurementError

from conftest import ROOT

BAND = np.linspace(0.4e9, 1.6e9, 25)
THERMAL = 4 * 1.380649e-23 * 300.15


# model_blocks.sp: gain -8, poles at 2 and 5 GHz, vip3 0.2 V, 60 ohm and 700 fF at in,
# the noise of 100 ohm in series with the gain and of the 60 ohm at in, all at 27 C
@pytest.fixture
def blocks(simulate):
    return simulate("model_blocks.sp")


def test_blocks_give_back_their_parameters(blocks):
    parameters = fit(read_transistors(blocks))
    assert parameters["gain"] == pytest.approx(-8.0, rel=1e-4)
    assert parameters["pole1"] == pytest.approx(2e9, rel=1e-4)
    assert parameters["pole2"] == pytest.approx(5e9, rel=1e-4)
    assert parameters["rin"] == pytest.approx(60.0, rel=1e-4)
    assert parameters["cin"] == pytest.approx(700e-15, rel=1e-4, abs=0)
    assert parameters["noise_voltage"] == pytest.approx(math.sqrt(THERMAL * 100), rel=1e-3, abs=0)
    assert parameters["noise_current"] == pytest.approx(math.sqrt(THERMAL / 60), rel=1e-3, abs=0)

    # 0.05 dB, against 3 dB for a cubic off by a factor of 2
    assert 20 * math.log10(parameters["vip3"] / 0.2) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("gain, first, second", [(-13.0, 1.5e9, 4.5e9), (-13.0, 4.5e9, 1.5e9), (6.0, 0.9e9, 7e9)])
def test_two_poles_come_back_in_either_order(gain, first, second):
    fitted = fit_gain(BAND, two_pole(BAND, gain, first, second))
    assert fitted == pytest.approx((gain, min(first, second), max(first, second)), rel=1e-6)


def test_input_rc_comes_back_through_the_fixture():
    omega = 2 * np.pi * BAND
    amplifier = 1 / 48.0 + 1j * omega * 950e-15
    node = amplifier + 1j * omega * 200e-15
    current = 1 / (50 + 1 / (1j * omega * 10e-9) + 1 / node)
    admittance = input_admittance(BAND, np.ones_like(BAND), 1 - 50 * current, current / node)
    assert fit_input(BAND, admittance) == pytest.approx((48.0, 950e-15), rel=1e-9, abs=0)


def inoise(voltage, current, rin=50.0, cin=900e-15):
    source, node = source_impedance(BAND), node_admittance(BAND, rin, cin)
    return np.sqrt(voltage ** 2 * np.abs(1 + source * node) ** 2 + current ** 2 * np.abs(source) ** 2)


@pytest.mark.parametrize("voltage, current", [(0.45e-9, 3e-12), (0.45e-9, 0.0), (0.0, 8e-12)])
def test_noise_densities_come_back(voltage, current):
    source, node = source_impedance(BAND), node_admittance(BAND, 50.0, 900e-15)
    fitted = fit_noise(BAND, inoise(voltage, current), source, node)
    assert fitted == pytest.approx((voltage, current), rel=1e-6, abs=1e-15)


def test_noise_rising_faster_than_the_sources_allow_keeps_both_at_or_above_zero():
    # a density that rises 30 % across the band wants a negative current
    source, node = source_impedance(BAND), node_admittance(BAND, 50.0, 900e-15)
    voltage, current = fit_noise(BAND, inoise(0.45e-9, 0.0) * np.linspace(1.0, 1.3, BAND.size), source, node)
    assert voltage > 0.45e-9
    assert current == 0.0


def test_noise_fit_weighs_each_point_by_its_own_density():
    # no pair of densities gives 1, 1 and 2 exactly, so the fit minimises the relative errors
    # (en^2 - 1)^2 + (en^2 + in^2 - 1)^2 + ((en^2 + 4 in^2) / 4 - 1)^2, whose normal equations
    # 33/16 en^2 + 5/4 in^2 = 9/4 and 5/4 en^2 + 2 in^2 = 2 give en^2 = 32/41 and in^2 = 21/41
    frequency = np.array([1e8, 2e8, 3e8])
    voltage, current = fit_noise(frequency, np.array([1.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]), np.zeros(3))
    assert voltage ** 2 == pytest.approx(32 / 41, rel=1e-9)
    assert current ** 2 == pytest.approx(21 / 41, rel=1e-9)


def periodic_record(f1, f2, gain, vip3, rin, cin, level=0.01):
    """Generator and output of a cubic at in behind the fixture, ahead of two poles, in steady state."""
    # 2 ps steps, as the deck has them, keep the record's resampling error well under IM3
    period = 1 / math.gcd(round(f1), round(f2))
    count = 30000
    time = 3 * period * np.arange(count) / count
    transfer = input_transfer(np.array([f1, f2]), rin, cin)
    generator = level * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.7))
    at_in = level * (np.abs(transfer[0]) * np.cos(2 * np.pi * f1 * time + np.angle(transfer[0]))
                     + np.abs(transfer[1]) * np.cos(2 * np.pi * f2 * time + 0.7 + np.angle(transfer[1])))
    drive = at_in - 4 / (3 * vip3 ** 2) * at_in ** 3

    # the poles act on whole periods in the frequency domain
    spectrum = np.fft.rfft(drive)
    bins = np.fft.rfftfreq(count, time[1] - time[0])
    output = np.fft.irfft(spectrum * two_pole(bins, gain, 1.8e9, 4e9), count)
    return time, generator, output


@pytest.mark.parametrize("f1, f2", [(850e6, 900e6), (900e6, 850e6), (1.6e9, 1.65e9)])
def test_known_cubic_gives_back_its_intercept(f1, f2):
    gain, vip3, rin, cin = -13.0, 0.2, 48.0, 950e-15
    levels = two_tone(*periodic_record(f1, f2, gain, vip3, rin, cin), f1, f2)
    fitted = vip3_for(levels.iip3_dbm, f1, f2, lambda f: two_pole(f, gain, 1.8e9, 4e9),
                      lambda f: input_transfer(f, rin, cin))
    assert 20 * math.log10(fitted / vip3) == pytest.approx(0.0, abs=0.02)


# figures of the bench

def two_tone_at(iip3_dbm):
    return TwoTone(pin_dbm=-35.0, fund_db=-20.0, im3_db=-20.0 - 2 * (iip3_dbm + 35.0), floor_db=-200.0, start=200e-9)


def bench_figures(model_gain, band):
    flat = np.ones(BAND.size)
    measured = {"frequency": BAND, "gain": -10.0 * flat, "inoise": 1e-9 * flat, "tone": two_tone_at(-4.0)}
    parameters = {"gain": -10.0, "pole1": 1e15, "pole2": 2e15, "vip3": 0.2, "rin": 50.0, "cin": 1e-12,
                  "noise_voltage": 1e-9, "noise_current": 1e-12}
    model = {"frequency": BAND, "gain": model_gain * flat, "inoise": 1.1e-9 * flat, "tone": two_tone_at(-4.5),
             "band": {first: two_tone_at(value) for first, value in band}}
    return figures(measured, parameters, model)


@pytest.mark.parametrize("model_gain", [-9.0, -11.0])
def test_gain_error_is_the_model_less_the_transistors(model_gain):
    values = bench_figures(model_gain, [(0.4e9, -3.0)])
    assert values["gain_1g_db"] == pytest.approx(20.0, abs=1e-9)
    assert values["gain_err_db"] == pytest.approx(20 * math.log10(abs(model_gain) / 10), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_iip3_takes_the_lowest_record(order):
    values = bench_figures(-10.0, [(0.4e9, -3.0), (0.6e9, -6.0), (0.8e9, -5.0)][::order])
    assert values["iip3_band_min_dbm"] == pytest.approx(-6.0, abs=1e-9)
    assert values["iip3_band_min_ghz"] == pytest.approx(0.6)
    assert values["iip3_dbm"] == pytest.approx(-4.0, abs=1e-9)
    assert values["iip3_model_dbm"] == pytest.approx(-4.5, abs=1e-9)


# missing and garbled block runs

def test_missing_record_fails(blocks):
    (blocks / "tone.raw").unlink()
    with pytest.raises(MeasurementError, match="tone.raw"):
        read_transistors(blocks)


def test_missing_noise_vector_fails(blocks):
    (blocks / "noise.raw").write_bytes((blocks / "ac.raw").read_bytes())
    with pytest.raises(MeasurementError, match="inoise_spectrum"):
        read_transistors(blocks)


def test_truncated_ac_run_fails(blocks):
    data = (blocks / "ac.raw").read_bytes()
    (blocks / "ac.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(MeasurementError):
        read_transistors(blocks)


def test_non_finite_values_fail():
    response = two_pole(BAND, -13.0, 1.5e9, 4.5e9)
    response[7] = np.nan
    with pytest.raises(MeasurementError):
        fit_gain(BAND, response)
    admittance = np.full(BAND.size, 0.02 + 0.005j)
    admittance[3] = np.inf
    with pytest.raises(MeasurementError):
        fit_input(BAND, admittance)
    density = inoise(0.45e-9, 3e-12)
    density[0] = np.nan
    with pytest.raises(MeasurementError):
        fit_noise(BAND, density, source_impedance(BAND), node_admittance(BAND, 50.0, 900e-15))
    with pytest.raises(MeasurementError):
        vip3_for(float("nan"), 850e6, 900e6, lambda f: two_pole(f, -13.0, 1.5e9, 4.5e9),
                 lambda f: input_transfer(f, 50.0, 900e-15))


def bench(environment, folder):
    return subprocess.run([sys.executable, "-m", "abaxo.model"], cwd=folder, capture_output=True, text=True,
                          env={**environment, "PYTHONPATH": str(ROOT)})


def test_bench_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = bench(environment, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_fails_without_the_compiled_model(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27")
    result = bench(environment, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "compiled model not found" in result.stderr
