import csv
import re
import sys
from pathlib import Path

import numpy as np

from abaxo.iip3 import available_dbm, generator_amplitude
from abaxo.ngspice import LEVELS, run, signoff_environment
from abaxo.raw import MeasurementError, print_figures, read_vectors
from abaxo.spectrum import Record

RS = 50.0
TONE = 1e9
SETTLE = 200e-9
PERIODS = 10
STEP = 30e-12
POWERS_DBM = [-40.0, -30.0, *(float(power) for power in range(-20, 9, 2))]
COMPRESSION_DB = 1.0
SMALL_SIGNAL_DB = 0.1
POWER_TOLERANCE_DB = 0.1
GATE_RATING = 1.98

# every transistor of abaxo_lna with its drain, gate, source and body nets, named from abaxo_lna
# down; in, out, vdd and vss are its ports
DEVICES = [
    ("xcore.xmatch.xmn", "xcore.y", "in", "vss", "vss"),
    ("xcore.xmatch.xmp", "xcore.y", "xcore.gp", "vdd", "vdd"),
    ("xcore.xmatch.xmpr", "ib_inv", "ib_inv", "vdd", "vdd"),
    ("xcore.xcancel.xm2", "xcore.xcancel.d2", "xcore.g2", "vss", "vss"),
    ("xcore.xcancel.xm2r", "xcore.xcancel.d2r", "ib_m2", "vss", "vss"),
    ("xcore.xcancel.xm2rc", "ib_m2", "xcore.xcancel.vc", "xcore.xcancel.d2r", "vss"),
    ("xcore.xcancel.xm2c", "xcore.s", "xcore.xcancel.vc", "xcore.xcancel.d2", "vss"),
    ("xcore.xcancel.xm2cr", "ib_cas", "ib_cas", "xcore.xcancel.vcm", "vss"),
    ("xcore.xcancel.xm3", "vdd", "xcore.g3", "xcore.s", "xcore.s"),
    ("xcore.xcancel.xm3r", "ib_m3", "ib_m3", "xcore.xcancel.vr3", "xcore.xcancel.vr3"),
    ("xcore.xcancel.xm3d", "xcore.xcancel.vr3", "xcore.xcancel.vr3", "vss", "vss"),
    ("xcore.xcancel.xm4", "xcore.s", "xcore.g4", "vdd", "vdd"),
    ("xcore.xcancel.xstr", "ib_pu", "ib_pu", "vdd", "vdd"),
    ("xcore.xcancel.xst", "xcore.xcancel.tail", "ib_pu", "vdd", "vdd"),
    ("xcore.xcancel.xsa", "xcore.xcancel.na", "xcore.xcancel.sn", "xcore.xcancel.tail", "vdd"),
    ("xcore.xcancel.xsb", "xcore.vb4", "xcore.xcancel.vr3", "xcore.xcancel.tail", "vdd"),
    ("xcore.xcancel.xsla", "xcore.xcancel.na", "xcore.xcancel.na", "vss", "vss"),
    ("xcore.xcancel.xslb", "xcore.vb4", "xcore.xcancel.na", "vss", "vss"),
    ("xcore.xbuffer.xmf", "vdd", "xcore.gb", "out", "out"),
    ("xcore.xbuffer.xms", "out", "xcore.gs", "vss", "vss"),
    ("xcore.xbuffer.xmfr", "ib_buf", "ib_buf", "xcore.vbs", "xcore.vbs"),
    ("xcore.xbuffer.xmsr", "xcore.vbs", "xcore.vbs", "vss", "vss"),
    ("xbias.xpref", "xbias.pbias", "xbias.pbias", "vdd", "vdd"),
    ("xbias.xpk", "xbias.nbias", "xbias.pbias", "xbias.degen", "vdd"),
    ("xbias.xna", "xbias.nmid_a", "xbias.nbias", "vss", "vss"),
    ("xbias.xnac", "xbias.pbias", "xbias.cascode", "xbias.nmid_a", "vss"),
    ("xbias.xnb", "xbias.nmid_b", "xbias.nbias", "vss", "vss"),
    ("xbias.xnbc", "xbias.nbias", "xbias.cascode", "xbias.nmid_b", "vss"),
    ("xbias.xpc", "xbias.cascode", "xbias.pbias", "vdd", "vdd"),
    ("xbias.xnd", "xbias.cascode", "xbias.cascode", "vss", "vss"),
    ("xbias.xs2", "xbias.start", "xbias.nbias", "vdd", "vdd"),
    ("xbias.xs3", "xbias.start", "xbias.nbias", "vss", "vss"),
    ("xbias.xs1", "xbias.pbias", "xbias.start", "vss", "vss"),
    ("xbias.xom2", "ib_m2", "xbias.pbias", "vdd", "vdd"),
    ("xbias.xocas", "ib_cas", "xbias.pbias", "vdd", "vdd"),
    ("xbias.xom3", "ib_m3", "xbias.pbias", "vdd", "vdd"),
    ("xbias.xobuf", "ib_buf", "xbias.pbias", "vdd", "vdd"),
    ("xbias.xoinv", "xbias.inv_mid", "xbias.nbias", "vss", "vss"),
    ("xbias.xoinvc", "ib_inv", "xbias.cascode", "xbias.inv_mid", "vss"),
    ("xbias.xopu", "xbias.pu_mid", "xbias.nbias", "vss", "vss"),
    ("xbias.xopuc", "ib_pu", "xbias.cascode", "xbias.pu_mid", "vss"),
]
TERMINALS = {"drain": 0, "source": 2, "body": 3}
PORTS = {"in": "in", "out": "out", "vdd": "vdd", "vss": None}

