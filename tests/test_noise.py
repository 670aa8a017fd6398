import numpy as np
import pytest

from abaxo.noise import noise_figure_db
from abaxo.raw import MeasurementError, read_vectors

LOSS = 10 ** (3 / 10)


@pytest.mark.parametrize("density", [[0.0], [1e-9, 0.0, 1e-9], [-1e-9], [], [np.nan], [1e-9, np.inf]])
def test_zero_missing_or_garbled_noise_fails(density):
    with pytest.raises(MeasurementError):
        noise_figure_db(np.array(density, dtype=float))


def test_known_density_reads_its_factor():
    # inoise^2 = 3 (4 k T0 Rs) gives F = 4; half the density would read 2.43 dB, not 6.02
    density = np.sqrt(3 * 4 * 1.380649e-23 * 290 * 50)
    assert noise_figure_db([density, density / 2]) == pytest.approx([10 * np.log10(4), 10 * np.log10(1.75)],
                                                                    abs=1e-9)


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
