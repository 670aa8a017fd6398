import argparse
import dataclasses
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from abaxo import operating_point
from abaxo.ngspice import BLOCKS, run, typical_header
from abaxo.raw import MeasurementError

BOLTZMANN = 1.380649e-23
SOURCE_TEMPERATURE = 290.0
BAND = (0.4e9, 1.0e9, 1.6e9)

PACKAGE = Path(__file__).resolve().parent
TABLE_PATH = PACKAGE / "devices.json"
DECKS = PACKAGE.parent / "tests" / "cases" / "devices"


class SizingError(Exception):
    pass


# small-signal model

@dataclasses.dataclass
class Transistor:
    gm: float
    gds: float = 0.0
    gmb: float = 0.0
    gamma: float = 1.0
    flicker_corner: float = 0.0
    flicker_slope: float = 1.0

    def noise_conductance(self, frequency):
        """Drain noise current density over 4kT, flicker included."""
        flicker = (self.flicker_corner / frequency) ** self.flicker_slope if self.flicker_corner else 0.0
        return self.gamma * self.gm * (1 + flicker)


TRANSISTORS = ("mn", "mp", "m2", "m2c", "m3", "m4", "buffer", "sink")


@dataclasses.dataclass
class DesignPoint:
    """Small-signal values in SI units.

    Capacitances are to ground except cxy (pad to inverter output) and cys (y to s, M3's gate).
    cx includes the 200 fF pad, ca M2's gate behind its MIM with the gate-drain part doubled by M2c,
    and cd2 the node between M2 and M2c. The coupling values are the MIM dividers at the gates.
    """

    mn: Transistor
    mp: Transistor
    m2: Transistor
    m2c: Transistor
    m3: Transistor
    m4: Transistor
    buffer: Transistor
    sink: Transistor
    rs: float = 50.0
    temperature: float = 27.0
    rf1: float = 350.0
    rf2: float = 20.0
    cx: float = 0.0
    cxy: float = 0.0
    ca: float = 0.0
    cy: float = 0.0
    cys: float = 0.0
    cd2: float = 0.0
    cs: float = 0.0
    cout: float = 350e-15
    coupling_mp: float = 10 / 11
    coupling_m2: float = 10 / 11
    coupling_m3: float = 20 / 21
    buffer_gain_db: float = -1.2
    gate_bias: float = 10e3
    # 0.3 of the way from the noise-cancel to the distortion-cancel gain keeps the band's worst NF
    # within 0.05 dB of its best and lets 30% less of the inverter's distortion reach s than at the
    # noise-cancel gain. Farther on, M2 widens and its gate at the tap costs NF at 1.6 GHz.
    cancel_position: float = 0.3


@dataclasses.dataclass
class Effective:
    gmi: float
    go: float
    g2: float
    g3: float
    gs: float
    kappa: float
    cascode_gds: float
    m2c_share: float


def effective(point):
    """Transconductances seen by the signal, with the coupling dividers and M2's cascode."""
    m2, m2c = point.m2, point.m2c
    sigma = m2c.gm + m2c.gmb + m2c.gds + m2.gds
    cascode_gds = m2.gds * m2c.gds / sigma
    kappa = (sigma - m2.gds) / sigma
    return Effective(
        gmi=point.mn.gm + point.coupling_mp * point.mp.gm,
        go=point.mn.gds + point.mp.gds,
        g2=point.coupling_m2 * kappa * m2.gm,
        g3=point.coupling_m3 * point.m3.gm,
        gs=point.m3.gm + point.m3.gds + point.m4.gds + cascode_gds,
        kappa=kappa,
        cascode_gds=cascode_gds,
        m2c_share=m2.gds / sigma,
    )


# closed forms, capacitances left out

def input_resistance(gmi, go, rf1, rf2):
    return (1 + go * (rf1 + rf2)) / (gmi + go)


def main_gain(gmi, go, rf1, rf2):
    return (1 - gmi * (rf1 + rf2)) / (1 + go * (rf1 + rf2))


def tap_gain(gmi, go, rf1, rf2):
    return (1 + go * rf1 - gmi * rf2) / (1 + go * (rf1 + rf2))


def distortion_cancel_gain(rs, rf1, rf2):
    return 1 + rf1 / (rs + rf2)


def noise_cancel_gain(rs, rf1, rf2, gmi, go=0.0, gamma=1.0):
    """Canceling weight at which the noise factor from the inverter, Rf1 and Rf2 is least.

    Each source's response at s and the signal's gain to s are linear in the weight, so F - 1 is a
    quadratic over the square of a line and has one stationary point. The signal grows with the
    weight too, so this lies above the weight at which the output noise alone is least, which
    section 3 (i) of "A Power-Efficient Noise Canceling Technique Using Signal-Suppression
    Feed-forward for Wideband LNAs" takes as the noise-cancel gain.
    """
    p = rs + rf1 + rf2
    q = rs + rf2
    u = 1 + gmi * rs
    v = u + go * rf1
    # (weight, value at zero weight, slope) of each source's response, and the signal's line
    sources = [(gamma * gmi, p, q), (rf1, u, -go * q), (rf2, u, v)]
    signal, slope = 1 - gmi * (rf1 + rf2), 1 + go * rf1 - gmi * rf2
    alpha = sum(weight * c * c for weight, c, _ in sources)
    beta = sum(weight * c * d for weight, c, d in sources)
    gamma_sum = sum(weight * d * d for weight, _, d in sources)
    return (beta * signal - alpha * slope) / (gamma_sum * signal - beta * slope)


def gain_to_s(follower_gain, avc, main, tap):
    return follower_gain * main - avc * tap


def loop_factor(gmi, go, rs, rf1, rf2):
    return 1 + gmi * rs + go * (rs + rf1 + rf2)


