import os
import sys
from pathlib import Path

import numpy as np

from abaxo.band import value_at
from abaxo.fit import fit_gain, fit_input, fit_noise, input_admittance, two_pole, vip3_for
from abaxo.iip3 import FLOOR_MARGIN_DB, generator_amplitude, two_tone
from abaxo.ngspice import LEVELS, run, signoff_environment
from abaxo.noise import noise_figure_db
from abaxo.raw import MeasurementError, print_figures, read_vectors
from abaxo.sparam import db

OSDI = "build/model/abaxo_lna.osdi"

RS = 50.0
BLOCK = 10e-9
PAD = 200e-15
LOAD = 250e-15

BAND_POINTS = 25
BAND_LOW = 0.4e9
BAND_HIGH = 1.6e9
REFERENCE = 1e9

TONES = (850e6, 900e6)
TONE_SPACING = 50e6
BAND_TONES = [400e6 + 200e6 * index for index in range(7)]
DRIVE_DBM = -35.0
SETTLE = 200e-9
STOP = 240e-9

# the transistors' record at 10 ps reads IIP3 within 0.01 dB of 4 ps at a quarter of the time
TRANSISTOR_STEP = "10p"
MODEL_STEP = "2p"
TRANSIENT_OPTIONS = ".options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear maxord=2"


def fixture(source, device):
    return f"""
{source}
rsource gen port {RS:g} noisy=0
cblock port in {BLOCK:g}
cpad in 0 {PAD:g}
{device}
cload out 0 {LOAD:g}
"""


def source_impedance(frequency):
    return RS + 1 / (2j * np.pi * np.asarray(frequency) * BLOCK)


def node_admittance(frequency, rin, cin):
    return 1 / rin + 2j * np.pi * np.asarray(frequency) * (PAD + cin)


def input_transfer(frequency, rin, cin):
    """v(in) / v(gen) of the model in the fixture."""
    return 1 / (1 + source_impedance(frequency) * node_admittance(frequency, rin, cin))


def sweep(analysis):
    return f"{analysis} lin {BAND_POINTS} {BAND_LOW:g} {BAND_HIGH:g}"


def tones(first, second, level):
    return f"""vtone1 gen mid dc 0 ac 1 sin(0 {level:.6g} {first})
vtone2 mid 0 dc 0 sin(0 {level:.6g} {second})"""


def transient(step):
    # the raw starts 2 ns early so that the last two 20 ns periods lie inside it
    return f"tran {step} {STOP:g} {SETTLE - 2e-9:g} {step}"


# transistors

def transistor_decks(header, netlist, root):
    circuit = "\n".join([header, f".include {netlist}", *(f".include {root / level}" for level in LEVELS),
                         "vdd vdd 0 {vdd}"])
    device = "xdut in out vdd 0 abaxo_lna"
    small = f"""abaxo model: transistors, ac and noise
{circuit}
{fixture("vgen gen 0 dc 0 ac 1", device)}
.control
{sweep("ac")}
write ac.raw v(gen) v(port) v(in) v(out)
{sweep("noise v(out) vgen")}
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
"""
    tone = f"""abaxo model: transistors, two tones at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz, {DRIVE_DBM:g} dBm each
{circuit}
{TRANSIENT_OPTIONS}
{fixture(tones(f"{TONES[0]:g}", f"{TONES[1]:g}", generator_amplitude(DRIVE_DBM, RS)), device)}
.control
{transient(TRANSISTOR_STEP)}
write tone.raw v(gen) v(out)
.endc
.end
"""
    return small, tone


def record(path, first, second):
    vectors = read_vectors(path, ["time", "v(gen)", "v(out)"])
    levels = two_tone(vectors["time"], vectors["v(gen)"], vectors["v(out)"], first, second, RS)
    if levels.start < SETTLE * (1 - 1e-6):
        raise MeasurementError(f"{path}: the record starts at {levels.start * 1e9:.1f} ns, before {SETTLE * 1e9:g} ns")
    margin = levels.im3_db - levels.floor_db
    if margin < FLOOR_MARGIN_DB:
        raise MeasurementError(f"{path}: IM3 lies {margin:.1f} dB above the empty bins, "
                               f"less than {FLOOR_MARGIN_DB:g} dB")
    return levels


def read_transistors(folder):
    folder = Path(folder)
    vectors = read_vectors(folder / "ac.raw", ["frequency", "v(gen)", "v(port)", "v(in)", "v(out)"])
    noise = read_vectors(folder / "noise.raw", ["frequency", "inoise_spectrum"])
    if not np.allclose(noise["frequency"], vectors["frequency"]):
        raise MeasurementError("ac and noise runs differ in their frequencies")
    frequency = vectors["frequency"]
    return {
        "frequency": frequency,
        "gain": vectors["v(out)"] / vectors["v(in)"],
        "admittance": input_admittance(frequency, vectors["v(gen)"], vectors["v(port)"], vectors["v(in)"], RS, PAD),
        "inoise": np.abs(noise["inoise_spectrum"]),
        "tone": record(folder / "tone.raw", *TONES),
    }


