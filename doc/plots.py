import csv
import json
import re
import sys
import tomllib
from datetime import datetime
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator

from abaxo.noise import noise_figure_db
from abaxo.raw import MeasurementError, read_vectors
from abaxo.sparam import db, port_reflection

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "abaxo"
LIMITS = ROOT / "signoff" / "abaxo.limits.toml"
DOC = ROOT / "doc"

RS = 50.0
CORNERS = {
    "tt": ("black", "-"),
    "ss_cold": ("tab:blue", "--"),
    "ss_hot": ("tab:red", "-."),
    "ff_cold": ("tab:green", ":"),
}
BAND_GHZ = (0.4, 1.6)
SPAN_GHZ = (0.2, 5.0)
TICKS_GHZ = [0.2, 0.4, 1, 1.6, 3, 5]
TWO_TONE_GHZ = 0.875
DPI = 100

# the model bench prints one figure a frequency, named iip3_<GHz>g_dbm with p for the point (iip3_0p4g_dbm)
MODEL_FIGURE = re.compile(r"^iip3_(\d+(?:p\d+)?)g_dbm$")


class PlotError(Exception):
    pass


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def describe(run):
    report = run / "report.json"
    if not report.is_file():
        raise PlotError(f"{shown(report)}: no such file")
    try:
        content = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{shown(report)}: unreadable ({error})") from error
    stamp = datetime.fromtimestamp(report.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    return (f"{shown(run)}, report.json of {stamp}, "
            f"verdict {content.get('verdict')}, signoff {content.get('version')}")


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    table = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                table[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise PlotError(f"{shown(path)}: line {number} unreadable ({error})") from error
    return table, path


def figure(values, row, corner):
    table, path = values
    if (row, corner) not in table:
        raise PlotError(f"{shown(path)}: no figure {row} at {corner}")
    return table[(row, corner)]


def read_limits():
    with LIMITS.open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row.get("min", row.get("max")) for row in rows}


def frequency_axis(axes, label):
    axes.set_xscale("log")
    axes.set_xlim(*SPAN_GHZ)
    axes.xaxis.set_major_locator(FixedLocator(TICKS_GHZ))
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(label)
    axes.grid(True, color="0.85", linewidth=0.5)


def limit_line(axes, value):
    axes.axhline(value, color="0.3", linewidth=0.8, linestyle=(0, (6, 3)))


def gain_and_s11(values, limits):
    chart, (gain_axes, s11_axes) = plt.subplots(1, 2, figsize=(8, 3.2))
    names = ["frequency", "v(gen)", "v(port)", "v(in)", "v(out)"]

    for corner, (color, style) in CORNERS.items():
        vectors = read_vectors(RUN / "spec" / "ac" / corner / "ac.raw", names)
        gain = db(vectors["v(out)"] / vectors["v(in)"])
        reflection = port_reflection(vectors["frequency"], vectors["v(gen)"], vectors["v(port)"], RS)
        lowest = figure(values, "gain", corner)
        highest = figure(values, "s11", corner)
        gain_axes.plot(vectors["frequency"] / 1e9, gain, color=color, linestyle=style, linewidth=1.2,
                       label=f"{corner}, lowest {lowest:.2f} dB")
        s11_axes.plot(reflection.f / 1e9, db(reflection.s[:, 0, 0]), color=color, linestyle=style,
                      linewidth=1.2, label=f"{corner}, highest {highest:.2f} dB")

    frequency_axis(gain_axes, "Gain, pad to output (dB)")
    limit_line(gain_axes, limits["gain"])
    gain_axes.set_ylim(8, 24)
    frequency_axis(s11_axes, "S11 (dB)")
    limit_line(s11_axes, limits["s11"])
    s11_axes.set_ylim(-30, 0)
    gain_axes.legend(fontsize=7, loc="lower left")
    s11_axes.legend(fontsize=7, loc="upper left")
    return chart


def noise(values, limits):
    chart, axes = plt.subplots(figsize=(5.6, 3.3))

    for corner, (color, style) in CORNERS.items():
        vectors = read_vectors(RUN / "spec" / "noise" / corner / "noise.raw", ["frequency", "inoise_spectrum"])
        highest = figure(values, "nf", corner)
        axes.plot(vectors["frequency"] / 1e9, noise_figure_db(vectors["inoise_spectrum"], RS), color=color,
                  linestyle=style, linewidth=1.2, label=f"{corner}, highest {highest:.2f} dB")

    frequency_axis(axes, "Noise figure (dB)")
    limit_line(axes, limits["nf"])
    axes.set_ylim(0, 8)
    axes.legend(fontsize=7, loc="upper left")
    return chart


def model_points(corner):
    log = RUN / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise PlotError(f"{shown(log)}: no such file, so the model bench has not run at {corner}")
    points = []
    for line in log.read_text().splitlines():
        name, _, value = line.partition("=")
        match = MODEL_FIGURE.match(name.strip())
        if match:
            try:
                points.append((float(match.group(1).replace("p", ".")), float(value)))
            except ValueError as error:
                raise PlotError(f"{shown(log)}: figure {name.strip()} unreadable ({error})") from error
    if len(points) < 2:
        raise PlotError(f"{shown(log)}: fewer than two iip3_<GHz>g_dbm figures")
    return sorted(points)


def model_iip3(values, limits):
    curves = {}
    for corner in CORNERS:
        try:
            lowest = figure(values, "model_iip3_band", corner)
        except PlotError as error:
            raise PlotError(f"{error}, the row of model.iip3_band_min_dbm, which the model bench prints") from error
        curves[corner] = (model_points(corner), lowest, figure(values, "iip3", corner))

    chart, axes = plt.subplots(figsize=(5.6, 3.3))
    for corner, (color, style) in CORNERS.items():
        points, lowest, transistors = curves[corner]
        axes.plot([point[0] for point in points], [point[1] for point in points], color=color, linestyle=style,
                  linewidth=1.2, label=f"{corner} model, lowest {lowest:.2f} dBm")
        axes.plot([TWO_TONE_GHZ], [transistors], color=color, marker="o", markersize=5, linestyle="none",
                  label=f"{corner} transistors, {transistors:.2f} dBm")

    axes.set_xlim(*BAND_GHZ)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.grid(True, color="0.85", linewidth=0.5)
    limit_line(axes, limits["model_iip3_band"])
    axes.legend(fontsize=6, ncol=2, loc="best")
    return chart


PLOTS = [("gain_s11.png", gain_and_s11), ("noise_figure.png", noise), ("model_iip3.png", model_iip3)]


def main():
    try:
        source = describe(RUN)
        values = read_values(RUN)
        limits = read_limits()
    except (PlotError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1
    print(f"read {source}")

    failed = []
    for name, plot in PLOTS:
        try:
            chart = plot(values, limits)
        except (PlotError, MeasurementError) as error:
            print(f"doc/plots.py: {name} not made: {error}", file=sys.stderr)
            failed.append(name)
            continue
        chart.tight_layout()
        path = DOC / name
        chart.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py (make plots)", "Source": source})
        plt.close(chart)
        print(f"wrote {shown(path)} ({path.stat().st_size} bytes)")

    if failed:
        print(f"doc/plots.py: {len(failed)} of {len(PLOTS)} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