def tap_resistance(gmi, go, rs, rf1, rf2):
    return (rs + rf2) * (1 + go * rf1) / loop_factor(gmi, go, rs, rf1, rf2)


def y_resistance(gmi, go, rs, rf1, rf2):
    return (rs + rf1 + rf2) / loop_factor(gmi, go, rs, rf1, rf2)


def inverter_gamma(point, frequency):
    return (point.mn.noise_conductance(frequency) + point.mp.noise_conductance(frequency)) / effective(point).gmi


def low_frequency(point, frequency=1e9):
    """Gains and F - 1 terms from the closed forms. The frequency only sets the flicker noise."""
    e = effective(point)
    rs, rf1, rf2 = point.rs, point.rf1, point.rf2
    rf = rf1 + rf2
    gmi, go, g2, g3, gs = e.gmi, e.go, e.g2, e.g3, e.gs
    delta = loop_factor(gmi, go, rs, rf1, rf2)
    t = (point.temperature + 273.15) / SOURCE_TEMPERATURE

    # each response is its transfer to s times Gs times the loop factor
    signal = g3 * (1 - gmi * rf) - g2 * (1 + go * rf1 - gmi * rf2)
    from_x = rs * signal
    from_tap = g3 * (rs + rf2 - gmi * rf1 * rs) - g2 * (rs + rf2) * (1 + go * rf1)
    from_y = g3 * (rs + rf) - g2 * (rs + rf2)
    from_rf1 = rf1 * (g3 * (1 + gmi * rs) + g2 * go * (rs + rf2))
    from_rf2 = rf2 * (g3 * (1 + gmi * rs) - g2 * (1 + gmi * rs + go * rf1))
    from_s = delta

    def term(conductance, response):
        return t * conductance * response ** 2 / (rs * signal ** 2)

    buffer_noise = (point.buffer.noise_conductance(frequency)
                    + point.sink.noise_conductance(frequency)) / point.buffer.gm ** 2
    terms = {
        "Mn, Mp": term(point.mn.noise_conductance(frequency) + point.mp.noise_conductance(frequency), from_y),
        "Rf1": term(1 / rf1, from_rf1),
        "Rf2": term(1 / rf2, from_rf2),
        "M2": term(point.m2.noise_conductance(frequency), e.kappa * from_s),
        "M2c": term(point.m2c.noise_conductance(frequency), e.m2c_share * from_s),
        "M3": term(point.m3.noise_conductance(frequency), from_s),
        "M4": term(point.m4.noise_conductance(frequency), from_s),
        "buffer": term(buffer_noise, gs * delta),
        "gate bias": sum(term(1 / point.gate_bias, response) for response in (from_x, from_tap, from_y, from_s)),
    }
    main = main_gain(gmi, go, rf1, rf2)
    tap = tap_gain(gmi, go, rf1, rf2)
    to_s = gain_to_s(g3 / gs, g2 / gs, main, tap)
    return {
        "rin": input_resistance(gmi, go, rf1, rf2),
        "main_gain": main,
        "tap_gain": tap,
        "gain_to_s": to_s,
        "gain_to_out": to_s * 10 ** (point.buffer_gain_db / 20),
        "source_to_s": signal / (gs * delta),
        "terms": terms,
    }


# nodal solution

X, TAP, Y, D2, S = range(5)


