import importlib.util

import pytest

from conftest import CASES, ROOT
from lean_bias.benches import BenchError

spec = importlib.util.spec_from_file_location("joined_cost", ROOT / "studies/joined_cost/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_counts_of_a_hand_netlist():
    counts = study.count_instances((CASES / "joined_cost_small.spice").read_text())
    assert counts == {"mos": 2, "npn13g2": 1, "rppd": 1, "cap_cmim": 1, "resistors": 2,
                      "capacitors": 3, "other": 0}


def test_missing_build_folder_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert study.main([str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "no signoff build folder" in capsys.readouterr().out
    assert not out.exists()


def test_ms_per_point():
    text = study.report("tran", 6.5, 1000, {"stepping": "none"})
    assert "tran_ms_per_point = 6.500" in text
    assert "tran_stepping = none" in text


def test_no_zero_time():
    with pytest.raises(BenchError):
        study.report("op", 0.0, 1, {})


def test_transient_of_n_points_with_klu():
    params = dict.fromkeys(("a_lo", "a_rf", "f_lo", "f_rf", "f_if", "dac_w", "dac_l",
                            "dac_ng"), 1.0)
    text = study.deck([".param vdd=3.3"], params, "tran", "klu", 2000)
    assert "\n.option klu\n" in text
    assert "\ntran 20p 40000p 0 20p\n" in text