BENCH = """
.param amplitude={amplitude:.6g}
vdd vdd 0 {{vdd}}
vgen gen 0 dc 0 sin(0 {{amplitude}} 1g)
rsource gen port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f
"""


def interpolate(powers, values, index, target):
    p0, p1 = powers[index - 1], powers[index]
    v0, v1 = values[index - 1], values[index]
    return float(p0 + (target - v0) * (p1 - p0) / (v1 - v0))


def rising(powers):
    powers = np.asarray(powers, dtype=float)
    if powers.ndim != 1 or powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise MeasurementError("input powers must rise from level to level")
    return powers


def per_level(powers, values, what):
    """Rising powers and one finite value for each of them."""
    powers = rising(powers)
    values = np.asarray(values, dtype=float)
    if values.shape != powers.shape:
        raise MeasurementError(f"{values.size} {what} for {powers.size} levels")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"non-finite {what}: {values}")
    return powers, values


def compression_point(powers, gains, drop=COMPRESSION_DB):
    """Input power at which the gain first falls drop dB under the small-signal gain of the lowest level."""
    powers, gains = per_level(powers, gains, "gains")
    if abs(gains[1] - gains[0]) > SMALL_SIGNAL_DB:
        raise MeasurementError(f"gain moves {gains[1] - gains[0]:+.3f} dB between the two lowest levels, "
                               f"so {powers[0]:.1f} dBm is not small-signal")
    target = gains[0] - drop
    below = np.nonzero(gains < target)[0]
    if below.size == 0:
        raise MeasurementError(f"gain falls at most {gains[0] - gains.min():.2f} dB up to {powers[-1]:.1f} dBm, "
                               f"so the {drop:g} dB compression point lies above the sweep")
    return interpolate(powers, gains, below[0], target)


def first_crossing(powers, values, limit):
    """Input power at which values first rise past limit, or None when they never do."""
    powers, values = per_level(powers, values, "values")
    above = np.nonzero(values > limit)[0]
    if above.size == 0:
        return None
    if above[0] == 0:
        raise MeasurementError(f"{values[0]:.3f} V already exceeds {limit:g} V at {powers[0]:.1f} dBm")
    return interpolate(powers, values, above[0], limit)


def gate_limit(powers, stresses, limit=GATE_RATING):
    """Lowest input power at which any gate voltage passes limit, and the key of the one that does.

    stresses maps a key (device and terminal) to its largest gate voltage at each level.
    """
    crossings = {}
    for key, values in stresses.items():
        crossing = first_crossing(powers, values, limit)
        if crossing is not None:
            crossings[key] = crossing
    if not crossings:
        highest = max(stresses, key=lambda key: max(stresses[key]))
        raise MeasurementError(f"every gate stays within {limit:g} V up to {max(powers):.1f} dBm "
                               f"(highest {max(stresses[highest]):.3f} V, {highest}), so the limit lies above the sweep")
    key = min(crossings, key=crossings.get)
    return crossings[key], key


