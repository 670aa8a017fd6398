import math
import re

import numpy as np
import pytest

from abaxo.drive import (DEVICES, TONE, compression_point, first_crossing, gate_limit, gate_stresses, measure,
                         probes, tone_gain)
from abaxo.iip3 import available_dbm
from abaxo.iip3 import generator_amplitude as amplitude
from abaxo.raw import MeasurementError
from abaxo.spectrum import Record
from conftest import ROOT

# fundamental gain of y = a1 x - a3 x^3 is a1 (1 - 3 a3 A^2 / (4 a1)), so with a3 set
# below the gain falls 1 dB at an open-circuit amplitude of exactly amplitude(-8 dBm)
A1 = 10.0
P1DB = -8.0
A3 = 4 * A1 * (1 - 10 ** (-1 / 20)) / (3 * amplitude(P1DB) ** 2)


def cubic_gain_db(powers):
    swing = np.array([amplitude(power) for power in powers])
    return 20 * np.log10(A1 - 0.75 * A3 * swing ** 2)


def test_amplitude_is_available_power():
    assert available_dbm(amplitude(-40.0)) == pytest.approx(-40.0)
    assert amplitude(0.0) == pytest.approx(math.sqrt(0.4))


@pytest.mark.parametrize("step", [0.5, 2.0])
def test_compression_of_a_cubic(step):
    powers = np.arange(-40.0, -4.0 + step / 2, step)
    assert compression_point(powers, cubic_gain_db(powers)) == pytest.approx(P1DB, abs=0.06)


def test_compression_between_levels():
    # 20 dB flat, then 19.5 and 18.5 dB at -10 and -8 dBm: halfway
    powers = [-20.0, -18.0, -12.0, -10.0, -8.0, -6.0]
    gains = [20.0, 20.0, 19.9, 19.5, 18.5, 17.0]
    assert compression_point(powers, gains) == pytest.approx(-9.0)


def test_compression_takes_the_first_drop_after_expansion():
    powers = [-20.0, -18.0, -16.0, -14.0, -12.0, -10.0]
    gains = [20.0, 20.0, 20.4, 18.9, 20.5, 17.0]
    assert compression_point(powers, gains) == pytest.approx(-14.0 - 2 * 0.1 / 1.5)


def test_no_compression_raises():
    powers = np.arange(-40.0, 4.1, 2.0)
    with pytest.raises(MeasurementError, match="above the sweep"):
        compression_point(powers, np.full(powers.size, 20.0) - 0.02 * np.arange(powers.size))


@pytest.mark.parametrize("gains", [[20.0, 19.5, 18.0], [20.0, 20.5, 18.0]])
def test_gain_moving_between_the_lowest_levels_raises(gains):
    with pytest.raises(MeasurementError, match="not small-signal"):
        compression_point([-20.0, -18.0, -16.0], gains)


@pytest.mark.parametrize("powers", [[-20.0, -20.0, -16.0], [-16.0, -18.0, -20.0], [-20.0]])
def test_powers_must_rise(powers):
    with pytest.raises(MeasurementError):
        compression_point(powers, [20.0] * len(powers))


def test_gain_is_taken_from_in_to_out():
    # half the generator's swing reaches in, and out is 8 times in, inverted
    time = np.arange(1001) * 10e-12
    phase = 2 * np.pi * TONE * time
    power, gain = tone_gain(Record(time, 1 / TONE), 0.2 * np.cos(phase), 0.1 * np.cos(phase - 0.3),
                            -0.8 * np.cos(phase - 0.5))
    assert power == pytest.approx(-10.0, abs=1e-9)
    assert gain == pytest.approx(20 * math.log10(8), abs=1e-9)


def test_no_tone_at_in_raises():
    time = np.arange(1001) * 10e-12
    wave = np.cos(2 * np.pi * TONE * time)
    with pytest.raises(MeasurementError, match="no 1 GHz tone"):
        tone_gain(Record(time, 1 / TONE), wave, np.zeros(time.size), wave)


def test_gate_crossing_between_levels():
    assert first_crossing([-10.0, -8.0, -6.0], [1.5, 1.9, 2.1], 1.98) == pytest.approx(-7.2)
    assert first_crossing([-10.0, -8.0, -6.0], [1.5, 1.9, 1.98], 1.98) is None


