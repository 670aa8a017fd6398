import pytest

from abaxo import operating_point
from abaxo.raw import MeasurementError


def test_sections_read_name_value_lines_and_refuse_others():
    log = "Doing analysis at TEMP = 27\nbegin noise 1e+09\nfrequency = 1.0e+09\nonoise_spectrum = 2e-9\nend\n"
    assert operating_point.sections(log) == {"noise 1e+09": {"frequency": 1e9, "onoise_spectrum": 2e-9}}
    with pytest.raises(MeasurementError):
        operating_point.sections("begin op\n@m.x[gm] = 0.02\nWarning: vector not available\nend\n")


def test_sizes_read_the_cells_devices():
    op = {operating_point.mos(name, quantity): value for name in operating_point.DEVICES
          for quantity, value in (("w", 550e-6), ("l", 0.15e-6), ("id", -6e-3), ("vgs", 0.8), ("vds", -0.3),
                                  ("gm", 0.084))}
    sizes = operating_point.sizes(op)
    assert sizes["m2"] == pytest.approx({"w_um": 550.0, "l_um": 0.15, "id_ma": 6.0, "vgs": 0.8, "vds": 0.3,
                                         "gm_id": 14.0})