def flattened(netlist):
    """Whether the netlist holds abaxo_core extracted, with its blocks' nets named xcancel_d2 and so on."""
    match = re.search(r"^\.subckt\s+abaxo_core\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if match is None:
        raise MeasurementError("the netlist holds no abaxo_core")
    body = match[1]
    if re.search(r"^\s*x\S*\s.*\blna_(match|cancel|buffer)\s*$", body, re.M | re.I):
        return False, body
    return True, body


def probes(netlist):
    """Vector of every net that a device table names, as the simulated netlist names it."""
    extracted, body = flattened(netlist)
    tokens = set(body.lower().split())
    names = {}
    for device in DEVICES:
        for net in device[1:]:
            if net in PORTS:
                names[net] = f"v({PORTS[net]})" if PORTS[net] else None
                continue
            parts = net.split(".")
            if extracted and parts[0] == "xcore" and len(parts) > 2:
                local = "_".join(parts[1:])
                if local not in tokens:
                    raise MeasurementError(f"net {net} is not in the extracted core (looked for {local})")
                names[net] = f"v(xdut.xcore.{local})"
            else:
                names[net] = f"v(xdut.{net})"
    return names


def recorded(names):
    return sorted({name for name in names.values() if name} | {"v(gen)", "v(in)", "v(out)"})


def deck(header, netlist, root, names):
    includes = "\n".join(f".include {path}" for path in [netlist, *(root / level for level in LEVELS)])
    vectors = " ".join(recorded(names))
    stop = SETTLE + PERIODS / TONE
    # the raw starts half a period early, so the record's last whole periods begin at SETTLE
    start = SETTLE - 0.5 / TONE
    lines = []
    for index, power in enumerate(POWERS_DBM):
        if index:
            lines += [f"alterparam amplitude={generator_amplitude(power, RS):.6g}", "reset"]
        lines += [f"tran {STEP:g} {stop:g} {start:g} {STEP:g}", f"write drive_{index:02d}.raw {vectors}"]
    control = "\n".join(lines)
    bench = BENCH.format(amplitude=generator_amplitude(POWERS_DBM[0], RS))
    return (f"abaxo drive: one 1 GHz tone over rising available power\n{header}\n{includes}\n{bench}\n"
            f".control\n{control}\n.endc\n.end\n")


def level(path, names):
    """Available power, gain at 1 GHz and the largest voltage from each gate to its device's terminals."""
    vectors = read_vectors(path, ["time", *recorded(names)])
    record = Record(vectors["time"], 1 / TONE)
    if record.start < SETTLE * (1 - 1e-6):
        raise MeasurementError(f"{path.name}: the record starts at {record.start * 1e9:.2f} ns, "
                               f"before the couplings settle ({SETTLE * 1e9:g} ns)")
    try:
        power, gain = tone_gain(record, vectors["v(gen)"], vectors["v(in)"], vectors["v(out)"])
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from error

    settled = vectors["time"] >= record.start * (1 - 1e-9)

    def wave(net):
        name = names[net]
        return vectors[name][settled] if name else np.zeros(np.count_nonzero(settled))

    return power, gain, gate_stresses(wave)


def tone_gain(record, generator, at_in, out):
    """Available power of the generator and gain from in to out at 1 GHz."""
    tone_gen, tone_in, tone_out = (record.amplitudes(wave, [TONE])[0] for wave in (generator, at_in, out))
    if tone_in == 0 or tone_gen == 0:
        raise MeasurementError("no 1 GHz tone at the input")
    return float(available_dbm(tone_gen, RS)), float(20 * np.log10(tone_out / tone_in))


def gate_stresses(wave):
    """Largest voltage from each device's gate to its drain, source and body, keyed by device, gate,
    terminal and the terminal's net; wave gives a net's record."""
    stresses = {}
    for device, *nets in DEVICES:
        gate = wave(nets[1])
        for terminal, index in TERMINALS.items():
            stresses[device, nets[1], terminal, nets[index]] = float(np.max(np.abs(gate - wave(nets[index]))))
    return stresses


def measure(folder, names):
    powers, gains, stresses = [], [], {}
    for index in range(len(POWERS_DBM)):
        power, gain, stress = level(Path(folder) / f"drive_{index:02d}.raw", names)
        powers.append(power)
        gains.append(gain)
        for key, value in stress.items():
            stresses.setdefault(key, []).append(value)

    # the levels are taken as set; the generator's own reading only guards against a wrong source
    for power, intended in zip(powers, POWERS_DBM):
        if abs(power - intended) > POWER_TOLERANCE_DB:
            raise MeasurementError(f"available power {power:.3f} dBm against {intended:g} dBm set")
    powers = POWERS_DBM

    with open(Path(folder) / "drive_levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "gain_db", "gate_max_v", "device", "gate", "terminal", "net"])
        for index, (power, gain) in enumerate(zip(powers, gains)):
            worst = max(stresses, key=lambda key: stresses[key][index])
            writer.writerow([f"{power:.3f}", f"{gain:.4f}", f"{stresses[worst][index]:.4f}", *worst])

    p1db = compression_point(powers, gains)
    limit, key = gate_limit(powers, stresses)
    return {"p1db_in_dbm": p1db, "gain_small_signal_db": gains[0], "gate_limit_in_dbm": limit}, key


def main():
    try:
        folder, header, netlist = signoff_environment()
        text = netlist.read_text()
    except (OSError, MeasurementError) as error:
        print(f"abaxo.drive: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        names = probes(text)
        run(folder, "drive", deck(header, netlist, Path.cwd(), names))
        figures, (device, gate, terminal, net) = measure(folder, names)
        print_figures(figures)
    except MeasurementError as error:
        print(f"abaxo.drive: {error}", file=sys.stderr)
        return 1
    print(f"gate limit set by {device}, gate {gate} to {terminal} {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
