import os
import sys
from pathlib import Path

from abaxo.band import value_at
from abaxo.ngspice import FIXTURE, LEVELS, run, typical_header
from abaxo.raw import MeasurementError, read_vectors
from abaxo.sparam import db

BENCH = FIXTURE + """
.control
ac lin 5 0.9g 1.1g
write gain.raw v(in) v(out)
.endc
.end
"""


def gain_1g(folder, name, header, netlist, root):
    levels = "\n".join(f".include {root / level}" for level in LEVELS)
    run(folder, name, f"abaxo spread {name}\n{header}\n.include {netlist}\n{levels}\n{BENCH}")
    vectors = read_vectors(Path(folder) / "gain.raw", ["frequency", "v(in)", "v(out)"])
    return float(value_at(vectors["frequency"], db(vectors["v(out)"] / vectors["v(in)"]), 1e9))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError) as error:
        print(f"abaxo.spread: sign-off environment incomplete ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()

    # the reference is the same netlist at the typical corner without mismatch
    try:
        gain = gain_1g(folder / "sample", "sample", header, netlist, root)
        typical = gain_1g(folder / "typical", "typical", typical_header(), netlist, root)
    except MeasurementError as error:
        print(f"abaxo.spread: {error}", file=sys.stderr)
        return 1

    print(f"gain_1g_db = {gain:.6g}")
    print(f"gain_typ_1g_db = {typical:.6g}")
    print(f"gain_dev_db = {gain - typical:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