def test_gate_over_at_the_lowest_level_raises():
    with pytest.raises(MeasurementError, match="already exceeds"):
        first_crossing([-10.0, -8.0], [2.0, 2.2], 1.98)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_limit_takes_the_lowest_crossing(order):
    powers = [-10.0, -8.0, -6.0, -4.0]
    stresses = dict(list({
        "early": [1.0, 1.5, 2.0, 2.5],
        "late": [1.0, 1.2, 1.9, 2.6],
        "never": [1.9, 1.9, 1.9, 1.9],
    }.items())[::order])
    limit, key = gate_limit(powers, stresses)
    assert key == "early"
    assert limit == pytest.approx(-6.0 - 2 * 0.02 / 0.5)


def test_gate_limit_never_reached_raises():
    with pytest.raises(MeasurementError, match="above the sweep"):
        gate_limit([-10.0, -8.0], {"low": [1.0, 1.1], "high": [1.5, 1.97]})


def test_gate_stress_of_each_terminal():
    # g3 at 1.5 V, s swinging 0.5 V around 0.7 V, every other net at 0 V
    phase = np.linspace(0, 2 * np.pi, 401)
    waves = {"xcore.g3": np.full(phase.size, 1.5), "xcore.s": 0.7 + 0.5 * np.sin(phase)}
    stresses = gate_stresses(lambda net: waves.get(net, np.zeros(phase.size)))
    assert stresses["xcore.xcancel.xm3", "xcore.g3", "source", "xcore.s"] == pytest.approx(1.3)
    assert stresses["xcore.xcancel.xm3", "xcore.g3", "body", "xcore.s"] == pytest.approx(1.3)
    assert stresses["xcore.xcancel.xm3", "xcore.g3", "drain", "vdd"] == pytest.approx(1.5)
    assert stresses["xcore.xcancel.xm4", "xcore.g4", "drain", "xcore.s"] == pytest.approx(1.2)
    assert stresses["xcore.xcancel.xm4", "xcore.g4", "source", "vdd"] == 0
    assert len(stresses) == 3 * len(DEVICES)


def test_missing_level_raises(tmp_path):
    names = probes(".subckt abaxo_core in out\nxcancel g2 g3 lna_cancel\n.ends\n")
    with pytest.raises(MeasurementError, match="no such raw file"):
        measure(tmp_path, names)


# device table against the cells

def subcircuits():
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            if words[:1] == [".subckt"]:
                name = words[1]
                cells[name] = (words[2:], [])
            elif words[:1] == [".ends"]:
                name = None
            elif name and words and words[0].lower().startswith("x"):
                cells[name][1].append((words[0], words[1:-1], words[-1]))
    return cells


def flatten(cells, cell, nets, prefix, found):
    ports, instances = cells[cell]
    scope = dict(zip(ports, nets))
    for instance, connections, model in instances:
        resolved = [scope.get(net, f"{prefix}{net}") for net in connections]
        if model in cells:
            flatten(cells, model, resolved, f"{prefix}{instance}.", found)
        elif re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", model):
            found.append((f"{prefix}{instance}", *resolved))


def test_devices_match_the_cells():
    found = []
    flatten(subcircuits(), "abaxo_lna", ["in", "out", "vdd", "vss"], "", found)
    assert len(found) == 41
    assert sorted(DEVICES) == sorted(found)


def test_probes_follow_the_netlist():
    schematic = ".subckt abaxo_core in out\nxcancel g2 g3 lna_cancel\n.ends\n"
    names = probes(schematic)
    assert names["xcore.xcancel.d2"] == "v(xdut.xcore.xcancel.d2)"
    assert names["xbias.pbias"] == "v(xdut.xbias.pbias)"
    assert names["vss"] is None
    assert names["in"] == "v(in)"

    nets = "xcancel_d2 xcancel_d2r xcancel_vc xcancel_vcm xcancel_vr3 xcancel_tail xcancel_na xcancel_sn"
    extracted = f".subckt abaxo_core in out\nX0 {nets} sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
    names = probes(extracted)
    assert names["xcore.xcancel.d2"] == "v(xdut.xcore.xcancel_d2)"
    assert names["xcore.g2"] == "v(xdut.xcore.g2)"
    with pytest.raises(MeasurementError, match="not in the extracted core"):
        probes(extracted.replace("xcancel_vcm ", ""))
    with pytest.raises(MeasurementError, match="no abaxo_core"):
        probes(".subckt lna_bias a b\n.ends\n")
