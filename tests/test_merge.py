import subprocess
import sys

import pytest

from abaxo import merge
from conftest import CASES, ROOT

SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps", "m", "mult")


def instances(text):
    """MOS instances of a netlist by name: their nets, model and sizes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], words[5], {key: merge.spice_number(value) for key, value in sizes.items()})
    return found


def mirrored(text):
    """Each nfet finger written with its drain and source exchanged, areas and perimeters with them."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if "nfet" in line and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words[6:])
            sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
            words = [words[0], words[3], words[2], words[1], *words[4:6], *(f"{k}={v}" for k, v in sizes.items())]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def merged_case(name):
    return merge.merge((CASES / name).read_text(), name)


def test_fingers_on_the_same_nets_merge_into_one_finger_repeated():
    text, fingers, count = merged_case("merge_fingers.spice")
    devices = instances(text)
    assert (fingers, count) == (5, 2)
    assert set(devices) == {"X0", "X3"}

    nets, model, sizes = devices["X0"]
    assert nets == ["d", "g", "vss", "vss"]
    assert model == "sky130_fd_pr__nfet_01v8"
    expected = {"w": 2, "l": 0.15, "nf": 1, "ad": 0.45, "as": 0.225, "pd": 2.475, "ps": 263.7, "m": 4, "mult": 4}
    assert set(sizes) == set(SIZES)
    for key, value in expected.items():
        assert sizes[key] == pytest.approx(value, rel=1e-9), key

    # the copies hold the fingers' whole width, junctions and mismatch area
    assert sizes["w"] * sizes["m"] == pytest.approx(8)
    assert sizes["ad"] * sizes["m"] == pytest.approx(1.8)
    assert sizes["ps"] * sizes["m"] == pytest.approx(1054.8)
    assert sizes["mult"] == sizes["m"]

    nets, model, sizes = devices["X3"]
    assert nets == ["vdd", "g", "d", "vdd"]
    assert model == "sky130_fd_pr__pfet_01v8"
    expected = {"w": 5, "l": 0.3, "nf": 1, "ad": 0.725, "as": 0.725, "pd": 5.29, "ps": 5.29, "m": 2, "mult": 2}
    for key, value in expected.items():
        assert sizes[key] == pytest.approx(value, rel=1e-9), key


def test_a_finger_written_source_first_brings_its_areas_to_the_other_side():
    case = (CASES / "merge_fingers.spice").read_text()
    swapped = case.replace("X1 vss g d vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.7 ps=3.6",
                           "X1 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=3.6 as=0.4 ps=2.6")
    assert swapped != case
    first = instances(merge.merge(case)[0])["X0"]
    second = instances(merge.merge(swapped)[0])["X0"]
    assert first == second

    # the same fingers written from the other side give the same device with drain and source exchanged
    nets, _, sizes = instances(merge.merge(mirrored(case))[0])["X0"]
    assert nets == ["vss", "g", "d", "vss"]
    assert sizes["ad"] == pytest.approx((0.3 + 0.4 + 0.2) / 4)
    assert sizes["as"] == pytest.approx((0.5 + 0.7 + 0.6) / 4)
    assert sizes["pd"] == pytest.approx((2.2 + 2.6 + 1050) / 4)
    assert sizes["ps"] == pytest.approx((3.1 + 3.6 + 3.2) / 4)


def test_every_other_line_passes_through_in_order():
    case = (CASES / "merge_fingers.spice").read_text().splitlines()
    text, _, _ = merged_case("merge_fingers.spice")
    kept = [line for line in case if not ("fet" in line and line.startswith("X"))]
    passed = [line for line in text.splitlines() if not ("fet" in line and line.startswith("X"))]
    assert passed == kept
    lines = text.splitlines()
    assert lines.index("X0 d g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.45 as=0.225 pd=2.475 ps=263.7 m=4 mult=4") \
        < lines.index("Cw0 d g 1.5e-15")


def test_fingers_that_differ_in_a_net_length_finger_width_or_model_stay_apart():
    case = (CASES / "merge_apart.spice").read_text()
    text, fingers, count = merged_case("merge_apart.spice")
    assert (fingers, count) == (9, 9)
    before, after = instances(case), instances(text)
    assert set(after) == set(before)
    for name, (nets, model, sizes) in before.items():
        assert after[name][:2] == (nets, model), name
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            assert after[name][2][key] == pytest.approx(sizes[key]), (name, key)
        assert after[name][2]["nf"] == sizes.get("nf", 1), name


def test_fingers_of_separate_subcircuits_stay_apart():
    one = "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15"
    text = f".subckt first d g s b\n{one}\n.ends\n.subckt second d g s b\n{one.replace('X0', 'X1')}\n.ends\n"
    assert merge.merge(text)[1:] == (2, 2)


GARBLED = {
    "not_a_number": "X9 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.3 ps=2.2 w=2x l=0.15",
    "no_value": "X9 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd 3.1 as=0.3 ps=2.2 w=2 l=0.15",
    "missing_area": "X9 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.3 w=2 l=0.15",
    "three_nets": "X9 d g vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.3 ps=2.2 w=2 l=0.15",
    "multiplier": "X9 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.3 ps=2.2 w=2 l=0.15 m=2",
    "half_finger": "X9 d g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.3 ps=2.2 w=2 l=0.15 nf=1.5",
    "unknown_element": "Q9 d g vss sky130_fd_pr__npn_05v5_W1p00L1p00",
    "bare_capacitor": "Cw9 d",
    "nested_subcircuit": ".subckt inner a b",
    "stray_ends": ".ends pair\n.ends pair",
    "early_continuation": None,
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_a_line_that_cannot_be_parsed_fails(name):
    case = (CASES / "merge_fingers.spice").read_text()
    if GARBLED[name] is None:
        text = "+ w=2\n" + case
    else:
        text = case.replace("Cw0 d g 1.5e-15", GARBLED[name])
    with pytest.raises(merge.MergeError):
        merge.merge(text)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("* abaxo_core\nCw0 a b 1e-15\n", "no subcircuit"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15\n", "outside a subcircuit"),
    (".subckt core a b\nCw0 a b 1e-15\n", "without .ends"),
])
def test_empty_or_incomplete_netlists_fail(text, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(text)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "abaxo.merge", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged" / "pair.spice"
    result = run(CASES / "merge_fingers.spice", target)
    assert result.returncode == 0, result.stderr
    assert "5 MOS fingers in 2 instances" in result.stdout
    assert set(instances(target.read_text())) == {"X0", "X3"}


@pytest.mark.parametrize("content, message", [(None, "cannot read"), ("", "empty"),
                                              ("* title only\n", "no subcircuit")])
def test_command_fails_on_a_missing_or_empty_input_and_leaves_no_output(tmp_path, content, message):
    source = tmp_path / "magic.spice"
    if content is not None:
        source.write_text(content)
    target = tmp_path / "merged.spice"
    target.write_text("* an older merged netlist\n")
    result = run(source, target)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


def test_command_fails_on_a_garbled_line(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text((CASES / "merge_fingers.spice").read_text().replace("w=4 l=0.15 nf=2", "w=4 l=0.15 nf=two"))
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "magic.spice:5" in result.stderr
