import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from budget import gate_ohms, head_ohms, head_share  # noqa: E402

HEAD = {"licon": 10, "mcon": 10, "via1": 10, "via2": 10, "via3": 10}


def test_head_counts_every_cut():
    assert head_ohms(HEAD) == pytest.approx(15.2 + 0.93 + 0.45 + 0.341 + 0.341)


def test_head_halves_with_twice_the_contacts():
    doubled = dict(HEAD, licon=20)
    assert head_ohms(HEAD) - head_ohms(doubled) == pytest.approx(7.6)


def test_head_share_adds_both_ends():
    other = dict(HEAD, via2=1)
    share = head_share(100.0, [HEAD, other])
    assert share == pytest.approx((2 * head_ohms(HEAD) + 3.41 - 0.341) / 100.0)
    assert head_share(100.0, [other, HEAD]) == pytest.approx(share)


def test_head_without_a_layer_fails():
    with pytest.raises(ValueError):
        head_ohms({"licon": 10, "mcon": 10, "via1": 10, "via2": 10})
    with pytest.raises(ValueError):
        head_ohms(dict(HEAD, via3=0))


def test_head_with_an_unknown_layer_fails():
    with pytest.raises(ValueError):
        head_ohms(dict(HEAD, via4=4))


def test_share_of_no_body_fails():
    with pytest.raises(ValueError):
        head_share(0.0, [HEAD, HEAD])


def test_gate_of_m2_fingers():
    poly, contacts, rails = gate_ohms(2.5, 0.15, 220, 568, 100.0, 0.23, 10)
    assert poly == pytest.approx(48.2 * 2.5 / 0.15 / 12 / 220)
    assert contacts == pytest.approx(152.0 / 568)
    assert rails == pytest.approx(0.125 * 10.0 / 0.23 / 12 / 10 / 2)
