import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from abaxo import sizing
from abaxo.raw import MeasurementError
from abaxo.sizing import Transistor

ROOT = Path(__file__).resolve().parent.parent


def hand_point(**changes):
    """A point typed in by hand, so that these tests do not lean on the device table."""
    values = dict(
        mn=Transistor(gm=20e-3, gds=1.2e-3, gamma=1.4, flicker_corner=1.3e8, flicker_slope=0.84),
        mp=Transistor(gm=12e-3, gds=1.6e-3, gamma=1.1, flicker_corner=1.5e6, flicker_slope=1.0),
        m2=Transistor(gm=65e-3, gds=4.5e-3, gamma=1.6, flicker_corner=1.1e8, flicker_slope=0.84),
        m2c=Transistor(gm=55e-3, gds=4.0e-3, gmb=7e-3, gamma=1.6),
        m3=Transistor(gm=15e-3, gds=1.0e-3, gamma=1.4),
        m4=Transistor(gm=10e-3, gds=0.7e-3, gamma=1.05),
        buffer=Transistor(gm=24e-3, gds=1.4e-3, gamma=1.6),
        sink=Transistor(gm=12e-3, gds=0.6e-3, gamma=1.5, flicker_corner=1.7e8, flicker_slope=0.84),
        cx=650e-15, cxy=45e-15, ca=640e-15, cy=150e-15, cys=35e-15, cd2=540e-15, cs=330e-15,
    )
    values.update(changes)
    return sizing.DesignPoint(**values)


