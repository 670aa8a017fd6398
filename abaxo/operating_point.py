import math
import re
from pathlib import Path

from abaxo.ngspice import FIXTURE, LEVELS
from abaxo.raw import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

RS = 50.0
LOAD = 250e-15

CORE = "xdut.xcore."
DEVICES = {
    "mn": ("xmatch.xmn", "nfet_01v8"),
    "mp": ("xmatch.xmp", "pfet_01v8"),
    "m2": ("xcancel.xm2", "nfet_01v8"),
    "m2c": ("xcancel.xm2c", "nfet_01v8"),
    "m3": ("xcancel.xm3", "nfet_01v8_lvt"),
    "m4": ("xcancel.xm4", "pfet_01v8"),
    "buffer": ("xbuffer.xmf", "nfet_01v8_lvt"),
    "sink": ("xbuffer.xms", "nfet_01v8_lvt"),
}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vds", "vgs", "w", "l", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd",
              "capbs")
COUPLINGS = {"mp": "xcbp", "m2": "xcb2", "m3": "xcb3", "buffer": "xcbb"}
FEEDBACK = {"rf1": "xmatch.xrf1", "rf2": "xmatch.xrf2"}


def mos(name, quantity):
    path, model = DEVICES[name]
    return f"@m.{CORE}{path}.msky130_fd_pr__{model}[{quantity}]"