def admittance(point, frequency, with_source=True):
    e = effective(point)
    w = 2j * math.pi * frequency
    matrix = np.zeros((5, 5), dtype=complex)

    def branch(a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    def controlled(node, control, value):
        matrix[node, control] += value

    if with_source:
        branch(X, None, 1 / point.rs)
    branch(X, None, w * point.cx)
    branch(X, Y, w * point.cxy)
    branch(X, TAP, 1 / point.rf2)
    branch(TAP, Y, 1 / point.rf1)
    branch(TAP, None, w * point.ca)
    branch(Y, None, w * point.cy)
    branch(Y, S, w * point.cys)
    branch(D2, None, w * point.cd2)
    branch(S, None, w * point.cs)

    controlled(Y, X, e.gmi)
    branch(Y, None, e.go)

    controlled(D2, TAP, point.coupling_m2 * point.m2.gm)
    branch(D2, None, point.m2.gds)

    # m2c carries current from s into d2 with its gate and body at ground
    branch(S, D2, point.m2c.gds)
    controlled(D2, D2, point.m2c.gm + point.m2c.gmb)
    controlled(S, D2, -(point.m2c.gm + point.m2c.gmb))

    controlled(S, Y, -point.coupling_m3 * point.m3.gm)
    branch(S, None, point.m3.gm + point.m3.gds + point.m4.gds)
    return matrix


def buffer_gain(point, frequency):
    conductance = point.buffer.gm + point.buffer.gds + point.sink.gds
    return 10 ** (point.buffer_gain_db / 20) / (1 + 2j * math.pi * frequency * point.cout / conductance)


def nodal(point, frequency):
    """Gains and F - 1 terms from the complex nodal equations at one frequency."""
    impedance = np.linalg.inv(admittance(point, frequency))
    t = (point.temperature + 273.15) / SOURCE_TEMPERATURE
    rs = point.rs

    def to_s(into, out_of=None):
        response = impedance[S, into]
        return response - impedance[S, out_of] if out_of is not None else response

    signal = impedance[S, X] / rs

    def term(conductance, response):
        return t * conductance * abs(response) ** 2 / (rs * abs(signal) ** 2)

    # gate-bias resistors are taken at the nodes their MIMs couple to, since the MIMs are
    # near shorts at RF; their 10 kohm loads are left out of the node conductances
    buffer_noise = (point.buffer.noise_conductance(frequency)
                    + point.sink.noise_conductance(frequency)) / point.buffer.gm ** 2
    terms = {
        "Mn, Mp": term(point.mn.noise_conductance(frequency) + point.mp.noise_conductance(frequency), to_s(Y)),
        "Rf1": term(1 / point.rf1, to_s(Y, TAP)),
        "Rf2": term(1 / point.rf2, to_s(TAP, X)),
        "M2": term(point.m2.noise_conductance(frequency), to_s(D2)),
        "M2c": term(point.m2c.noise_conductance(frequency), to_s(S, D2)),
        "M3": term(point.m3.noise_conductance(frequency), to_s(S)),
        "M4": term(point.m4.noise_conductance(frequency), to_s(S)),
        "buffer": term(buffer_noise, 1.0),
        "gate bias": sum(term(1 / point.gate_bias, to_s(node)) for node in (X, TAP, Y, S)),
    }
    zin = np.linalg.inv(admittance(point, frequency, with_source=False))[X, X]
    gain = impedance[S, X] / impedance[X, X]
    return {
        "zin": zin,
        "s11": (zin - rs) / (zin + rs),
        "main_gain": impedance[Y, X] / impedance[X, X],
        "tap_gain": impedance[TAP, X] / impedance[X, X],
        "gain_to_s": gain,
        "gain_to_out": gain * buffer_gain(point, frequency),
        "source_to_s": signal,
        "terms": terms,
    }


def noise_figure_db(terms):
    return 10 * math.log10(1 + sum(terms.values()))


# canceling weight

MATCHING_TERMS = ("Mn, Mp", "Rf1", "Rf2")


def cancel_gains(point, frequency=1e9):
    e = effective(point)
    return {
        "noise": noise_cancel_gain(point.rs, point.rf1, point.rf2, e.gmi, e.go,
                                   inverter_gamma(point, frequency)),
        "distortion": distortion_cancel_gain(point.rs, point.rf1, point.rf2),
    }


def canceling_weight(point):
    """The weight g2/g3 with which s adds the tap to y, which the cancel gains are met by.

    It is Avc = gM2/gM3 times the gate couplings' ratio and M2c's share of M2's current.
    """
    e = effective(point)
    return e.g2 / e.g3


def avc(point):
    """Avc = gM2/gM3 of the specification, from the devices' own transconductances."""
    return point.m2.gm / point.m3.gm


def with_weight(point, weight):
    e = effective(point)
    gm2 = weight * e.g3 / (point.coupling_m2 * e.kappa)
    return dataclasses.replace(point, m2=dataclasses.replace(point.m2, gm=gm2))


def noise_optimum(point, frequency=1e9, names=None):
    """Canceling weight at which the named F - 1 terms of the nodal solution add up to the least.

    M2's own noise grows with its gm and pulls the optimum down, while noise that enters at s at a
    fixed level (M3, M4, the buffer) is divided by a signal that grows with the weight and pushes it up.
    """
    def total(weight):
        terms = nodal(with_weight(point, weight), frequency)["terms"]
        return sum(value for name, value in terms.items() if names is None or name in names)

    # golden-section search; F - 1 has a single minimum for positive weights
    start, stop = 0.5, 3 * distortion_cancel_gain(point.rs, point.rf1, point.rf2)
    low, high = start, stop
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = total(a), total(b)
    while high - low > 1e-7 * high:
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = total(a)
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = total(b)
    weight = (low + high) / 2
    if weight < start * (1 + 1e-4) or weight > stop * (1 - 1e-4):
        raise SizingError(f"noise optimum runs to the end of the search at {weight:.3f}")
    return weight


def place_avc(point, frequency=1e9):
    """Set gm2 so that the canceling weight sits at cancel_position from the noise-cancel gain."""
    gains = cancel_gains(point, frequency)
    weight = gains["noise"] + point.cancel_position * (gains["distortion"] - gains["noise"])
    return with_weight(point, weight)


# device table

DECK_DEVICES = {
    "n15": ("nfet_01v8", 0.15),
    "n18": ("nfet_01v8", 0.18),
    "p15": ("pfet_01v8", 0.15),
    "p18": ("pfet_01v8", 0.18),
    "l15": ("nfet_01v8_lvt", 0.15),
    "l18": ("nfet_01v8_lvt", 0.18),
}
DECK_WIDTH = 20.0
DECK_VDS = (0.4, 0.65, 0.9)
DECK_OP_ROWS = 361
DECK_NOISE_POINTS = 17
CORNERS = ("tt", "ss_cold")
GM_ID_GRID = [float(value) for value in range(3, 23)]

COLUMNS = {
    "vgs": "V",
    "id_w": "uA/um",
    "ft": "GHz",
    "cgg_w": "fF/um",
    "cgs_w": "fF/um",
    "cgd_w": "fF/um",
    "cdb_w": "fF/um",
    "csb_w": "fF/um",
    "gds_id": "1/V",
    "gmb_gm": "",
    "vdsat": "V",
    "gamma": "",
    "flicker_corner": "Hz",
    "flicker_slope": "",
}
LOG_COLUMNS = {"id_w", "ft", "flicker_corner"}


def read_wrdata(path):
    """Blocks of an ngspice wrdata file written with wr_vecnames, one per header line."""
    blocks = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            blocks.append((fields, []))
            continue
        if not blocks or len(values) != len(blocks[-1][0]):
            raise SizingError(f"{path}: row does not match its header: {line[:80]}")
        blocks[-1][1].append(values)
    if not blocks:
        raise SizingError(f"{path}: no data")
    return [{name: np.array([row[i] for row in rows]) for i, name in enumerate(names)}
            for names, rows in blocks]


def vector(data, instance, quantity):
    model = DECK_DEVICES[instance][0]
    name = f"@m.x{instance}.msky130_fd_pr__{model}[{quantity}]"
    if name not in data:
        raise SizingError(f"vector {name} missing from the sweep")
    return data[name]


def header_temperature(path):
    match = re.search(r"^\.temp\s+(\S+)", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise SizingError(f"{path} sets no .temp")
    return float(match.group(1))


def run_deck(folder, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizingError("ngspice is not on PATH")
    shutil.copy(DECKS / deck, folder / deck)
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {deck} in {folder}:\n{log[-2000:]}")
    for line in log.splitlines():
        if re.search(r"error|warning|transient op|singular", line, re.IGNORECASE):
            raise SizingError(f"{deck} in {folder}: {line.strip()}")


def monotonic_branch(gm_id, id_w):
    """Indices from strong inversion down in VGS, while gm/Id keeps rising."""
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start] and id_w[start - 1] > 1e-3:
        start -= 1
    return np.arange(start, len(gm_id))


def op_curves(data, instance):
    width = DECK_WIDTH
    current = np.abs(vector(data, instance, "id"))
    gm = vector(data, instance, "gm")
    # ngspice reports the intrinsic charge derivatives without the overlap terms
    cgs = vector(data, instance, "cgso") - vector(data, instance, "cgs")
    cgd = vector(data, instance, "cgdo") - vector(data, instance, "cgd")
    cgg = (vector(data, instance, "cgg") + vector(data, instance, "cgso")
           + vector(data, instance, "cgdo") + vector(data, instance, "cgbo"))
    return {
        "vgs": data["v-sweep"],
        "gm_id": gm / current,
        "id_w": current / width * 1e6,
        "ft": gm / (2 * math.pi * cgg) / 1e9,
        "cgg_w": cgg / width * 1e15,
        "cgs_w": cgs / width * 1e15,
        "cgd_w": cgd / width * 1e15,
        "cdb_w": vector(data, instance, "capbd") / width * 1e15,
        "csb_w": vector(data, instance, "capbs") / width * 1e15,
        "gds_id": vector(data, instance, "gds") / current,
        "gmb_gm": vector(data, instance, "gmbs") / gm,
        "vdsat": np.abs(vector(data, instance, "vdsat")),
    }


def noise_points(op_blocks, spectrum_blocks, temperature):
    """Channel noise factor and flicker corner of each device at each noise point."""
    if len(op_blocks) != len(spectrum_blocks):
        raise SizingError("noise sweep: operating points and spectra differ in count")
    kt = BOLTZMANN * (temperature + 273.15)
    points = {instance: [] for instance in DECK_DEVICES}
    for op, spectra in zip(op_blocks, spectrum_blocks):
        frequency = spectra["frequency"]
        if list(frequency) != [1e8, 1e9, 1e10]:
            raise SizingError(f"noise sweep: unexpected frequencies {frequency}")
        vds = float(op["v(d)"][0])
        for members in (("n15", "n18", "l15", "l18"), ("p15", "p18")):
            # each group shares one silent 0.1 ohm sense resistor
            load = 0.1 / (1 + 0.1 * sum(float(vector(op, m, "gds")[0]) for m in members))
            for instance in members:
                model = DECK_DEVICES[instance][0]
                total = spectra[f"onoise.m.x{instance}.msky130_fd_pr__{model}"] ** 2 / load ** 2
                flicker = spectra[f"onoise.m.x{instance}.msky130_fd_pr__{model}.1overf"] ** 2 / load ** 2
                gm = float(vector(op, instance, "gm")[0])
                current = abs(float(vector(op, instance, "id")[0]))
                white = total[1] - flicker[1]
                if flicker[0] > 0 and flicker[1] > 0:
                    slope = math.log10(flicker[0] / flicker[1])
                    corner = 1e9 * (flicker[1] / white) ** (1 / slope)
                else:
                    slope, corner = 1.0, 0.0
                points[instance].append({"vds": vds, "vgs": float(op["v(g)"][0]),
                                         "gm_id": gm / current,
                                         "gamma": white / (4 * kt * gm),
                                         "flicker_corner": corner, "flicker_slope": slope})
    return points


def resample(curves, grid):
    order = monotonic_branch(curves["gm_id"], curves["id_w"])
    gm_id = curves["gm_id"][order][::-1]
    inside = [value for value in grid if gm_id[0] <= value <= gm_id[-1]]
    table = {"gm_id": inside}
    for name, values in curves.items():
        if name == "gm_id":
            continue
        values = values[order][::-1]
        if name in LOG_COLUMNS:
            table[name] = list(np.exp(np.interp(inside, gm_id, np.log(np.maximum(values, 1e-30)))))
        else:
            table[name] = list(np.interp(inside, gm_id, values))
    return table


def noise_columns(points, grid, vds):
    chosen = sorted((p for p in points if abs(p["vds"] - vds) < 1e-3), key=lambda p: -p["vgs"])
    keep = [chosen[0]]
    for point in chosen[1:]:
        if point["gm_id"] <= keep[-1]["gm_id"]:
            break
        keep.append(point)
    gm_id = [point["gm_id"] for point in keep]
    columns = {}
    for name in ("gamma", "flicker_corner", "flicker_slope"):
        values = np.array([point[name] for point in keep])
        if name == "flicker_corner":
            columns[name] = list(np.exp(np.interp(grid, gm_id, np.log(np.maximum(values, 1.0)))))
        else:
            columns[name] = list(np.interp(grid, gm_id, values))
    return columns


def characterise(headers, run_dir, corners=CORNERS):
    """Run the device decks at each corner and return the table as a dict."""
    devices = {}
    corner_data = {}
    for corner in corners:
        header = Path(headers) / f"{corner}.spice"
        spiceinit = Path(headers) / "spiceinit"
        for required in (header, spiceinit):
            if not required.is_file():
                raise SizingError(f"{required} not found")
        folder = Path(run_dir) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.txt"):
            stale.unlink()
        shutil.copy(header, folder / "corner.spice")
        shutil.copy(spiceinit, folder / ".spiceinit")
        temperature = header_temperature(header)
        supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.MULTILINE)
        corner_data[corner] = {"temperature": temperature,
                               "vdd": float(supply.group(1)) if supply else None}

        run_deck(folder, "mos_op.sp")
        run_deck(folder, "mos_noise.sp")
        op_blocks = read_wrdata(folder / "noise_op.txt")
        spectrum_blocks = read_wrdata(folder / "noise_spectra.txt")
        if len(op_blocks) != len(DECK_VDS) * DECK_NOISE_POINTS:
            raise SizingError(f"{folder}: {len(op_blocks)} noise points, "
                              f"expected {len(DECK_VDS) * DECK_NOISE_POINTS}")
        noise = noise_points(op_blocks, spectrum_blocks, temperature)

        for vds in DECK_VDS:
            sweep = read_wrdata(folder / f"op_vds{vds}.txt")
            if len(sweep) != 1 or len(sweep[0]["v-sweep"]) != DECK_OP_ROWS:
                raise SizingError(f"{folder}/op_vds{vds}.txt is incomplete")
            for instance, (model, length) in DECK_DEVICES.items():
                columns = resample(op_curves(sweep[0], instance), GM_ID_GRID)
                columns.update(noise_columns(noise[instance], columns["gm_id"], vds))
                entry = devices.setdefault(model, {}).setdefault(f"{length:.2f}", {})
                entry.setdefault(corner, {})[f"{vds:.2f}"] = {
                    name: rounded(name, values) for name, values in columns.items()}
    return {"corners": corner_data, "devices": devices}


def rounded(name, values):
    if name in LOG_COLUMNS:
        return [float(f"{value:.5g}") for value in values]
    return [round(float(value), 6) for value in values]


def write_table(table, path, command):
    document = {
        "generated": "written by abaxo.sizing from ngspice runs, do not edit by hand",
        "command": command,
        "headers": "HEADERS holds tt.spice and ss_cold.spice, the corner headers that set the models, "
                   ".temp and vdd, and spiceinit, the ngspice start-up file of the sign-off runs",
        "decks": [f"tests/cases/devices/{name}" for name in ("mos_op.sp", "mos_noise.sp")],
        "geometry": "w=20 nf=4 (5 um fingers), ad=2.9 as=4.35 pd=21.16 ps=31.74, source and body at 0",
        "noise": "gamma is the white drain noise over 4kT gm at 1 GHz, flicker_corner the frequency "
                 "where flicker noise equals it, falling as 1/f^flicker_slope",
        "units": COLUMNS,
        **table,
    }
    Path(path).write_text(compact_json(document) + "\n")


def compact_json(value, depth=0):
    """JSON with one line for each list, so the table stays readable."""
    if isinstance(value, dict):
        pad = " " * (depth + 1)
        items = [f"{pad}{json.dumps(key)}: {compact_json(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
    return json.dumps(value)


class DeviceTable:
    def __init__(self, document):
        try:
            self.devices = document["devices"]
            self.corners = document["corners"]
        except (KeyError, TypeError):
            raise SizingError("device table lacks its devices or corners")

    @classmethod
    def load(cls, path=TABLE_PATH):
        try:
            return cls(json.loads(Path(path).read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise SizingError(f"device table {path}: {error}")

    def column_set(self, model, length, corner, vds):
        try:
            return self.devices[model][f"{length:.2f}"][corner][f"{vds:.2f}"]
        except KeyError:
            raise SizingError(f"no table entry for {model} l={length} at {corner}, vds={vds}")

    def levels(self, model, length, corner):
        try:
            return sorted(float(level) for level in self.devices[model][f"{length:.2f}"][corner])
        except KeyError:
            raise SizingError(f"no table entry for {model} l={length} at {corner}")

    def lookup(self, model, length, corner, vds, gm_id):
        """Table values at one gm/Id, linear in VDS between the swept levels and held at the ends."""
        levels = self.levels(model, length, corner)
        vds = min(max(vds, levels[0]), levels[-1])
        upper = next(i for i, level in enumerate(levels) if level >= vds - 1e-9)
        lower = max(upper - 1, 0)
        span = levels[upper] - levels[lower]
        weight = (vds - levels[lower]) / span if span else 0.0
        values = {}
        for index, share in ((lower, 1 - weight), (upper, weight)):
            columns = self.column_set(model, length, corner, levels[index])
            grid = columns["gm_id"]
            if not grid[0] <= gm_id <= grid[-1]:
                raise SizingError(f"gm/Id {gm_id:.2f} outside {grid[0]} to {grid[-1]} "
                                  f"for {model} l={length} at {corner}")
            for name in COLUMNS:
                if name in LOG_COLUMNS:
                    value = math.exp(np.interp(gm_id, grid, np.log(np.maximum(columns[name], 1e-30))))
                else:
                    value = float(np.interp(gm_id, grid, columns[name]))
                values[name] = values.get(name, 0.0) + share * value
        return values


# sizing from the table

@dataclasses.dataclass(frozen=True)
class Role:
    model: str
    length: float
    current: float
    vds: float
    gm_id: float = None


# Mn has vds None because its drain sits at its own gate level; M2's gm/Id follows from Avc
ROLES = {
    "mn": Role("nfet_01v8", 0.15, 1.8e-3, None, 14.0),
    "mp": Role("pfet_01v8", 0.15, 1.8e-3, 1.05, 8.0),
    "m2": Role("nfet_01v8", 0.15, 5.5e-3, 0.35),
    "m2c": Role("nfet_01v8", 0.15, 5.5e-3, 0.35, 10.0),
    "m3": Role("nfet_01v8_lvt", 0.15, 3.0e-3, 1.1, 5.0),
    "m4": Role("pfet_01v8", 0.18, 2.5e-3, 1.1, 4.0),
    "buffer": Role("nfet_01v8_lvt", 0.15, 2.0e-3, 1.2, 12.0),
    "sink": Role("nfet_01v8", 0.18, 2.0e-3, 0.6, 6.0),
}

PAD = 200e-15
LOAD = 250e-15 + 100e-15
WIRING = {"x": 100e-15, "tap": 150e-15, "y": 50e-15, "d2": 30e-15, "s": 150e-15}
BUDGET = {"cx": PAD + 400e-15, "ca": 1.2e-12, "cy": 250e-15, "cs": 1.0e-12, "cout": LOAD}


@dataclasses.dataclass
class Sized:
    role: Role
    width: float
    device: Transistor
    gm_id: float
    vgs: float
    vdsat: float
    ft: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    table_vds: float


def size_device(table, role, corner="tt", gm=None):
    """Width and small-signal values of one device at its current and gm/Id."""
    gm_id = gm / role.current if gm else role.gm_id
    levels = table.levels(role.model, role.length, corner)
    vds = role.vds if role.vds is not None else 0.65
    for _ in range(4):
        held = min(max(vds, min(levels)), max(levels))
        values = table.lookup(role.model, role.length, corner, held, gm_id)
        if role.vds is not None:
            break
        vds = values["vgs"]
    width = role.current * 1e6 / values["id_w"]
    gm = gm_id * role.current
    device = Transistor(gm=gm, gds=values["gds_id"] * role.current, gmb=values["gmb_gm"] * gm,
                        gamma=values["gamma"], flicker_corner=values["flicker_corner"],
                        flicker_slope=values["flicker_slope"])
    capacitances = {name: values[f"{name}_w"] * width * 1e-15 for name in ("cgg", "cgs", "cgd", "cdb", "csb")}
    return Sized(role, width, device, gm_id, values["vgs"], values["vdsat"], values["ft"] * 1e9,
                 table_vds=held, **capacitances)


def node_capacitances(point, sized):
    gate = {name: item.cgg - item.cgd for name, item in sized.items()}
    mn, mp, m2, m2c, m3, m4, buffer = (sized[name] for name in ("mn", "mp", "m2", "m2c", "m3", "m4", "buffer"))
    # the buffer follows s, so only the part of its gate charge that does not move with s loads it
    follower = 10 ** (point.buffer_gain_db / 20)
    return dataclasses.replace(
        point,
        cx=PAD + gate["mn"] + point.coupling_mp * gate["mp"] + WIRING["x"],
        cxy=mn.cgd + mp.cgd,
        ca=point.coupling_m2 * (gate["m2"] + 2 * m2.cgd) + WIRING["tap"],
        cy=mn.cdb + mp.cdb + point.coupling_m3 * m3.cgd + WIRING["y"],
        cys=point.coupling_m3 * gate["m3"],
        cd2=m2.cdb + m2.cgd + m2c.cgs + m2c.csb + WIRING["d2"],
        cs=m2c.cdb + m2c.cgd + m4.cdb + m4.cgd + buffer.cgd + (1 - follower) * gate["buffer"] + WIRING["s"],
        cout=LOAD,
    )


def derive_point(table, corner="tt", roles=ROLES, position=None, frequency=1e9):
    """Design point from the device table, with M2 sized where the placement of Avc puts it."""
    sized = {name: size_device(table, role, corner) for name, role in roles.items() if role.gm_id}
    sized["m2"] = size_device(table, roles["m2"], corner, gm=10 * roles["m2"].current)
    settings = {"temperature": table.corners[corner]["temperature"]}
    if position is not None:
        settings["cancel_position"] = position
    point = None
    for _ in range(5):
        devices = {name: item.device for name, item in sized.items()}
        point = node_capacitances(DesignPoint(**devices, **settings), sized)
        point = place_avc(point, frequency)
        sized["m2"] = size_device(table, roles["m2"], corner, gm=point.m2.gm)
    devices = {name: item.device for name, item in sized.items()}
    return node_capacitances(dataclasses.replace(point, **devices), sized), sized


def built_point(folder, root=None):
    """Design point of the cells at the typical corner, from their operating point."""
    root = Path(root) if root else PACKAGE.parent
    text = operating_point.deck(typical_header(), [root / block for block in BLOCKS], root)
    found = operating_point.sections(run(folder, "built", text))
    op = operating_point.require(found.get("op", {}), operating_point.op_vectors(), "operating point")
    table = DeviceTable.load()
    values = operating_point.design_point(op, table, "tt", 27.0, PAD)
    base, _ = derive_point(table, "tt")
    return overlay(base, values, "the built cells"), operating_point.sizes(op)


# point files

def read_point(path, base):
    """Overlay the values in a JSON file on a design point. A missing m2 gm leaves Avc to be placed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read point file {path}: {error.strerror}")
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"point file {path} is not valid JSON: {error}")
    if not isinstance(values, dict):
        raise SizingError(f"point file {path} must hold one JSON object")

    point = overlay(base, values, f"point file {path}")
    placed = "gm" not in values.get("m2", {})
    return (place_avc(point) if placed else point), placed


def overlay(base, values, source):
    """A design point with the values of a dict (as a point file holds them) laid over base."""
    fields = {field.name for field in dataclasses.fields(DesignPoint)}
    device_fields = {field.name for field in dataclasses.fields(Transistor)}
    changes = {}
    for name, value in values.items():
        if name not in fields:
            raise SizingError(f"{source}: unknown field '{name}'")
        if name in TRANSISTORS:
            if not isinstance(value, dict):
                raise SizingError(f"{source}: '{name}' must be an object of {sorted(device_fields)}")
            for key, number in value.items():
                if key not in device_fields:
                    raise SizingError(f"{source}: unknown field '{name}.{key}'")
                check_number(source, f"{name}.{key}", number)
            changes[name] = dataclasses.replace(getattr(base, name), **value)
        else:
            check_number(source, name, value)
            changes[name] = float(value)
    point = dataclasses.replace(base, **changes)
    check_point(point, source)
    return point


def check_number(source, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{source}: '{name}' must be a finite number, not {value!r}")


def check_point(point, source):
    positive = ["rs", "rf1", "rf2", "gate_bias", "cout"]
    positive += [f"{name}.gm" for name in ("mn", "m2", "m2c", "m3", "buffer")]
    for name in positive:
        owner, _, key = name.rpartition(".")
        value = getattr(getattr(point, owner) if owner else point, key)
        if value <= 0:
            raise SizingError(f"{source}: '{name}' must be positive")
    for name in ("cx", "cxy", "ca", "cy", "cys", "cd2", "cs"):
        if getattr(point, name) < 0:
            raise SizingError(f"{source}: '{name}' must not be negative")
    if not 0 <= point.cancel_position <= 1:
        raise SizingError(f"{source}: 'cancel_position' must lie from 0 to 1")


# report

def decibels(value):
    return 20 * math.log10(abs(value))


def results(point, sized=None, placed=True, built=None):
    e = effective(point)
    gains = cancel_gains(point)
    span = gains["distortion"] - gains["noise"]
    weight = canceling_weight(point)
    lf = low_frequency(point)
    tap = tap_resistance(e.gmi, e.go, point.rs, point.rf1, point.rf2)
    summary = {
        "cancel": {
            "noise_cancel_gain": gains["noise"],
            "distortion_cancel_gain": gains["distortion"],
            "nf_optimum": noise_optimum(point),
            "canceling_weight": weight,
            "position": (weight - gains["noise"]) / span if span else None,
            "placed": placed,
            "avc": avc(point),
            "avc_per_weight": avc(point) / weight,
            "gm2": point.m2.gm,
            "gm3": point.m3.gm,
            "gs": e.gs,
        },
        "low_frequency": {
            "rin": lf["rin"],
            "main_gain": lf["main_gain"],
            "tap_gain": lf["tap_gain"],
            "gain_to_s_db": decibels(lf["gain_to_s"]),
            "gain_to_out_db": decibels(lf["gain_to_out"]),
            "tap_resistance": tap,
            "tap_pole_hz": 1 / (2 * math.pi * tap * point.ca),
            "y_resistance": y_resistance(e.gmi, e.go, point.rs, point.rf1, point.rf2),
            "gmi": e.gmi,
            "go": e.go,
        },
        "band": [],
        "point": dataclasses.asdict(point),
    }
    for frequency in BAND:
        solution = nodal(point, frequency)
        summary["band"].append({
            "frequency": frequency,
            "zin": [solution["zin"].real, solution["zin"].imag],
            "s11_db": decibels(solution["s11"]),
            "gain_to_s_db": decibels(solution["gain_to_s"]),
            "gain_to_out_db": decibels(solution["gain_to_out"]),
            "terms": solution["terms"],
            "nf_db": noise_figure_db(solution["terms"]),
        })
    if built:
        summary["built"] = built
    if sized:
        summary["devices"] = {
            name: {"model": item.role.model, "length": item.role.length, "current": item.role.current,
                   "gm_id": item.gm_id, "width": item.width, "vgs": item.vgs, "vdsat": item.vdsat,
                   "ft": item.ft, "table_vds": item.table_vds}
            for name, item in sized.items()}
    return summary


def print_report(summary, source, sized=None, out=sys.stdout):
    point = summary["point"]
    built = summary.get("built")

    def write(text=""):
        print(text, file=out)

    write(f"design point: {source}, {point['temperature']:g} C")
    write(f"  Rs {point['rs']:g} ohm, Rf1 {point['rf1']:g} ohm, Rf2 {point['rf2']:g} ohm, "
          f"gate bias {point['gate_bias'] / 1e3:g} kohm, buffer {point['buffer_gain_db']:g} dB")
    write()
    header = f"  {'device':7} {'gm mS':>7} {'gds mS':>7} {'gamma':>6} {'fc MHz':>7}"
    if sized:
        header += f" {'model':14} {'L':>5} {'I mA':>5} {'gm/Id':>6} {'W um':>7} {'VGS':>6} {'fT GHz':>6}"
    elif built:
        header += f" {'W um':>7} {'L um':>5} {'I mA':>6} {'gm/Id':>6} {'VGS':>6} {'VDS':>6}"
    write(header)
    for name in TRANSISTORS:
        device = point[name]
        line = (f"  {name:7} {device['gm'] * 1e3:7.2f} {device['gds'] * 1e3:7.3f} {device['gamma']:6.2f} "
                f"{device['flicker_corner'] / 1e6:7.1f}")
        if sized:
            item = sized[name]
            line += (f" {item.role.model:14} {item.role.length:5.2f} {item.role.current * 1e3:5.1f} "
                     f"{item.gm_id:6.2f} {item.width:7.1f} {item.vgs:6.3f} {item.ft / 1e9:6.1f}")
        elif built:
            item = built[name]
            line += (f" {item['w_um']:7.1f} {item['l_um']:5.2f} {item['id_ma']:6.2f} {item['gm_id']:6.2f} "
                     f"{item['vgs']:6.3f} {item['vds']:6.3f}")
        write(line)
    if sized:
        held = [name for name, item in sized.items()
                if item.role.vds is not None and abs(item.role.vds - item.table_vds) > 1e-6]
        if held:
            write(f"  table read at its nearest VDS for {', '.join(held)}")
    write()
    write("  node      C fF  budget fF")
    for name, label in (("cx", "in"), ("cxy", "in-y"), ("ca", "tap"), ("cy", "y"), ("cys", "y-s"),
                        ("cd2", "d2"), ("cs", "s"), ("cout", "out")):
        budget = BUDGET.get(name)
        write(f"  {label:6} {point[name] * 1e15:7.0f}  " + (f"{budget * 1e15:7.0f}" if budget else ""))
    write()

    cancel = summary["cancel"]
    scale = cancel["avc_per_weight"]
    write(f"  {'cancel point':38} {'weight g2/g3':>12} {'gM2/gM3':>8}")
    for key, label in (("noise_cancel_gain", "noise-cancel gain (Mn, Mp, Rf1, Rf2)"),
                       ("nf_optimum", "NF optimum at 1 GHz, every device"),
                       ("distortion_cancel_gain", "distortion-cancel gain")):
        write(f"  {label:38} {cancel[key]:12.3f} {cancel[key] * scale:8.3f}")
    how = "placed" if cancel["placed"] else "built"
    write(f"  {'Avc, ' + how:38} {cancel['canceling_weight']:12.3f} {cancel['avc']:8.3f}")
    if cancel["position"] is not None:
        write(f"  Avc sits at {cancel['position']:.2f} of the window (0 at the noise-cancel gain, 1 at the "
              f"distortion-cancel gain)")
    write(f"  gM2 {cancel['gm2'] * 1e3:.1f} mS, gM3 {cancel['gm3'] * 1e3:.2f} mS, Gs {cancel['gs'] * 1e3:.2f} mS; "
          f"the weight is gM2/gM3 times the gate couplings and M2c's share ({1 / scale:.3f})")
    write()
    lf = summary["low_frequency"]
    write(f"Rin {lf['rin']:.1f} ohm, gmi {lf['gmi'] * 1e3:.1f} mS, go {lf['go'] * 1e3:.2f} mS, "
          f"main gain {lf['main_gain']:.2f}, tap gain {lf['tap_gain']:.3f}")
    write(f"gain to s {lf['gain_to_s_db']:.2f} dB, to out {lf['gain_to_out_db']:.2f} dB (capacitances left out)")
    write(f"tap sees {lf['tap_resistance']:.1f} ohm, pole {lf['tap_pole_hz'] / 1e9:.2f} GHz; "
          f"y sees {lf['y_resistance']:.0f} ohm")
    write()
    band = summary["band"]
    write(f"  {'GHz':18}" + "".join(f"{row['frequency'] / 1e9:>9.1f}" for row in band))
    write(f"  {'Zin ohm':18}" + "".join(f"{row['zin'][0]:.0f}{row['zin'][1]:+.0f}j".rjust(9) for row in band))
    for key, label in (("s11_db", "S11 dB"), ("gain_to_s_db", "gain to s dB"), ("gain_to_out_db", "gain to out dB")):
        write(f"  {label:18}" + "".join(f"{row[key]:>9.2f}" for row in band))
    write(f"  {'F - 1':18}")
    for name in band[0]["terms"]:
        write(f"    {name:16}" + "".join(f"{row['terms'][name]:>9.3f}" for row in band))
    write(f"    {'total':16}" + "".join(f"{sum(row['terms'].values()):>9.3f}" for row in band))
    write(f"  {'NF dB':18}" + "".join(f"{row['nf_db']:>9.2f}" for row in band))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m abaxo.sizing",
                                     description="Sizing of the noise-canceling LNA from its small-signal model.")
    parser.add_argument("--plan", action="store_true",
                        help="size the plan's roles from the device table instead of reading the built cells")
    parser.add_argument("--point", help="JSON file of design-point values laid over the design point")
    parser.add_argument("--json", action="store_true", help="print the results as JSON")
    parser.add_argument("--table", default=str(TABLE_PATH), help="device table (default abaxo/devices.json)")
    parser.add_argument("--characterise", action="store_true",
                        help="run the device decks and write the device table")
    parser.add_argument("--headers", help="folder with the corner headers (tt.spice, ss_cold.spice) and spiceinit")
    parser.add_argument("--run-dir", help="folder for the ngspice runs (default build/sizing for the built cells)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.characterise:
            if not arguments.headers or not arguments.run_dir:
                raise SizingError("--characterise needs --headers and --run-dir")
            table = characterise(arguments.headers, arguments.run_dir)
            command = "python3 -m abaxo.sizing --characterise --headers HEADERS --run-dir RUN"
            write_table(table, arguments.table, command)
            print(f"wrote {arguments.table}")
            return 0

        table = DeviceTable.load(arguments.table)
        built = None
        if arguments.plan:
            point, sized = derive_point(table)
            source = "the plan's roles in devices.json at tt"
            placed = True
        else:
            point, built = built_point(arguments.run_dir or PACKAGE.parent / "build" / "sizing")
            source = "the cells' operating point at tt"
            sized, placed = None, False
        if arguments.point:
            point, placed = read_point(arguments.point, point)
            source = f"{arguments.point} over {source}"
            sized = None
        summary = results(point, sized, placed, built)
    except (SizingError, MeasurementError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    if arguments.json:
        print(json.dumps(summary, indent=1))
    else:
        print_report(summary, source, sized)
    return 0


if __name__ == "__main__":
    sys.exit(main())
