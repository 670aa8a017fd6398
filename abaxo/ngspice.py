import os
import subprocess
import time
from pathlib import Path

from abaxo.raw import MeasurementError

POLL = 0.5
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# signoff's netlist holds the listed cells, so a bench adds only the levels above them. The
# sizing script runs without signoff and includes every block itself.
LEVELS = ["cells/abaxo_lna.spice"]
BLOCKS = ["cells/lna_match.spice", "cells/lna_cancel.spice", "cells/lna_gatebias.spice", "cells/lna_buffer.spice",
          "cells/lna_bias.spice", "cells/abaxo_core.spice"]

# the ac bench's fixture: 50 ohm source, off-chip DC block, pad, mixer load
FIXTURE = """
vdd vdd 0 {vdd}
vgen gen 0 dc 0 ac 1
rsource gen port 50 noisy=0
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f
"""


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"


def typical_header(vdd=1.8, temp=27):
    """The kit's tt section as plain lines, so ngspice skips the slow .lib parse."""
    library = kit_library()
    if not library.is_file():
        raise MeasurementError(f"{library}: kit library not found")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", "tt"]:
            inside = True
        elif words[:2] == [".endl", "tt"]:
            break
        elif inside and words and words[0] == ".include":
            lines.append(f".include {library.parent / words[1]}")
        elif inside and words and words[0] == ".param":
            lines.append(line)
    if not inside or not lines:
        raise MeasurementError(f"{library}: no tt section")
    return "\n".join(["* typical corner, no mismatch", *lines, f".temp {temp}", f".param vdd={vdd}"])


def prepare(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def check(deck, returncode, log):
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if returncode != 0 or failed:
        raise MeasurementError(f"{deck}: ngspice failed ({returncode}): {'; '.join(failed[:3])}")


def signoff_environment():
    """Run folder, corner header text and netlist that signoff hands a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError) as error:
        raise MeasurementError(str(error)) from error
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    return folder, header, netlist


def run(folder, name, text):
    """Write NAME.sp into folder, run it, and fail on any ngspice error."""
    deck = prepare(folder, name, text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / f"{name}.log").write_text(log)
    check(deck, result.returncode, log)
    return log


def run_together(runs):
    """Run each (folder, name, text) as its own ngspice process, all at once, and fail on any ngspice error.

    The first failure stops the runs still going, because the bench would discard their results.
    """
    decks = [prepare(folder, name, text) for folder, name, text in runs]
    processes = []
    try:
        for deck in decks:
            with open(deck.with_suffix(".log"), "w") as log:
                try:
                    processes.append(subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                      stdout=log, stderr=subprocess.STDOUT))
                except OSError as error:
                    raise MeasurementError(f"{deck}: ngspice did not start ({error})") from error

        running = dict(zip(decks, processes))
        while running:
            for deck, process in list(running.items()):
                if process.poll() is None:
                    continue
                del running[deck]
                check(deck, process.returncode, deck.with_suffix(".log").read_text())
            if running:
                time.sleep(POLL)
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
            process.wait()
    return [deck.with_suffix(".log").read_text() for deck in decks]
