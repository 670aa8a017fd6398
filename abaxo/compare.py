import json
import math
import os
import re
import sys
from pathlib import Path

from abaxo import sizing
from abaxo.ngspice import BLOCKS, FIXTURE, LEVELS, run, typical_header
from abaxo.noise import BOLTZMANN, T0
from abaxo.raw import MeasurementError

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

# groups of .noise contributions, named as the sizing script's terms
GROUPS = {
    CORE + "xmatch.xmn": "Mn, Mp",
    CORE + "xmatch.xmp": "Mn, Mp",
    CORE + "xmatch.xrf1": "Rf1",
    CORE + "xmatch.xrf2": "Rf2",
    CORE + "xcancel.xm2": "M2",
    CORE + "xcancel.xm2c": "M2c",
    CORE + "xcancel.xm3": "M3",
    CORE + "xcancel.xm4": "M4",
    CORE + "xbuffer.xmf": "buffer",
    CORE + "xbuffer.xms": "buffer",
}
ROWS = ["Mn, Mp", "Rf1", "Rf2", "M2", "M2c", "M3", "M4", "buffer", "gate bias", "rest"]
LABELS = {"buffer": "follower, sink", "gate bias": "bias R, mirrors"}


def mos(name, quantity):
    path, model = DEVICES[name]
    return f"@m.{CORE}{path}.msky130_fd_pr__{model}[{quantity}]"


def mim_units(root=None):
    """The MIM units of each coupling, as lna_gatebias.spice repeats them for the kit's 30 um limit."""
    root = Path(root) if root else Path(sizing.PACKAGE.parent)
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


def deck(header, netlists, root, noise=True):
    includes = "\n".join(f".include {path}" for path in [*netlists, *(root / level for level in LEVELS)])
    lines = ["op", 'echo "begin op"', *(f"print {name}" for name in op_vectors()), 'echo "end"']
    for frequency in sizing.BAND if noise else ():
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


# .noise contributions

def device_totals(values):
    """Output noise of each device, leaving out the per-source parts listed under it."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name.startswith(other + separator) for other in names if other != name for separator in "._"):
            continue
        # onoise.m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8 or onoise_r.xdut....xr.rbody
        instance = name[len("onoise") + 1:].split(".", 1)[1].rsplit(".", 1)[0]
        totals[name] = (instance, values[name])
    return totals


def group(instance):
    if instance in GROUPS:
        return GROUPS[instance]
    return "gate bias" if instance.startswith(CORE) else "rest"


def noise_terms(values, rs=RS):
    """F - 1 by group, each device's output noise over the source's share of it."""
    require(values, ["onoise_spectrum", "inoise_spectrum"], "noise")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    source = 4 * BOLTZMANN * T0 * rs * gain ** 2
    terms = dict.fromkeys(ROWS, 0.0)
    total = 0.0
    for instance, noise in device_totals(values).values():
        terms[group(instance)] += noise ** 2 / source
        total += noise ** 2
    if not math.isclose(total, values["onoise_spectrum"] ** 2, rel_tol=1e-3):
        raise MeasurementError(f"device contributions add up to {math.sqrt(total):.4g} V/rtHz, "
                               f"not onoise_spectrum {values['onoise_spectrum']:.4g}")
    return terms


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


def design_point(op, table, corner, temperature):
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
        cx=sizing.PAD + c["mn"]["gate"] + coupling["mp"] * c["mp"]["gate"],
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


def built_point(folder, root=None):
    """Design point of the cells at the typical corner, from their operating point."""
    root = Path(root) if root else Path(sizing.PACKAGE.parent)
    text = deck(typical_header(), [root / block for block in BLOCKS], root, noise=False)
    op = require(sections(run(folder, "built", text)).get("op", {}), op_vectors(), "operating point")
    table = sizing.DeviceTable.load()
    values = design_point(op, table, "tt", 27.0)
    base, _ = sizing.derive_point(table, "tt")
    return sizing.overlay(base, values, "the built cells"), sizes(op)


# table

def table_text(band, noise, corner, temperature):
    def figure(value):
        return f"{value:8.4f}" if value is not None else f"{'-':>8}"

    lines = [f"F - 1 by group, sizing model against .noise, {corner} at {temperature:g} C", ""]
    lines.append(f"{'':18}" + "".join(f"{row['frequency'] / 1e9:.1f} GHz".center(27) for row in band))
    lines.append(f"{'group':18}" + f"{'model':>8}{'noise':>9}{'diff':>7}   " * len(band))
    for name in ROWS + ["total"]:
        cells = []
        for row, terms in zip(band, noise):
            model = sum(row["terms"].values()) if name == "total" else row["terms"].get(name)
            measured = sum(terms.values()) if name == "total" else terms[name]
            diff = f"{100 * (model / measured - 1):+6.0f}%" if model is not None and measured > 0 else f"{'-':>7}"
            cells.append(f"{figure(model)} {figure(measured)}{diff}   ")
        lines.append(f"{LABELS.get(name, name):18}" + "".join(cells))
    lines.append(f"{'NF dB':18}" + "".join(
        f"{row['nf_db']:8.3f} {sizing.noise_figure_db(terms):8.3f}{'':10}" for row, terms in zip(band, noise)))
    return "".join(line.rstrip() + "\n" for line in lines)


def label(frequency):
    return f"{frequency / 1e9:g}g".replace(".", "p")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, OSError, ValueError) as error:
        print(f"abaxo.compare: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        log = run(folder, "compare", deck(header, [netlist], Path.cwd()))
        found = sections(log)
        op = require(found.get("op", {}), op_vectors(), "operating point")
        noise = [noise_terms(found.get(f"noise {frequency:g}", {})) for frequency in sizing.BAND]

        table = sizing.DeviceTable.load()
        values = design_point(op, table, corner, temperature)
        point_file = folder / "point.json"
        point_file.write_text(json.dumps(values, indent=1) + "\n")
        base, _ = sizing.derive_point(table, corner)
        point, placed = sizing.read_point(point_file, base)
        summary = sizing.results(point, None, placed)
    except (MeasurementError, sizing.SizingError) as error:
        print(f"abaxo.compare: {error}", file=sys.stderr)
        return 1

    text = table_text(summary["band"], noise, corner, temperature)
    with open(folder / "sizing_table.txt", "w") as out:
        out.write(text + "\n")
        sizing.print_report(summary, str(point_file), out=out)
    print(text, file=sys.stderr)

    for row, terms in zip(summary["band"], noise):
        print(f"nf_model_{label(row['frequency'])}_db = {row['nf_db']:.6g}")
        print(f"nf_noise_{label(row['frequency'])}_db = {sizing.noise_figure_db(terms):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