def fit(measured):
    frequency = measured["frequency"]
    gain, pole1, pole2 = fit_gain(frequency, measured["gain"])
    rin, cin = fit_input(frequency, measured["admittance"])
    noise_voltage, noise_current = fit_noise(frequency, measured["inoise"], source_impedance(frequency),
                                             node_admittance(frequency, rin, cin))
    vip3 = vip3_for(measured["tone"].iip3_dbm, *TONES, lambda f: two_pole(f, gain, pole1, pole2),
                    lambda f: input_transfer(f, rin, cin), RS)
    return {"gain": gain, "pole1": pole1, "pole2": pole2, "vip3": vip3, "rin": rin, "cin": cin,
            "noise_voltage": noise_voltage, "noise_current": noise_current}


# model

def model_deck(parameters, osdi, temperature):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [f"{transient(MODEL_STEP)}", "write tone_reference.raw v(gen) v(out)"]
    for first in BAND_TONES:
        lines += [f"alterparam tone1={first:g}", f"alterparam tone2={first + TONE_SPACING:g}", "reset",
                  f"{transient(MODEL_STEP)}", f"write tone_{first / 1e6:g}.raw v(gen) v(out)"]
    records = "\n".join(lines)
    return f"""abaxo model: behavioural model, ac, noise and two-tone records
.control
pre_osdi {osdi}
.endc
.temp {temperature:g}
{TRANSIENT_OPTIONS}
.param tone1={TONES[0]:g} tone2={TONES[1]:g}
.model lna abaxo_lna {values}
{fixture(tones("{tone1}", "{tone2}", generator_amplitude(DRIVE_DBM, RS)), "nlna in out lna")}
.control
{sweep("ac")}
write model_ac.raw v(gen) v(in) v(out)
{sweep("noise v(out) vtone1")}
setplot noise1
write model_noise.raw inoise_spectrum
{records}
.endc
.end
"""


def read_model(folder):
    folder = Path(folder)
    vectors = read_vectors(folder / "model_ac.raw", ["frequency", "v(gen)", "v(in)", "v(out)"])
    noise = read_vectors(folder / "model_noise.raw", ["frequency", "inoise_spectrum"])
    band = {first: record(folder / f"tone_{first / 1e6:g}.raw", first, first + TONE_SPACING) for first in BAND_TONES}
    return {
        "frequency": vectors["frequency"],
        "gain": vectors["v(out)"] / vectors["v(in)"],
        "inoise": np.abs(noise["inoise_spectrum"]),
        "tone": record(folder / "tone_reference.raw", *TONES),
        "band": band,
    }


def figures(measured, parameters, model):
    frequency = measured["frequency"]
    gain = value_at(frequency, db(measured["gain"]), REFERENCE)
    model_gain = value_at(model["frequency"], db(model["gain"]), REFERENCE)
    fitted = two_pole(frequency, parameters["gain"], parameters["pole1"], parameters["pole2"])
    worst = min(model["band"], key=lambda first: model["band"][first].iip3_dbm)
    band = {f"iip3_{first / 1e9:g}g_dbm".replace(".", "p"): model["band"][first].iip3_dbm
            for first in sorted(model["band"])}
    return {
        **band,
        "gain_err_db": model_gain - gain,
        "iip3_band_min_dbm": model["band"][worst].iip3_dbm,
        "iip3_band_min_ghz": worst / 1e9,
        "iip3_dbm": measured["tone"].iip3_dbm,
        "iip3_model_dbm": model["tone"].iip3_dbm,
        "im3_above_empty_bins_db": measured["tone"].im3_db - measured["tone"].floor_db,
        "gain_1g_db": gain,
        "gain_model_1g_db": model_gain,
        "fit_error_max_db": float(np.max(np.abs(db(fitted) - db(measured["gain"])))),
        "fit_gain": parameters["gain"],
        "fit_pole1_ghz": parameters["pole1"] / 1e9,
        "fit_pole2_ghz": parameters["pole2"] / 1e9,
        "fit_vip3_mv": parameters["vip3"] * 1e3,
        "fit_rin_ohm": parameters["rin"],
        "fit_cin_ff": parameters["cin"] * 1e15,
        "fit_noise_voltage_nv": parameters["noise_voltage"] * 1e9,
        "fit_noise_current_pa": parameters["noise_current"] * 1e12,
        "nf_1g_db": value_at(frequency, noise_figure_db(measured["inoise"], RS), REFERENCE),
        "nf_model_1g_db": value_at(model["frequency"], noise_figure_db(model["inoise"], RS), REFERENCE),
    }


def main():
    try:
        folder, header, netlist = signoff_environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"abaxo.model: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()
    osdi = root / OSDI

    try:
        if not osdi.is_file():
            raise MeasurementError(f"{osdi}: compiled model not found (make model)")
        for name, text in zip(["transistors_ac", "transistors_tone"], transistor_decks(header, netlist, root)):
            run(folder / "transistors", name, text)
        measured = read_transistors(folder / "transistors")
        parameters = fit(measured)

        run(folder / "model", "model", model_deck(parameters, osdi, temperature))
        model = read_model(folder / "model")
        print_figures(figures(measured, parameters, model))
    except MeasurementError as error:
        print(f"abaxo.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
