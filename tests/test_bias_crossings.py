import importlib.util

import pytest

from conftest import ROOT
from lean_bias import kit

SPEC = importlib.util.spec_from_file_location("bias_crossings",
                                              ROOT / "studies" / "bias_crossings" / "run.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

DECK = """* run at tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.temp 27
.include cells.spice
"""


def test_each_section_and_the_temperature_follow_the_crossing():
    point = kit.Corner("ff_hot", "ff", 85.0, 3.3, "bcs", "bcs", "bcs")
    out = crossings.retarget(DECK, point)
    for line in ("cornerMOSlv.lib mos_ff", "cornerMOShv.lib mos_ff", "cornerRES.lib res_bcs",
                 "cornerCAP.lib cap_bcs", "cornerHBT.lib hbt_bcs", "cornerDIO.lib dio_ff",
                 ".temp 85", ".include cells.spice"):
        assert line in out
    assert "_tt" not in out and "_typ" not in out


def test_a_deck_without_a_section_fails():
    point = kit.Corner("ss_cold", "ss", -40.0, 3.3, "wcs", "wcs", "wcs")
    with pytest.raises(ValueError, match="cornerHBT.lib"):
        crossings.retarget(DECK.replace(".lib /kit/models/cornerHBT.lib hbt_typ\n", ""), point)
    with pytest.raises(ValueError, match=r"\.temp"):
        crossings.retarget(DECK.replace(".temp 27\n", ""), point)


def test_a_missing_run_folder_fails(tmp_path):
    assert crossings.main([str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
