"""lean_bias.benches: deck parameters against the sizing record, and run-log readers."""
import pytest

from lean_bias import sizing
from lean_bias.benches import BenchError, check_bias, data_rows, deck_params, ms_per_point, number
from conftest import ROOT


def test_numbers_with_suffixes():
    assert number("2.0m") == pytest.approx(2e-3)
    assert number("1.0Meg") == pytest.approx(1e6)
    assert number("2.401G") == pytest.approx(2.401e9)
    assert number("20n") == pytest.approx(2e-8)
    with pytest.raises(BenchError):
        number("two")


def test_core_gain_deck_bias_is_the_records():
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    params = check_bias((ROOT / "benches/core_gain.sp").read_text(), rec)
    assert params["vb_lo"] == pytest.approx(rec.bias["vb_lo_v"])
    assert params["i_tail"] == pytest.approx(2.0e-3)


def deck(tail):
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    return ".param vb_lo = %r\n.param vb_rf = %r\n.param i_tail = %s\n" % (
        rec.bias["vb_lo_v"], rec.bias["vb_rf_v"], tail)


def test_tail_just_inside_and_just_past():
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    check_bias(deck("2.000000001m"), rec)            # 0.5e-9 relative: equal
    with pytest.raises(BenchError, match="i_tail"):
        check_bias(deck("2.000000004m"), rec)        # 2e-9 relative: differs
    with pytest.raises(BenchError, match="i_tail"):
        check_bias(deck("1.999999996m"), rec)


def test_missing_and_garbled_params_fail():
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    with pytest.raises(BenchError, match="vb_rf is missing"):
        check_bias(".param vb_lo = %r\n.param i_tail = 2m\n" % rec.bias["vb_lo_v"], rec)
    with pytest.raises(BenchError, match="line 1"):
        deck_params(".param vb_lo = 2,4\n")
    with pytest.raises(BenchError, match="twice"):
        deck_params(".param a = 1\n.param a = 2\n")


def test_data_rows():
    assert data_rows("x\nNo. of Data Rows : 10008\n") == 10008
    for bad in ("", "No. of Data Rows : 0\n", "No. of Data Rows : 5\nNo. of Data Rows : 6\n"):
        with pytest.raises(BenchError):
            data_rows(bad)


def test_ms_per_point():
    assert ms_per_point(3.0, 10000) == pytest.approx(0.3)
    with pytest.raises(BenchError):
        ms_per_point(3.0, 0)
