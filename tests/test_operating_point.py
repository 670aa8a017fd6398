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


class FlatTable:
    """A device table that gives every device the same noise."""

    devices = {model: {"0.15": {}, "0.18": {}} for _, model in operating_point.DEVICES.values()}

    def lookup(self, model, length, corner, vds, gm_id):
        return {"gamma": 1.0, "flicker_corner": 0.0, "flicker_slope": 1.0}


def built_op(capacitances, mims):
    """An operating point with 10 mS and 1 mA in every device, the given intrinsic capacitances
    and the given MIM of each coupling, spread over its units."""
    op = dict.fromkeys(operating_point.op_vectors(), 0.0)
    for name in operating_point.DEVICES:
        for quantity, value in (("gm", 10e-3), ("id", 1e-3), ("gds", 0.1e-3), ("l", 0.15e-6), ("vds", 0.5)):
            op[operating_point.mos(name, quantity)] = value
    for name, values in capacitances.items():
        for quantity, value in values.items():
            op[operating_point.mos(name, quantity)] = value
    units = operating_point.mim_units()
    for name, block in operating_point.COUPLINGS.items():
        unit_names = operating_point.mim_names(block, units)
        for unit in unit_names:
            op[unit] = mims[name] / len(unit_names)
    for path in operating_point.FEEDBACK.values():
        op[f"@r.{operating_point.CORE}{path}.rsky130_fd_pr__res_generic_po[resistance]"] = 500.0
    for block in operating_point.COUPLINGS.values():
        op[f"@r.{operating_point.CORE}{block}.xr.rbody[resistance]"] = 10e3
    return op


def test_design_point_couplings_and_gate_capacitances_by_hand():
    # ngspice gives the intrinsic cgd as a negative derivative, and each gate-drain part here is a
    # fifth of its device's cgg
    capacitances = {"mn": {"cgg": 500e-15, "cgd": -100e-15}, "mp": {"cgg": 1000e-15, "cgd": -200e-15},
                    "m2": {"cgg": 500e-15, "cgd": -100e-15}}
    mims = {"mp": 4e-12, "m2": 5.4e-12, "m3": 1e-12, "buffer": 1e-12}
    point = operating_point.design_point(built_op(capacitances, mims), FlatTable(), "tt", 27.0, 200e-15)

    # Mp: 4 pF against its 1 pF gate, 0.8; M2: 5.4 pF against 400 fF of gate to ground and
    # twice its 100 fF to the drain, 0.9
    assert point["coupling_mp"] == pytest.approx(0.8, rel=1e-12)
    assert point["coupling_m2"] == pytest.approx(0.9, rel=1e-12)
    assert point["ca"] * 1e15 == pytest.approx(0.9 * 600, rel=1e-12)
    assert point["cx"] * 1e15 == pytest.approx(200 + 400 + 0.8 * 800, rel=1e-12)
    assert point["cxy"] * 1e15 == pytest.approx(100 + 0.8 * 200, rel=1e-12)
    assert point["coupling_m3"] == pytest.approx(1.0, rel=1e-12)
