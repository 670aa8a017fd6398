import shutil
import subprocess

import numpy as np
import pytest

from abaxo.band import value_at
from abaxo.fit import iip3_for, two_pole, vip3_for
from abaxo.model import BAND_TONES, RS, TONE_SPACING, TONES, input_transfer, model_deck, node_admittance, read_model, \
    source_impedance
from abaxo.ngspice import run
from abaxo.noise import noise_figure_db
from abaxo.sparam import db

from conftest import ROOT

PARAMETERS = {"gain": -13.0, "pole1": 1.8e9, "pole2": 4e9, "rin": 48.0, "cin": 950e-15,
              "noise_voltage": 0.45e-9, "noise_current": 3e-12}
IIP3_DBM = -3.0


def gain(frequency):
    return two_pole(frequency, PARAMETERS["gain"], PARAMETERS["pole1"], PARAMETERS["pole2"])


def transfer(frequency):
    return input_transfer(frequency, PARAMETERS["rin"], PARAMETERS["cin"])


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The compiled model with known parameters, run through the bench's own deck."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("openvaf is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "abaxo_lna.osdi"
    result = subprocess.run([openvaf, str(ROOT / "model/abaxo_lna.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and osdi.is_file(), result.stdout + result.stderr

    parameters = dict(PARAMETERS, vip3=vip3_for(IIP3_DBM, *TONES, gain, transfer, RS))
    run(folder, "model", model_deck(parameters, osdi, 27.0))
    return read_model(folder)


def test_gain_is_the_two_pole_response(model):
    assert db(model["gain"]) == pytest.approx(db(gain(model["frequency"])), abs=1e-4)

    # the phase tells an inverting gain from a non-inverting one
    assert np.angle(model["gain"]) == pytest.approx(np.angle(gain(model["frequency"])), abs=1e-4)


def test_noise_is_the_two_sources(model):
    frequency = model["frequency"]
    source, node = source_impedance(frequency), node_admittance(frequency, PARAMETERS["rin"], PARAMETERS["cin"])
    expected = np.hypot(PARAMETERS["noise_voltage"] * np.abs(1 + source * node),
                        PARAMETERS["noise_current"] * np.abs(source))
    assert model["inoise"] == pytest.approx(expected, rel=1e-4)
    assert value_at(frequency, noise_figure_db(model["inoise"]), 1e9) == pytest.approx(
        value_at(frequency, noise_figure_db(expected), 1e9), abs=1e-4)


def test_intercept_at_the_reference_tones(model):
    assert model["tone"].iip3_dbm == pytest.approx(IIP3_DBM, abs=0.05)


def test_band_records(model):
    vip3 = vip3_for(IIP3_DBM, *TONES, gain, transfer, RS)
    for first in BAND_TONES:
        expected = iip3_for(vip3, first, first + TONE_SPACING, gain, transfer, RS)
        assert model["band"][first].iip3_dbm == pytest.approx(expected, abs=0.05), f"{first / 1e9:g} GHz"
