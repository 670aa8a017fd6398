import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from abaxo.iip3 import available_dbm
from abaxo.twotone import deck
from conftest import CASES, ROOT

HEADER = "* nokit tt\n.temp 27\n.param vdd=1.8\n"
FIXTURE = ["vdd vdd 0 {vdd}", "rsource gen port 50", "cblock port in 10n", "cpad in 0 200f",
           "xdut in out vdd 0 abaxo_lna", "cload out 0 250f"]
OPTIONS = ".options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear maxord=2"

# stands in for ngspice: marks each deck that it is given, and acts as FAKE_ACTION says for
# FAKE_DECK; every other deck waits for its sibling and then runs in ngspice, or sleeps
# when there is none to run
FAKE = """#!{python}
import os, sys, time
from pathlib import Path

deck = sys.argv[-1]
marks = Path(os.environ["FAKE_MARKS"])
(marks / f"{{deck}}.started").touch()
for _ in range(400):
    if len(list(marks.glob("*.started"))) == 2:
        break
    time.sleep(0.05)
else:
    (marks / f"{{deck}}.alone").touch()

if deck == os.environ.get("FAKE_DECK"):
    action = os.environ["FAKE_ACTION"]
    if action == "exit":
        print("doAnalyses: TRAN:  Timestep too small")
        sys.exit(1)
    if action == "error":
        print("Error: parameter 'amplitude' not found")
        sys.exit(0)
    if action == "silent":
        sys.exit(0)

real = os.environ.get("FAKE_NGSPICE")
if real:
    os.execv(real, [real, *sys.argv[1:]])
time.sleep(60)
(marks / f"{{deck}}.finished").touch()
"""


def parse(text):
    lines = text.splitlines()
    sources = {}
    for line in lines:
        match = re.fullmatch(r"(vtone[12]) (\S+) (\S+) dc 0 sin\(0 (\S+) (\d+)meg\)", line)
        if match:
            sources[match[1]] = (match[2], match[3], float(match[4]), float(match[5]) * 1e6)
    return lines, sources


@pytest.mark.parametrize("level, power", [("lo", -45.0), ("hi", -35.0)])
def test_deck_carries_its_level_and_the_fixture(tmp_path, level, power):
    netlist = tmp_path / "netlist.spice"
    lines, sources = parse(deck(level, HEADER, netlist, ROOT))

    assert lines[0].startswith("abaxo iip3")
    assert lines[1:4] == HEADER.splitlines()
    assert f".include {netlist}" in lines
    assert f".include {ROOT / 'cells/abaxo_lna.spice'}" in lines
    assert OPTIONS in lines
    for line in FIXTURE:
        assert line in lines, line

    # two tones in series from gen to ground, each at the level's open-circuit amplitude
    assert sources["vtone1"][:2] == ("gen", "mid") and sources["vtone2"][:2] == ("mid", "0")
    assert [sources[name][3] for name in ("vtone1", "vtone2")] == [850e6, 900e6]
    for name in ("vtone1", "vtone2"):
        assert available_dbm(sources[name][2]) == pytest.approx(power, abs=0.001)

    transient = [line for line in lines if line.startswith("tran ")]
    assert len(transient) == 1
    step, stop, start, limit = (float(word) for word in transient[0].split()[1:])
    assert (step, stop, start, limit) == pytest.approx((2e-12, 240e-9, 198e-9, 2e-12), rel=1e-9)
    assert f"write iip3_{level}.raw v(gen) v(out)" in lines
    assert not any(line.split()[0] in ("alterparam", "reset") for line in lines if line)


def test_decks_differ_only_in_level():
    netlist = ROOT / "build/netlist.spice"
    low, high = (deck(level, HEADER, netlist, ROOT).splitlines() for level in ("lo", "hi"))
    different = [(one, other) for one, other in zip(low, high) if one != other]
    assert len(low) == len(high)
    assert len(different) == 4
    assert all("sin(0 0.0035566 " in one and "sin(0 0.011247 " in other for one, other in different[1:3])


