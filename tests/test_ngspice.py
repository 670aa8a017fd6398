import pytest

from abaxo.ngspice import run
from abaxo.raw import MeasurementError
from conftest import CASES

DECK = (CASES / "alterparam_missing.sp").read_text()


def test_an_error_in_the_control_block_fails_the_run(simulate, tmp_path):
    # ngspice exits 0 on this deck, so only its log shows the error
    simulate("alterparam_missing.sp")
    with pytest.raises(MeasurementError, match="parameter 'rmissing' not found"):
        run(tmp_path / "run", "alter", DECK)

    # and it ran on at the old value
    assert "i(v1) = -1.00000e-03" in (tmp_path / "run" / "alter.log").read_text()


def test_the_same_deck_without_the_error_runs(tmp_path):
    log = run(tmp_path / "run", "alter", DECK.replace("rmissing", "rload"))
    assert "i(v1) = -5.00000e-04" in log
