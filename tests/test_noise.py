import numpy as np
import pytest

from abaxo.noise import noise_figure_db
from abaxo.raw import read_vectors

LOSS = 10 ** (3 / 10)


def test_noiseless_input_reads_zero():
    assert noise_figure_db(np.zeros(3)) == pytest.approx(np.zeros(3))


def test_source_noise_doubles_factor():
    # a second 50 ohm at 290 K in series with the source
    density = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise_figure_db([density]) == pytest.approx([10 * np.log10(2)])


@pytest.mark.parametrize("raw, kelvin", [("pad_290k.raw", 290.0), ("pad_400k.raw", 400.0)])
def test_matched_pad(simulate, raw, kelvin):
    folder = simulate("noise_pad.sp")
    vectors = read_vectors(folder / raw, ["frequency", "inoise_spectrum"])
    nf = noise_figure_db(vectors["inoise_spectrum"])
    expected = 10 * np.log10(1 + (LOSS - 1) * kelvin / 290)
    assert nf == pytest.approx(np.full(3, expected), abs=0.002)


def test_matched_pad_at_290k_reads_3db(simulate):
    folder = simulate("noise_pad.sp")
    vectors = read_vectors(folder / "pad_290k.raw", ["frequency", "inoise_spectrum"])
    assert noise_figure_db(vectors["inoise_spectrum"]) == pytest.approx(np.full(3, 3.0), abs=0.002)
