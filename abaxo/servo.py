import re
import sys
from pathlib import Path

import numpy as np

from abaxo.ngspice import LEVELS, run, signoff_environment
from abaxo.raw import MeasurementError, print_figures, read_vectors

# probes of the loop, on global nodes so that the deck reads them whether the core is the schematic
# hierarchy or the flat extracted netlist
PROBES = ".global loop_s loop_drive_probe loop_error"

FIXTURE = """
vdd vdd 0 {vdd}
rsource 0 port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f
"""

CONTROL = """
.control
op
echo "servo_error_v = $&v(loop_error)"
ac dec 20 1k 1g
write loop.raw v(loop_s) v(loop_drive_probe)
.endc
.end
"""


def inject(netlist):
    """The netlist with a 1 V AC source in series with the sense resistor, at its end on s.

    The sense resistor is the one res_high_po between s and sn (schematic) or xcancel_sn (extracted). s is a
    low impedance and the pair's gate a high one, so the voltage ratio across the source is the loop gain.
    """
    lines = netlist.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if len(words) < 4 or not words[0][0] in "xXrR" or "res_high_po" not in line:
            continue
        nets = words[1:3]
        if "s" in nets and ("sn" in nets or "xcancel_sn" in nets):
            found.append((index, words))
    if len(found) != 1:
        raise MeasurementError(f"the netlist holds {len(found)} sense resistors between s and sn, not one")

    index, words = found[0]
    replica = "vr3" if "sn" in words[1:3] else "xcancel_vr3"
    scope = subcircuit(lines, index)
    if not any(replica in line.split("$")[0].split() for line in scope):
        raise MeasurementError(f"no net {replica} beside the sense resistor")
    words[words.index("s", 1)] = "loop_drive"
    added = [" ".join(words),
             "vloop loop_drive s dc 0 ac 1",
             "eloop_s loop_s 0 s 0 1",
             "eloop_drive loop_drive_probe 0 loop_drive 0 1",
             f"eloop_error loop_error 0 s {replica} 1"]
    return "\n".join(lines[:index] + added + lines[index + 1:]) + "\n"


def subcircuit(lines, index):
    start = max((number for number in range(index) if lines[number].lower().startswith(".subckt")), default=0)
    ends = [number for number in range(index, len(lines)) if lines[number].lower().startswith(".ends")]
    return lines[start:ends[0] if ends else len(lines)]


def servo_error(log):
    """s less the replica level, in volts, from the deck's echo."""
    values = re.findall(r"^servo_error_v = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise MeasurementError(f"the log holds {len(values)} servo error lines, not one")
    try:
        return float(values[0])
    except ValueError as error:
        raise MeasurementError(f"servo error unreadable: {values[0]}") from error


def margins(frequency, s, drive):
    """Loop gain at the lowest frequency, unity-gain frequency and phase margin of T = -v(s)/v(drive)."""
    loop = -np.asarray(s) / np.asarray(drive)
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise MeasurementError(f"loop gain {magnitude[0]:.2f} dB at {frequency[0]:g} Hz, no loop to judge")
    if abs(phase[0]) > 45:
        raise MeasurementError(f"loop phase {phase[0]:.1f} degrees at {frequency[0]:g} Hz: not negative feedback")

    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise MeasurementError(f"loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    cross = below[0]
    if np.any(magnitude[cross:] >= 0):
        again = frequency[cross:][magnitude[cross:] >= 0][0]
        raise MeasurementError(f"loop gain rises above 0 dB again at {again:g} Hz")

    # crossing interpolated in log frequency
    share = magnitude[cross - 1] / (magnitude[cross - 1] - magnitude[cross])
    logs = np.log10(frequency[cross - 1:cross + 1])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    phase_unity = phase[cross - 1] + share * (phase[cross] - phase[cross - 1])
    return {"loop_gain_db": float(magnitude[0]), "unity_mhz": float(unity / 1e6),
            "phase_margin_deg": float(180 + phase_unity)}


def main():
    try:
        folder, header, netlist = signoff_environment()
    except MeasurementError as error:
        print(f"abaxo.servo: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        copy = folder / "loop_netlist.spice"
        copy.write_text(inject(netlist.read_text()))
        levels = "\n".join(f".include {Path.cwd() / level}" for level in LEVELS)
        text = f"abaxo servo loop\n{header}\n{PROBES}\n.include {copy}\n{levels}\n{FIXTURE}{CONTROL}"
        log = run(folder / "loop", "loop", text)
        vectors = read_vectors(folder / "loop" / "loop.raw", ["frequency", "v(loop_s)", "v(loop_drive_probe)"])
        figures = margins(vectors["frequency"], vectors["v(loop_s)"], vectors["v(loop_drive_probe)"])
        figures["servo_error_mv"] = servo_error(log) * 1e3
        print_figures(figures)
    except MeasurementError as error:
        print(f"abaxo.servo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
