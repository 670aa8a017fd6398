import numpy as np
import pytest

from abaxo.raw import MeasurementError, read_vectors
from abaxo.twotone import judge

AC_VECTORS = ["frequency", "v(gen)", "v(port)", "v(in)", "v(xdut.xcore.s)", "v(out)"]


@pytest.fixture
def ac_folder(simulate):
    return simulate("ac_network.sp")


def test_reads_complex_ac_vectors(ac_folder):
    vectors = read_vectors(ac_folder / "ac.raw", AC_VECTORS)
    assert vectors["frequency"].dtype == float
    assert np.iscomplexobj(vectors["v(out)"])
    assert vectors["frequency"][0] == pytest.approx(0.1e9)
    assert abs(vectors["v(gen)"][0]) == pytest.approx(1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such raw file"):
        read_vectors(tmp_path / "ac.raw", AC_VECTORS)


def test_empty_file_fails(tmp_path):
    (tmp_path / "ac.raw").write_bytes(b"")
    with pytest.raises(MeasurementError, match="empty"):
        read_vectors(tmp_path / "ac.raw", AC_VECTORS)


@pytest.mark.parametrize("keep", [0.3, 0.9, 0.99])
def test_truncated_file_fails(ac_folder, keep):
    path = ac_folder / "ac.raw"
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(MeasurementError):
        read_vectors(path, AC_VECTORS)


def test_garbled_header_fails(ac_folder):
    path = ac_folder / "ac.raw"
    data = bytearray(path.read_bytes())
    data[20:300] = bytes(np.random.default_rng(7).integers(0, 256, 280, dtype=np.uint8))
    path.write_bytes(bytes(data))
    with pytest.raises(MeasurementError):
        read_vectors(path, AC_VECTORS)


def test_text_file_fails(tmp_path):
    (tmp_path / "ac.raw").write_text("this is not a raw file\n" * 20)
    with pytest.raises(MeasurementError):
        read_vectors(tmp_path / "ac.raw", AC_VECTORS)


def test_missing_vector_fails(ac_folder):
    with pytest.raises(MeasurementError, match="v\\(mid\\)"):
        read_vectors(ac_folder / "ac.raw", ["frequency", "v(out)", "v(mid)"])


def test_post_fails_on_missing_file(tmp_path, post):
    result = post("ac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac.raw" in result.stderr


def test_post_fails_on_truncated_file(ac_folder, post):
    path = ac_folder / "ac.raw"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 100])
    result = post("ac", ac_folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_fails_on_missing_vector(simulate, post):
    folder = simulate("noise_network.sp")
    (folder / "noise.raw").rename(folder / "ac.raw")
    result = post("ac", folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_fails_without_folder(post, tmp_path):
    result = post("tone", tmp_path / "nowhere")
    assert result.returncode != 0
    assert result.stdout == ""


def test_judging_fails_on_one_missing_level(simulate):
    folder = simulate("iip3_cubic.sp")
    (folder / "iip3_lo.raw").unlink()
    with pytest.raises(MeasurementError, match="iip3_lo.raw: no such raw file"):
        judge(folder / "iip3_lo.raw", folder / "iip3_hi.raw")


def test_the_first_plot_that_holds_every_name_is_read(simulate):
    # plots.raw: a transient of v(a), then ac with v(b) at half of v(a), then ac at three quarters
    path = simulate("two_plots.sp") / "plots.raw"
    vectors = read_vectors(path, ["frequency", "v(a)", "v(b)"])
    assert vectors["frequency"] == pytest.approx([1e3, 2e3, 3e3, 4e3, 5e3])
    assert np.abs(vectors["v(b)"]) == pytest.approx(np.full(5, 0.5), rel=1e-9)

    transient = read_vectors(path, ["time", "v(a)"])
    assert transient["time"][-1] == pytest.approx(2e-6)
    with pytest.raises(MeasurementError, match="no plot holds"):
        read_vectors(path, ["time", "v(b)"])