def mim_units(root=None):
    """The MIM units of each coupling, as lna_gatebias.spice repeats them for the kit's 30 um limit."""
    root = Path(root) if root else ROOT
    networks, current = {}, None
    for line in (root / "cells/lna_gatebias.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = networks.setdefault(words[1], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current is not None and words and words[-1:] != [] and "cap_mim_m3_1" in line:
            current.append(words[0])
    uses = {}
    for line in (root / "cells/abaxo_core.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in COUPLINGS.values():
            uses[words[0]] = networks.get(words[-1], [])
    missing = [block for block in COUPLINGS.values() if not uses.get(block)]
    if missing:
        raise MeasurementError(f"no MIM units found for {', '.join(missing)}")
    return uses


def mim_names(block, units):
    return [f"@c.{CORE}{block}.{unit}.c1[capacitance]" for unit in units[block]]


def op_vectors(units=None):
    units = units or mim_units()
    names = [mos(name, quantity) for name in DEVICES for quantity in QUANTITIES]
    names += [name for block in COUPLINGS.values() for name in mim_names(block, units)]
    names += [f"@r.{CORE}{path}.rsky130_fd_pr__res_generic_po[resistance]" for path in FEEDBACK.values()]
    names += [f"@r.{CORE}{block}.xr.{part}[resistance]" for block in COUPLINGS.values() for part in ("rbody", "rhead")]
    return names


def deck(header, netlists, root, frequencies=()):
    includes = "\n".join(f".include {path}" for path in [*netlists, *(root / level for level in LEVELS)])
    lines = ["op", 'echo "begin op"', *(f"print {name}" for name in op_vectors()), 'echo "end"']
    for frequency in frequencies:
        lines += [f"noise v(out) vgen lin 1 {frequency:g} {frequency:g} 1",
                  f'echo "begin noise {frequency:g}"', "print all", 'echo "end"']
    control = "\n".join(lines)
    return f"abaxo sizing model against .noise\n{header}\n{includes}\n{FIXTURE}\n.control\n{control}\n.endc\n.end\n"


def sections(log):
    """The name = value lines between each begin and end marker of the log."""
    found, current = {}, None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("begin "):
            current = found.setdefault(line[6:], {})
        elif line == "end":
            current = None
        elif current is not None and line:
            match = re.fullmatch(r"(\S+) = (\S+)", line)
            if match is None:
                raise MeasurementError(f"unparsed line in the ngspice output: {line}")
            try:
                current[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"unparsed value in the ngspice output: {line}")
    return found


def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{where}: {len(missing)} vectors missing, first {missing[0]}")
    return values


# design point from the operating point

def device_point(op, name, table, corner):
    gm = op[mos(name, "gm")]
    current = abs(op[mos(name, "id")])
    model = DEVICES[name][1]
    length = op[mos(name, "l")] * 1e6
    # the device table holds 0.15 and 0.18 um only, so longer devices take its 0.18 um noise
    nearest = min((float(level) for level in table.devices[model]), key=lambda level: abs(level - length))
    noise = table.lookup(model, nearest, corner, abs(op[mos(name, "vds")]), gm / current)
    return {"gm": gm, "gds": op[mos(name, "gds")], "gmb": op[mos(name, "gmbs")], "gamma": noise["gamma"],
            "flicker_corner": noise["flicker_corner"], "flicker_slope": noise["flicker_slope"]}


def capacitances(op, name):
    cgd = op[mos(name, "cgdo")] - op[mos(name, "cgd")]
    cgg = op[mos(name, "cgg")] + op[mos(name, "cgso")] + op[mos(name, "cgdo")] + op[mos(name, "cgbo")]
    return {"cgg": cgg, "gate": cgg - cgd, "cgd": cgd, "cgs": op[mos(name, "cgso")] - op[mos(name, "cgs")],
            "cdb": op[mos(name, "capbd")], "csb": op[mos(name, "capbs")]}


def design_point(op, table, corner, temperature, pad):
    c = {name: capacitances(op, name) for name in DEVICES}
    units = mim_units()
    mim = {name: sum(op[unit] for unit in mim_names(block, units)) for name, block in COUPLINGS.items()}
    resistance = {name: op[f"@r.{CORE}{path}.rsky130_fd_pr__res_generic_po[resistance]"]
                  for name, path in FEEDBACK.items()}
    gate_bias = [op[f"@r.{CORE}{block}.xr.rbody[resistance]"] + op[f"@r.{CORE}{block}.xr.rhead[resistance]"]
                 for block in COUPLINGS.values()]

    # m2's gate-drain part is doubled by the swing at d2, as in the sizing script
    coupling = {name: mim[name] / (mim[name] + c[name]["cgg"]) for name in ("mp", "m3", "buffer")}
    coupling["m2"] = mim["m2"] / (mim["m2"] + c["m2"]["gate"] + 2 * c["m2"]["cgd"])

    gm_buffer = op[mos("buffer", "gm")]
    follower = coupling["buffer"] * gm_buffer / (gm_buffer + op[mos("buffer", "gds")] + op[mos("sink", "gds")])

    point = {name: device_point(op, name, table, corner) for name in DEVICES}
    point.update(
        rs=RS,
        temperature=temperature,
        rf1=resistance["rf1"],
        rf2=resistance["rf2"],
        gate_bias=sum(gate_bias) / len(gate_bias),
        cx=pad + c["mn"]["gate"] + coupling["mp"] * c["mp"]["gate"],
        cxy=c["mn"]["cgd"] + coupling["mp"] * c["mp"]["cgd"],
        ca=coupling["m2"] * (c["m2"]["gate"] + 2 * c["m2"]["cgd"]),
        cy=c["mn"]["cdb"] + c["mp"]["cdb"] + coupling["m3"] * c["m3"]["cgd"],
        cys=coupling["m3"] * c["m3"]["gate"],
        cd2=c["m2"]["cdb"] + c["m2"]["cgd"] + c["m2c"]["cgs"] + c["m2c"]["csb"],
        # m3 sits in its own p-well tied to s, so its drain junction loads s
        cs=(c["m2c"]["cdb"] + c["m2c"]["cgd"] + c["m4"]["cdb"] + c["m4"]["cgd"] + c["m3"]["cdb"]
            + coupling["buffer"] * (c["buffer"]["cgd"] + (1 - follower) * c["buffer"]["gate"])),
        cout=LOAD + c["buffer"]["cdb"] + c["sink"]["cdb"] + c["sink"]["cgd"],
        coupling_mp=coupling["mp"],
        coupling_m2=coupling["m2"],
        coupling_m3=coupling["m3"],
        buffer_gain_db=20 * math.log10(follower),
    )
    return point


def sizes(op):
    """Width, length, drain current and bias of each device, as the cells and their operating point have them."""
    return {name: {"w_um": op[mos(name, "w")] * 1e6, "l_um": op[mos(name, "l")] * 1e6,
                   "id_ma": abs(op[mos(name, "id")]) * 1e3, "vgs": abs(op[mos(name, "vgs")]),
                   "vds": abs(op[mos(name, "vds")]), "gm_id": op[mos(name, "gm")] / abs(op[mos(name, "id")])}
            for name in DEVICES}