@pytest.fixture
def bench(tmp_path):
    """Run the bench with the two-tone case as its netlist, through the fake ngspice."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(0o755)
    marks = tmp_path / "marks"
    marks.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(HEADER)

    def run(remove=(), real=True, **changes):
        environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                           SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                           SIGNOFF_NETLIST=str(CASES / "twotone_core.spice"), FAKE_MARKS=str(marks))
        if real:
            environment["FAKE_NGSPICE"] = ngspice
        environment.update(changes)
        for name in remove:
            del environment[name]
        result = subprocess.run([sys.executable, "-m", "abaxo.twotone"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        return result, sorted(path.name for path in marks.iterdir())

    return run


def iip3_case(amplitude, a1=4.0, a3=-160.0):
    """IIP3 of twotone_core.spice in the bench's fixture: the weaker output tone against the stronger IM3."""
    first, second = 850e6, 900e6

    def drive(frequency):
        omega = 2 * np.pi * frequency
        source = 50 + 1 / (1j * omega * 10e-9)
        node = 1 / (1 / 50 + 1j * omega * 200e-15)
        return amplitude * node / (source + node) / (1 + 1j * frequency / 1e9)

    u1, u2 = drive(first), drive(second)
    tones = [a1 * u1 + a3 * (0.75 * abs(u1) ** 2 + 1.5 * abs(u2) ** 2) * u1,
             a1 * u2 + a3 * (0.75 * abs(u2) ** 2 + 1.5 * abs(u1) ** 2) * u2]
    products = [0.75 * a3 * u1 ** 2 * np.conj(u2), 0.75 * a3 * u2 ** 2 * np.conj(u1)]
    return available_dbm(amplitude) + 10 * np.log10(min(np.abs(tones)) / max(np.abs(products)))


def test_bench_runs_both_levels_at_once(bench, tmp_path):
    result, marks = bench()
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    # each level started while the other was running, in its own folder with one thread
    assert marks == ["iip3_hi.sp.started", "iip3_lo.sp.started"]
    for level in ("lo", "hi"):
        assert (tmp_path / "run" / level / f"iip3_{level}.raw").is_file()
        assert "set num_threads=1" in (tmp_path / "run" / level / ".spiceinit").read_text()

    low, high = iip3_case(3.5566e-3), iip3_case(11.247e-3)
    assert printed["iip3_lo_dbm"] == pytest.approx(low, abs=0.02)
    assert printed["iip3_hi_dbm"] == pytest.approx(high, abs=0.02)
    assert printed["iip3_dbm"] == min(printed["iip3_lo_dbm"], printed["iip3_hi_dbm"])
    assert printed["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert printed["im3_above_empty_bins_db"] > 40


@pytest.mark.parametrize("action", ["exit", "error"])
@pytest.mark.parametrize("level", ["lo", "hi"])
def test_failing_run_of_either_level_fails(bench, level, action):
    # the other level sleeps in place of a run, and must be stopped rather than waited for
    result, marks = bench(real=False, FAKE_DECK=f"iip3_{level}.sp", FAKE_ACTION=action)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"iip3_{level}.sp: ngspice failed" in result.stderr
    assert marks == ["iip3_hi.sp.started", "iip3_lo.sp.started"]


@pytest.mark.parametrize("level", ["lo", "hi"])
def test_run_that_writes_no_raw_fails(bench, level):
    result, _ = bench(FAKE_DECK=f"iip3_{level}.sp", FAKE_ACTION="silent")
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"iip3_{level}.raw: no such raw file" in result.stderr


@pytest.mark.parametrize("remove, changes", [
    (["SIGNOFF_DIR"], {}),
    (["SIGNOFF_HEADER"], {}),
    (["SIGNOFF_NETLIST"], {}),
    ([], {"SIGNOFF_HEADER": "/nonexistent/header.spice"}),
    ([], {"SIGNOFF_NETLIST": "/nonexistent/netlist.spice"}),
])
def test_missing_environment_fails(bench, remove, changes):
    result, marks = bench(remove=remove, **changes)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sign-off environment incomplete" in result.stderr
    assert marks == []