def drawn_size(cell, instance):
    """w and l of one instance as its cell's netlist gives them."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.split()[:1] == [instance]:
            return {key: float(value) for key, value in re.findall(r"\b(w|l)=([0-9.]+)", line)}
    raise AssertionError(f"{instance} not in {cell}")


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "abaxo.sizing", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# cancel gains

@pytest.mark.parametrize("rs, rf1, expected", [(50.0, 350.0, 8.0), (75.0, 300.0, 5.0), (50.0, 200.0, 5.0)])
def test_distortion_cancel_gain_is_one_plus_rf1_over_rs_without_rf2(rs, rf1, expected):
    assert sizing.distortion_cancel_gain(rs, rf1, 0.0) == pytest.approx(expected, rel=1e-12)


def test_distortion_cancel_gain_counts_rf2_with_the_source():
    # 1 + 350/(50 + 20), the first reference's canceling point
    assert sizing.distortion_cancel_gain(50.0, 350.0, 20.0) == pytest.approx(6.0, rel=1e-12)


def test_noise_cancel_gain_by_hand():
    # p = 420, q = 70, u = v = 2: alpha = 5008, beta = 668, gamma = 178 against the signal line
    # -6.4 + 0.6 Avc, so (668 (-6.4) - 5008 (0.6)) / (178 (-6.4) - 668 (0.6)) = 52/11
    value = sizing.noise_cancel_gain(50.0, 350.0, 20.0, gmi=0.02, go=0.0, gamma=1.0)
    assert value == pytest.approx(52 / 11, rel=1e-12)

    # the least output noise, 668/178, lies below it, because the signal grows with the weight too
    assert value > 668 / 178 * 1.2
    assert value < sizing.distortion_cancel_gain(50.0, 350.0, 20.0)


def quiet_canceling_path(**changes):
    """hand_point without capacitance, so the nodal solution at 1 GHz is the closed form."""
    return hand_point(cx=0.0, cxy=0.0, ca=0.0, cy=0.0, cys=0.0, cd2=0.0, cs=0.0, **changes)


@pytest.mark.parametrize("rf2", [1.0, 9.7, 20.0])
@pytest.mark.parametrize("rf1", [350.0, 744.0])
def test_noise_cancel_gain_is_where_the_matching_noise_factor_is_least(rf1, rf2):
    point = quiet_canceling_path(rf1=rf1, rf2=rf2)
    searched = sizing.noise_optimum(point, 1e9, sizing.MATCHING_TERMS)
    assert sizing.cancel_gains(point)["noise"] == pytest.approx(searched, rel=1e-5)


@pytest.mark.parametrize("go", [0.0, 3e-3])
@pytest.mark.parametrize("gamma", [0.7, 1.5])
def test_noise_cancel_gain_lies_above_the_inverter_cancel_point_without_rf2(go, gamma):
    # the inverter's noise alone cancels at 1 + Rf1/Rs, but Rf1's noise shrinks as the signal grows
    value = sizing.noise_cancel_gain(50.0, 350.0, 0.0, gmi=0.03, go=go, gamma=gamma)
    assert value > 1.05 * (1 + 350.0 / 50.0)


@pytest.mark.parametrize("rf2", [5.0, 20.0, 40.0])
def test_noise_cancel_gain_lies_below_distortion_cancel_gain(rf2):
    # Rf2's noise grows with the weight and holds the optimum below 1 + Rf1/(Rs + Rf2)
    value = sizing.noise_cancel_gain(50.0, 350.0, rf2, gmi=0.03, go=2e-3, gamma=1.3)
    assert 1.0 < value < sizing.distortion_cancel_gain(50.0, 350.0, rf2)


def test_canceling_path_noise_pulls_the_optimum_down_and_fixed_noise_at_s_pushes_it_up():
    point = quiet_canceling_path()
    matching = sizing.noise_optimum(point, 1e9, sizing.MATCHING_TERMS)
    assert sizing.noise_optimum(point, 1e9, sizing.MATCHING_TERMS + ("M2",)) < matching
    assert sizing.noise_optimum(point, 1e9, sizing.MATCHING_TERMS + ("M4", "buffer")) > matching


def test_gains_reduce_to_the_ideal_relations():
    assert sizing.main_gain(0.025, 0.0, 350.0, 20.0) == pytest.approx(1 - 0.025 * 370, rel=1e-12)
    assert sizing.tap_gain(0.025, 0.0, 350.0, 20.0) == pytest.approx(1 - 0.025 * 20, rel=1e-12)
    assert sizing.input_resistance(0.025, 0.0, 350.0, 20.0) == pytest.approx(40.0, rel=1e-12)
    assert sizing.gain_to_s(0.9, 5.0, -8.25, 0.5) == pytest.approx(0.9 * -8.25 - 5.0 * 0.5, rel=1e-12)


def test_tap_resistance_by_hand():
    # (Rs + Rf2) / (1 + gmi Rs) with an ideal inverter, 70/2
    assert sizing.tap_resistance(0.02, 0.0, 50.0, 350.0, 20.0) == pytest.approx(35.0, rel=1e-12)


# nodal solution against the closed forms

def compare_with_closed_forms(point):
    closed = sizing.low_frequency(point, frequency=1e3)
    solved = sizing.nodal(point, 1e3)
    assert solved["zin"].real == pytest.approx(closed["rin"], rel=1e-6)
    assert abs(solved["zin"].imag) < 1e-6 * closed["rin"]
    for name in ("main_gain", "tap_gain", "gain_to_s", "gain_to_out", "source_to_s"):
        assert solved[name].real == pytest.approx(closed[name], rel=1e-6), name
    assert set(solved["terms"]) == set(closed["terms"])
    for name, value in closed["terms"].items():
        assert value > 0, name
        assert solved["terms"][name] == pytest.approx(value, rel=1e-6), name


def test_nodal_solution_agrees_with_closed_forms_at_low_frequency():
    compare_with_closed_forms(hand_point())


def test_nodal_solution_agrees_for_the_default_point():
    point, _ = sizing.derive_point(sizing.DeviceTable.load())
    compare_with_closed_forms(point)


def test_tap_capacitance_raises_the_inverter_term_at_the_band_edge():
    small = sizing.nodal(hand_point(ca=0.5e-12), 1.6e9)["terms"]
    large = sizing.nodal(hand_point(ca=2.5e-12), 1.6e9)["terms"]
    assert large["Mn, Mp"] > 2 * small["Mn, Mp"]
    assert sizing.low_frequency(hand_point(ca=2.5e-12))["terms"] == sizing.low_frequency(hand_point(ca=0.5e-12))["terms"]


# terms of the report against hand arithmetic

def test_mp_counts_in_gmi_through_its_coupling():
    e = sizing.effective(hand_point(coupling_mp=0.5))
    assert e.gmi == pytest.approx(20e-3 + 0.5 * 12e-3, rel=1e-12)
    assert e.go == pytest.approx(1.2e-3 + 1.6e-3, rel=1e-12)


def plain_canceling_path(temperature):
    """Rs 50, Rf1 350, Rf2 20 ohm, gmi 20 mS and gM2 = gM3 = 10 mS with no output conductance.

    The loop factor is 1 + gmi Rs = 2 and the signal -6.4 gM3 - 0.6 gM2 = -70 mS, so M3's term is
    t gM3 2^2 / (Rs 0.07^2) = 8/49 t, with t the temperature over the source's 290 K.
    """
    silent = Transistor(gm=0.0, gamma=0.0)
    return sizing.DesignPoint(
        mn=Transistor(gm=20e-3, gamma=0.0), mp=silent, m2=Transistor(gm=10e-3, gamma=0.0),
        m2c=Transistor(gm=50e-3, gamma=0.0), m3=Transistor(gm=10e-3, gamma=1.0), m4=silent,
        buffer=Transistor(gm=20e-3, gamma=0.0), sink=silent, temperature=temperature,
        coupling_mp=1.0, coupling_m2=1.0, coupling_m3=1.0, buffer_gain_db=0.0, gate_bias=1e300)


@pytest.mark.parametrize("temperature", [16.85, 27.0, 126.85])
def test_noise_terms_scale_with_the_temperature_over_290_k(temperature):
    point = plain_canceling_path(temperature)
    expected = (temperature + 273.15) / 290 * 8 / 49
    assert sizing.low_frequency(point)["terms"]["M3"] == pytest.approx(expected, rel=1e-9)
    assert sizing.nodal(point, 1e3)["terms"]["M3"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("terms, nf_db", [({"Mn, Mp": 4.0, "M2": 5.0}, 10.0), ({"M3": 1.0}, 10 * math.log10(2)),
                                          ({"Rf1": 0.0}, 0.0)])
def test_noise_figure_is_ten_log_of_f(terms, nf_db):
    assert sizing.noise_figure_db(terms) == pytest.approx(nf_db, abs=1e-12)


def test_node_capacitances_carry_the_couplings_and_m2s_miller_part():
    sized = {name: SimpleNamespace(cgg=0.0, cgd=0.0, cgs=0.0, cdb=0.0, csb=0.0) for name in sizing.TRANSISTORS}
    sized["mn"].cgg, sized["mn"].cgd = 300e-15, 50e-15
    sized["mp"].cgg, sized["mp"].cgd = 500e-15, 100e-15
    sized["m2"].cgg, sized["m2"].cgd = 1000e-15, 100e-15
    point = sizing.node_capacitances(hand_point(coupling_mp=0.8, coupling_m2=0.9), sized)

    # pad, Mn's gate, 0.8 of Mp's gate and the wiring at in; 0.9 of M2's gate with its
    # gate-drain part doubled, and the wiring at the tap
    assert point.cx * 1e15 == pytest.approx(200 + 250 + 0.8 * 400 + 100, rel=1e-12)
    assert point.ca * 1e15 == pytest.approx(0.9 * (900 + 2 * 100) + 150, rel=1e-12)


# placement of Avc

@pytest.mark.parametrize("position", [0.0, 0.3, 1.0])
def test_place_avc_puts_the_weight_between_the_cancel_gains(position):
    point = sizing.place_avc(hand_point(cancel_position=position))
    gains = sizing.cancel_gains(point)
    expected = gains["noise"] + position * (gains["distortion"] - gains["noise"])
    assert sizing.canceling_weight(point) == pytest.approx(expected, rel=1e-9)


def test_plan_point_keeps_avc_between_the_cancel_gains():
    point, sized = sizing.derive_point(sizing.DeviceTable.load())
    gains = sizing.cancel_gains(point)
    assert gains["noise"] < sizing.canceling_weight(point) < gains["distortion"]
    assert sized["m2"].device.gm == pytest.approx(point.m2.gm, rel=1e-9)


def test_avc_is_gm2_over_gm3_and_the_weight_carries_the_couplings():
    point = hand_point(coupling_m2=0.9, coupling_m3=0.95)
    assert sizing.avc(point) == pytest.approx(65 / 15, rel=1e-12)
    e = sizing.effective(point)
    assert sizing.canceling_weight(point) == pytest.approx(65 / 15 * 0.9 * e.kappa / 0.95, rel=1e-12)
    assert sizing.canceling_weight(sizing.with_weight(point, 7.5)) == pytest.approx(7.5, rel=1e-12)


# device table

def test_table_names_its_command_and_lookup_hits_grid_values():
    document = json.loads(sizing.TABLE_PATH.read_text())
    assert "do not edit" in document["generated"]
    assert document["command"].startswith("python3 -m abaxo.sizing --characterise")
    for deck in document["decks"]:
        assert (ROOT / deck).is_file()
    table = sizing.DeviceTable(document)
    columns = table.column_set("nfet_01v8", 0.15, "tt", 0.65)
    index = columns["gm_id"].index(10.0)
    values = table.lookup("nfet_01v8", 0.15, "tt", 0.65, 10.0)
    assert values["id_w"] == pytest.approx(columns["id_w"][index], rel=1e-9)
    assert values["gds_id"] == pytest.approx(columns["gds_id"][index], rel=1e-9)


def test_size_device_gives_the_asked_gm():
    table = sizing.DeviceTable.load()
    role = sizing.Role("nfet_01v8_lvt", 0.15, 3.0e-3, 0.9, 5.0)
    sized = sizing.size_device(table, role)
    assert sized.device.gm == pytest.approx(15e-3, rel=1e-12)
    expected = 3.0e-3 * 1e6 / table.lookup("nfet_01v8_lvt", 0.15, "tt", 0.9, 5.0)["id_w"]
    assert sized.width == pytest.approx(expected, rel=1e-12)


def test_lookup_outside_the_table_fails():
    table = sizing.DeviceTable.load()
    with pytest.raises(sizing.SizingError, match="outside"):
        table.lookup("nfet_01v8", 0.15, "tt", 0.65, 40.0)


# command line and point files

def test_command_prints_the_built_point():
    result = run_cli()
    assert result.returncode == 0, result.stderr
    assert "the cells' operating point at tt" in result.stdout
    assert "noise-cancel gain" in result.stdout
    assert "distortion-cancel gain" in result.stdout
    assert "NF dB" in result.stdout

    # the cells' own devices, not the plan's roles
    summary = json.loads(run_cli("--json").stdout)
    for name, cell, instance in (("m2", "lna_cancel", "xm2"), ("m3", "lna_cancel", "xm3"), ("mn", "lna_match", "xmn")):
        size = drawn_size(cell, instance)
        assert summary["built"][name]["w_um"] == pytest.approx(size["w"], rel=1e-6), name
        assert summary["built"][name]["l_um"] == pytest.approx(size["l"], rel=1e-6), name
    assert summary["point"]["rf1"] != pytest.approx(sizing.DesignPoint.rf1, rel=0.05)
    assert summary["cancel"]["placed"] is False
    assert summary["cancel"]["avc"] == pytest.approx(summary["point"]["m2"]["gm"] / summary["point"]["m3"]["gm"],
                                                     rel=1e-12)


def test_built_point_without_the_cells_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sizing.built_point(tmp_path / "run", root=tmp_path)


def test_plan_option_prints_the_plan_point():
    result = run_cli("--plan", "--json")
    assert result.returncode == 0, result.stderr
    summary = json.loads(result.stdout)
    assert summary["point"]["rf1"] == 350.0
    assert summary["point"]["rf2"] == 20.0
    assert summary["cancel"]["placed"] is True


def test_point_file_values_reach_the_results(tmp_path):
    values = {"rf1": 450.0, "m2": {"gm": 0.07}, "m3": {"gm": 0.016, "gds": 0.001}}
    path = tmp_path / "point.json"
    path.write_text(json.dumps(values))
    result = run_cli("--plan", "--point", str(path), "--json")
    assert result.returncode == 0, result.stderr
    summary = json.loads(result.stdout)
    assert summary["point"]["rf1"] == 450.0
    assert summary["point"]["m3"]["gm"] == 0.016
    assert summary["cancel"]["gm2"] == 0.07
    assert summary["cancel"]["placed"] is False
    assert summary["cancel"]["distortion_cancel_gain"] == pytest.approx(1 + 450.0 / 70.0, rel=1e-12)
    assert [row["frequency"] for row in summary["band"]] == [0.4e9, 1.0e9, 1.6e9]


def test_missing_point_file_fails_clearly(tmp_path):
    result = run_cli("--point", str(tmp_path / "absent.json"))
    assert result.returncode != 0
    assert "cannot read point file" in result.stderr
    assert result.stdout == ""


def test_garbled_point_file_fails_clearly(tmp_path):
    path = tmp_path / "point.json"
    path.write_text('{"rf1": 350.0, "m2": {"gm": 0.0')
    result = run_cli("--point", str(path))
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text, message", [
    ('{"rf3": 10}', "unknown field 'rf3'"),
    ('{"m2": {"gain": 1}}', "unknown field 'm2.gain'"),
    ('{"rf1": "350"}', "must be a finite number"),
    ('{"m3": 0.015}', "must be an object"),
    ('[1, 2]', "one JSON object"),
    ('{"rf2": 0}', "'rf2' must be positive"),
    ('{"cancel_position": 1.5}', "from 0 to 1"),
])
def test_point_file_with_wrong_values_fails(tmp_path, text, message):
    path = tmp_path / "point.json"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_point(path, hand_point())
