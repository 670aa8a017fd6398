import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import stack  # noqa: E402

# a stacked M2 of 220 fingers at 72 mS: 5 rows of 22 units, 460 gate contacts, 220 cascode contacts, 6 m3 strips,
# 3 cascode rails
SIZE = dict(fingers=220, finger_width=2.5, length=0.15, rows=5, units=22, gm=0.072)


def budget(rails, licons=460, cascode_licons=220, strips=6, cascode_rails=3):
    return stack.gate_budget(**SIZE, licons=licons, cascode_licons=cascode_licons, rails=rails, strips=strips,
                             cascode_rails=cascode_rails)["m2"]


def test_fingers_and_contacts():
    terms = budget([(230, 430)])

    # 16.7 squares over twelve, and a 1.13 square stub at each end, 220 fingers in parallel
    assert terms["fingers"] == pytest.approx((48.2 * 2.5 / 0.15 / 12 + 48.2 * 0.17 / 0.15 / 2) / 220, rel=1e-6)
    assert terms["fingers"] == pytest.approx(0.4284, abs=1e-4)
    assert terms["contacts"] == pytest.approx(152 / 460 + 9.3 / 230, rel=1e-6)


def test_one_rail():
    # 22 feeds along a 39.97 um row: 1.82 um of 0.43 um m1 over twelve, one via1 and one via2 a feed
    rail = (0.125 * 39.97 / 22 / 0.43 / 12 + 4.5 + 3.41) / 22
    assert budget([(230, 430)])["rails"] == pytest.approx(rail, rel=1e-6)
    assert budget([(230, 430)])["rails"] == pytest.approx(0.3615, abs=1e-4)


def test_rails_share_the_heads():
    one = budget([(230, 430)])["rails"]
    assert budget([(115, 430), (115, 430)])["rails"] == pytest.approx(one / 2, rel=1e-6)

    # a wider rail serving more heads: the order of the list must not matter
    mixed = budget([(46, 430), (184, 1290)])["rails"]
    assert budget([(184, 1290), (46, 430)])["rails"] == pytest.approx(mixed, rel=1e-12)
    assert one / 2 < mixed < one


def test_straps():
    # m3 strips of 1.3 um over 39.97 um fed at one end, six in parallel, and the 2.1 um right strap over 20.86 um
    expected = 0.047 * 39.97 / 1.3 / 3 / 6 + 0.047 * 20.86 / 2.1 / 3
    assert budget([(230, 430)])["straps"] == pytest.approx(expected, rel=1e-6)
    assert budget([(230, 430)], strips=3)["straps"] > budget([(230, 430)])["straps"]


def test_missing_counts_fail():
    with pytest.raises(ValueError):
        budget([(230, 430)], licons=0)
    with pytest.raises(ValueError):
        budget([])
    with pytest.raises(ValueError):
        budget([(230, 430)], strips=0)


def test_printed_limit(capsys):
    terms = stack.gate_budget(**SIZE, licons=460, cascode_licons=220, rails=[(230, 430)], strips=6, cascode_rails=3)
    stack.print_budget(terms)
    lines = capsys.readouterr().out.splitlines()
    m2 = next(line for line in lines if line.split()[0] == "m2")
    m2c = next(line for line in lines if line.split()[0] == "m2c")
    assert m2.endswith("limit  1.39 ohm")
    assert m2c.endswith("no limit")
    total = sum(terms["m2"][key] for key in ("fingers", "contacts", "rails", "straps"))
    assert "total %5.2f ohm" % total in m2
