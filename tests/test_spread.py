from pathlib import Path

import pytest

from abaxo import ngspice
from abaxo.ngspice import typical_header
from abaxo.raw import MeasurementError
from abaxo.spread import decks, figures
from conftest import ROOT

SAMPLE_HEADER = "* ss_hot sample 7\n.param MC_MM_SWITCH=1\n.temp 100\n.param vdd=1.62"

# a kit library with the mismatch section ahead of the typical one
LIBRARY = """* kit
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt_mm.spice
.endl tt_mm
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
* models
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.endl tt
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.endl ss
"""


@pytest.mark.parametrize("sample, typical, deviation", [(20.4, 20.0, 0.4), (19.25, 20.0, -0.75)])
def test_deviation_is_the_sample_less_the_typical_gain(sample, typical, deviation):
    assert figures(sample, typical) == pytest.approx(
        {"gain_1g_db": sample, "gain_typ_1g_db": typical, "gain_dev_db": deviation}, rel=1e-12)


def test_reference_deck_takes_the_typical_header_and_the_same_netlist():
    netlist = Path("/runs/spread/tt_sample_7/cells.spice")
    texts = decks(SAMPLE_HEADER, netlist, ROOT)
    assert set(texts) == {"sample", "typical"}
    assert SAMPLE_HEADER in texts["sample"]
    assert typical_header() in texts["typical"]
    assert "MC_MM_SWITCH=1" not in texts["typical"]
    for text in texts.values():
        assert f".include {netlist}\n" in text
        assert f".include {ROOT / 'cells/abaxo_lna.spice'}\n" in text
        assert "write gain.raw v(in) v(out)" in text


def test_typical_header_is_the_kits_tt_section_at_27_c_and_1v8(tmp_path, monkeypatch):
    library = tmp_path / "combined" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text(LIBRARY)
    monkeypatch.setattr(ngspice, "kit_library", lambda: library)
    folder = library.parent
    assert typical_header().splitlines() == [
        "* typical corner, no mismatch",
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        f".include {folder / 'continuous/parameters_fet_tt.spice'}",
        f".include {folder / 'continuous/models_fet.spice'}",
        ".temp 27",
        ".param vdd=1.8",
    ]


def test_typical_header_of_the_installed_kit_has_no_mismatch():
    lines = typical_header().splitlines()
    assert ".param MC_MM_SWITCH=0" in lines
    assert ".param MC_PR_SWITCH=0" in lines
    assert any(line.endswith("/continuous/parameters_fet_tt.spice") for line in lines)
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]


@pytest.mark.parametrize("text", [None, "* kit\n.lib ss\n.param MC_MM_SWITCH=0\n.endl ss\n"])
def test_kit_without_a_tt_section_fails(tmp_path, monkeypatch, text):
    library = tmp_path / "sky130.lib.spice"
    if text is not None:
        library.write_text(text)
    monkeypatch.setattr(ngspice, "kit_library", lambda: library)
    with pytest.raises(MeasurementError):
        typical_header()
