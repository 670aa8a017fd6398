import sys
from pathlib import Path

from abaxo.band import value_at
from abaxo.ngspice import FIXTURE, LEVELS, run, signoff_environment, typical_header
from abaxo.raw import MeasurementError, print_figures, read_vectors
from abaxo.sparam import db

BENCH = FIXTURE + """
.control
ac lin 5 0.9g 1.1g
write gain.raw v(in) v(out)
.endc
.end
"""


def decks(header, netlist, root):
    """The sample's deck at the sign-off header and the reference's at the typical corner without mismatch."""
    levels = "\n".join(f".include {root / level}" for level in LEVELS)
    headers = {"sample": header, "typical": typical_header()}
    return {name: f"abaxo spread {name}\n{text}\n.include {netlist}\n{levels}\n{BENCH}"
            for name, text in headers.items()}


def gain_1g(folder):
    vectors = read_vectors(Path(folder) / "gain.raw", ["frequency", "v(in)", "v(out)"])
    return float(value_at(vectors["frequency"], db(vectors["v(out)"] / vectors["v(in)"]), 1e9))


def figures(gain, typical):
    return {"gain_1g_db": gain, "gain_typ_1g_db": typical, "gain_dev_db": gain - typical}


def main():
    try:
        folder, header, netlist = signoff_environment()
    except MeasurementError as error:
        print(f"abaxo.spread: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        gains = {}
        for name, text in decks(header, netlist, Path.cwd()).items():
            run(folder / name, name, text)
            gains[name] = gain_1g(folder / name)
        print_figures(figures(gains["sample"], gains["typical"]))
    except MeasurementError as error:
        print(f"abaxo.spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
