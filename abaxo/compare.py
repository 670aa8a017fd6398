import json
import math
import os
import sys
from pathlib import Path

from abaxo import operating_point, sizing
from abaxo.operating_point import CORE, RS
from abaxo.ngspice import run, signoff_environment
from abaxo.noise import BOLTZMANN, T0
from abaxo.raw import MeasurementError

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
    operating_point.require(values, ["onoise_spectrum", "inoise_spectrum"], "noise")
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
        folder, header, netlist = signoff_environment()
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"abaxo.compare: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        log = run(folder, "compare", operating_point.deck(header, [netlist], Path.cwd(), sizing.BAND))
        found = operating_point.sections(log)
        op = operating_point.require(found.get("op", {}), operating_point.op_vectors(), "operating point")
        noise = [noise_terms(found.get(f"noise {frequency:g}", {})) for frequency in sizing.BAND]

        table = sizing.DeviceTable.load()
        values = operating_point.design_point(op, table, corner, temperature, sizing.PAD)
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
