import os
import sys
from pathlib import Path

from abaxo.band import band_max, band_min, value_at
from abaxo.noise import noise_figure_db
from abaxo.raw import MeasurementError, print_figures, read_vectors
from abaxo.sparam import db, mu, port_reflection, two_port
from abaxo.spectrum import Record

RS = 50.0
TONE = 1e9
STABILITY_LOW = 10e6
STABILITY_HIGH = 10e9
STABILITY_TOP = 20e9


def ac(folder):
    names = ["frequency", "v(gen)", "v(port)", "v(in)", "v(xdut.xcore.s)", "v(out)"]
    vectors = read_vectors(folder / "ac.raw", names)
    frequency = vectors["frequency"]
    gain = db(vectors["v(out)"] / vectors["v(in)"])
    gain_s = db(vectors["v(xdut.xcore.s)"] / vectors["v(in)"])

    reflection = port_reflection(frequency, vectors["v(gen)"], vectors["v(port)"], RS)
    s11 = db(reflection.s[:, 0, 0])

    return {
        "gain_min_db": band_min(frequency, gain)[0],
        "gain_1g_db": value_at(frequency, gain, 1e9),
        "gain_0p4g_db": value_at(frequency, gain, 0.4e9),
        "gain_1p6g_db": value_at(frequency, gain, 1.6e9),
        "gain_s_1g_db": value_at(frequency, gain_s, 1e9),
        "s11_max_db": band_max(reflection.f, s11)[0],
        "s11_1g_db": value_at(reflection.f, s11, 1e9),
    }


def noise(folder):
    vectors = read_vectors(folder / "noise.raw", ["frequency", "inoise_spectrum"])
    frequency = vectors["frequency"]
    nf = noise_figure_db(vectors["inoise_spectrum"], RS)
    return {
        "nf_max_db": band_max(frequency, nf)[0],
        "nf_1g_db": value_at(frequency, nf, 1e9),
        "nf_0p4g_db": value_at(frequency, nf, 0.4e9),
        "nf_1p6g_db": value_at(frequency, nf, 1.6e9),
    }


def stab(folder):
    names = ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    vectors = read_vectors(folder / "stab.raw", names)
    network = two_port(*(vectors[name] for name in names), z0=RS)
    factor = mu(network)
    lowest, frequency = band_min(network.f, factor, STABILITY_LOW, STABILITY_HIGH)
    above, above_frequency = band_min(network.f, factor, STABILITY_HIGH, STABILITY_TOP)
    return {
        "mu_min": lowest,
        "mu_min_freq_ghz": frequency / 1e9,
        "mu_min_above_10g": above,
        "mu_min_above_10g_freq_ghz": above_frequency / 1e9,
    }


def tone(folder):
    vectors = read_vectors(folder / "tone.raw", ["time", "v(in)", "v(out)", "i(vdd)"])
    record = Record(vectors["time"], 1 / TONE)
    amplitude_in = record.amplitudes(vectors["v(in)"], [TONE])[0]
    amplitude_out = record.amplitudes(vectors["v(out)"], [TONE])[0]
    if amplitude_in == 0:
        raise MeasurementError("no 1 GHz tone at in")

    # ngspice counts current into the source's positive node, so the drawn current is negative
    return {
        "gain_db": float(db(amplitude_out / amplitude_in)),
        "idd_ma": -record.mean(vectors["i(vdd)"]) * 1e3,
    }


BENCHES = {"ac": ac, "noise": noise, "stab": stab, "tone": tone}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m abaxo.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"abaxo.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        print_figures(BENCHES[bench](Path(folder)))
    except MeasurementError as error:
        print(f"abaxo.post {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
