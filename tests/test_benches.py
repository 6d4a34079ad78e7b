"""lean_bias.benches: deck parameters against the sizing record, and run-log readers."""
import pytest

from lean_bias import sizing, spec
from lean_bias.benches import (BIAS_BEGIN, BIAS_END, BenchError, bias_block, check_bias,
                               data_rows, deck_params, instantiates, ms_per_point, number,
                               set_bias)
from conftest import ROOT

SPEC = ROOT / "specs/rx_mixer_2g4.yaml"
BLOCK = bias_block({"vb_lo": "2.5", "a_lo": "0.25"}, "specs/other.yaml")


def test_numbers_with_suffixes():
    assert number("2.0m") == pytest.approx(2e-3)
    assert number("1.0Meg") == pytest.approx(1e6)
    assert number("2.401G") == pytest.approx(2.401e9)
    assert number("20n") == pytest.approx(2e-8)
    with pytest.raises(BenchError):
        number("two")


@pytest.mark.parametrize("name", ["core_gain", "core_balance"])
def test_deck_bias_is_the_records(name):
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    the_spec = spec.load(SPEC)
    params = check_bias((ROOT / "benches" / (name + ".sp")).read_text(), rec)
    assert params["vb_lo"] == pytest.approx(rec.bias["vb_lo_v"])
    assert params["i_tail"] == pytest.approx(the_spec["core.tail_ma"] * 1e-3)
    assert params["a_lo"] == the_spec["signals.lo_peak_v"]


def deck(tail, a_lo=None):
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    a_lo = rec.bias["lo_peak_v"] if a_lo is None else a_lo
    return ".param vb_lo = %r\n.param vb_rf = %r\n.param i_tail = %s\n.param a_lo = %r\n" % (
        rec.bias["vb_lo_v"], rec.bias["vb_rf_v"], tail, a_lo)


def test_tail_just_inside_and_just_past():
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    check_bias(deck("2.000000001m"), rec)            # 0.5e-9 relative: equal
    with pytest.raises(BenchError, match="i_tail"):
        check_bias(deck("2.000000004m"), rec)        # 2e-9 relative: differs
    with pytest.raises(BenchError, match="i_tail"):
        check_bias(deck("1.999999996m"), rec)


def test_lo_amplitude_just_inside_and_just_past():
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    lo = spec.load(SPEC)["signals.lo_peak_v"]
    assert rec.bias["lo_peak_v"] == lo
    check_bias(deck("2.0m", lo * (1 + 0.5e-9)), rec)
    for off in (2e-9, -2e-9):
        with pytest.raises(BenchError, match="a_lo"):
            check_bias(deck("2.0m", lo * (1 + off)), rec)


def test_missing_and_garbled_params_fail():
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    with pytest.raises(BenchError, match="vb_rf is missing"):
        check_bias(".param vb_lo = %r\n.param i_tail = 2m\n" % rec.bias["vb_lo_v"], rec)
    without_lo = "".join(line for line in deck("2.0m").splitlines(True) if "a_lo" not in line)
    with pytest.raises(BenchError, match="a_lo is missing"):
        check_bias(without_lo, rec)
    with pytest.raises(BenchError, match="line 1"):
        deck_params(".param vb_lo = 2,4\n")
    with pytest.raises(BenchError, match="twice"):
        deck_params(".param a = 1\n.param a = 2\n")


# WRITTEN BIAS BLOCK

def test_set_bias_replaces_the_block_alone():
    text = (ROOT / "benches/core_gain.sp").read_text()
    head = text[:text.index(BIAS_BEGIN)]
    tail = text[text.index(BIAS_END + "\n") + len(BIAS_END) + 1:]
    out = set_bias(text, BLOCK, "core_gain.sp")
    assert out == head + BLOCK + tail
    assert set_bias(out, BLOCK) == out
    assert deck_params(out)["a_lo"] == 0.25
    assert ".param a_rf = 1m\n" in tail


def test_deck_without_its_block_fails():
    text = (ROOT / "benches/core_gain.sp").read_text()
    lines = text.splitlines(True)
    no_begin = "".join(line for line in lines if not line.startswith(BIAS_BEGIN))
    with pytest.raises(BenchError, match="core_gain.sp: needs one line .* has 0 and 1"):
        set_bias(no_begin, BLOCK, "core_gain.sp")
    with pytest.raises(BenchError, match="has 1 and 0"):
        set_bias(text.replace(BIAS_END + "\n", ""), BLOCK, "core_gain.sp")
    with pytest.raises(BenchError, match="has 2 and 2"):
        set_bias(text + BLOCK, BLOCK, "core_gain.sp")
    swapped = BIAS_END + "\n" + BLOCK.replace(BIAS_END + "\n", "")
    with pytest.raises(BenchError, match="line 1 .* comes before line 2"):
        set_bias(swapped, BLOCK, "core_gain.sp")


def test_instantiates():
    text = (ROOT / "benches/core_balance.sp").read_text()
    assert instantiates(text, "gilbert_core")
    assert not instantiates(text.replace(" gilbert_core\n", " other_core\n"), "gilbert_core")
    assert not instantiates("* Xdut a b gilbert_core\n", "gilbert_core")


def test_data_rows():
    assert data_rows("x\nNo. of Data Rows : 10008\n") == 10008
    for bad in ("", "No. of Data Rows : 0\n", "No. of Data Rows : 5\nNo. of Data Rows : 6\n"):
        with pytest.raises(BenchError):
            data_rows(bad)


def test_ms_per_point():
    assert ms_per_point(3.0, 10000) == pytest.approx(0.3)
    with pytest.raises(BenchError):
        ms_per_point(3.0, 0)
