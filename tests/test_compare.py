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
