import math

import pytest

from abaxo import compare
from abaxo.raw import MeasurementError

SOURCE_DENSITY = math.sqrt(4 * compare.BOLTZMANN * compare.T0 * compare.RS)
GAIN = 10.0

# shares of the output noise power; with F - 1 = 1 they are the F - 1 terms themselves
SHARES = {
    "onoise.m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8": 0.25,
    "onoise.m.xdut.xcore.xmatch.xmp.msky130_fd_pr__pfet_01v8": 0.10,
    "onoise_r.xdut.xcore.xmatch.xrf1.rsky130_fd_pr__res_generic_po": 0.15,
    "onoise.m.xdut.xcore.xcancel.xm2.msky130_fd_pr__nfet_01v8": 0.07,
    "onoise.m.xdut.xcore.xcancel.xm2c.msky130_fd_pr__nfet_01v8": 0.03,
    "onoise.m.xdut.xcore.xbuffer.xmf.msky130_fd_pr__nfet_01v8_lvt": 0.06,
    "onoise.m.xdut.xcore.xbuffer.xms.msky130_fd_pr__nfet_01v8": 0.14,
    "onoise_r.xdut.xcore.xcb2.xr.rbody": 0.04,
    "onoise_r.xdut.xcore.xcb2.xr.rhead": 0.01,
    "onoise.m.xdut.xcore.xmatch.xmpr.msky130_fd_pr__pfet_01v8": 0.05,
    "onoise.m.xdut.xbias.xoinv.msky130_fd_pr__nfet_01v8": 0.10,
}
EXPECTED = {"Mn, Mp": 0.35, "Rf1": 0.15, "Rf2": 0.0, "M2": 0.07, "M2c": 0.03, "M3": 0.0, "M4": 0.0,
            "buffer": 0.20, "gate bias": 0.10, "rest": 0.10}


def noise_values():
    output = GAIN * SOURCE_DENSITY
    values = {"frequency": 1e9, "inoise_spectrum": SOURCE_DENSITY, "onoise_spectrum": output}
    for name, share in SHARES.items():
        values[name] = math.sqrt(share) * output
    # per-source parts must not be counted a second time
    values["onoise.m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8.id"] = 0.9 * values[
        "onoise.m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8"]
    values["onoise.m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8.1overf"] = 0.1 * output
    values["onoise_r.xdut.xcore.xcb2.xr.rbody_thermal"] = values["onoise_r.xdut.xcore.xcb2.xr.rbody"]
    return values


def test_terms_are_grouped_and_referred_to_the_source():
    terms = compare.noise_terms(noise_values())
    assert set(terms) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert terms[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name
    assert sum(terms.values()) == pytest.approx(1.0, rel=1e-9)


def test_a_lost_device_fails():
    values = noise_values()
    del values["onoise.m.xdut.xcore.xcancel.xm2c.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(MeasurementError):
        compare.noise_terms(values)


def test_sections_read_name_value_lines_and_refuse_others():
    log = "Doing analysis at TEMP = 27\nbegin noise 1e+09\nfrequency = 1.0e+09\nonoise_spectrum = 2e-9\nend\n"
    assert compare.sections(log) == {"noise 1e+09": {"frequency": 1e9, "onoise_spectrum": 2e-9}}
    with pytest.raises(MeasurementError):
        compare.sections("begin op\n@m.x[gm] = 0.02\nWarning: vector not available\nend\n")


def test_built_point_without_the_cells_fails(tmp_path):
    with pytest.raises(MeasurementError):
        compare.built_point(tmp_path / "run", root=tmp_path)


def test_sizes_read_the_cells_devices():
    op = {compare.mos(name, quantity): value for name in compare.DEVICES
          for quantity, value in (("w", 550e-6), ("l", 0.15e-6), ("id", -6e-3), ("vgs", 0.8), ("vds", -0.3),
                                  ("gm", 0.084))}
    sizes = compare.sizes(op)
    assert sizes["m2"] == pytest.approx({"w_um": 550.0, "l_um": 0.15, "id_ma": 6.0, "vgs": 0.8, "vds": 0.3,
                                         "gm_id": 14.0})
