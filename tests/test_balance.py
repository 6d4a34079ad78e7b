import math

import pytest

from lean_bias.checks import balance
from conftest import CASES

CONFIG = balance.load_config(CASES / "balance.toml")


def parse(cell):
    return balance.parse_netlist(CASES / ("balance_%s.spice" % cell), cell)


def command(capsys, signoff, config="balance.toml"):
    code = balance.main(["--root", str(CASES), "--config", config, "--signoff", signoff])
    return code, capsys.readouterr().out


def test_node_names_map_to_nets():
    assert balance.net_of("OUTP__label10xn8") == "OUTP"
    assert balance.net_of("qep__label6xn2") == "QEP"
    assert balance.net_of("net_14_3_2_71") == "NET_14_3_2_71"
    assert balance.net_of("VSS") == "VSS"


@pytest.mark.parametrize("text, value", [("1.2e-15", 1.2e-15), ("0.8f", 0.8e-15),
                                         ("0.35P", 0.35e-12), ("2.16034e+08", 2.16034e8),
                                         ("x1", None), ("1.2fF", None), ("1meg", None)])
def test_values(text, value):
    assert balance.parse_value(text) == (None if value is None else pytest.approx(value))


@pytest.mark.parametrize("cell, imbalance, coupling, ohm, passed", [
    ("under", 2.99, 0.199, 1.99, True),
    ("over", 3.01, 0.201, 2.01, False)])
def test_each_figure_at_its_limit(cell, imbalance, coupling, ohm, passed, capsys):
    pair, lo, cap = balance.check_cell(parse(cell), CONFIG["cells"][cell], CONFIG)
    assert pair.value == pytest.approx(imbalance, abs=1e-9)
    assert lo.value == pytest.approx(coupling, abs=1e-9)
    assert cap.value == pytest.approx(ohm, abs=1e-9)
    assert [pair.passed, lo.passed, cap.passed] == [passed] * 3

    code, out = command(capsys, "balance_signoff_%s.toml" % cell)
    assert code == (0 if passed else 1), out
    assert out.count("FAIL") == (0 if passed else 4)


def pair_figures(pairs):
    entry = {"pairs": pairs, "lo": ["AP", "AN"], "into": [], "ground": "VSS"}
    return balance.check_cell(parse("two_pairs"), entry, CONFIG)


def test_p_and_n_in_both_orders():
    forward = pair_figures([["AP", "AN"], ["CP", "CN"]])
    backward = pair_figures([["AN", "AP"], ["CN", "CP"]])
    assert [item.value for item in forward] == pytest.approx([3.01, -5.0])
    assert [item.value for item in backward] == pytest.approx([-3.01, 5.0])

    for figures in (forward, forward[::-1], backward, backward[::-1]):
        assert balance.worst(figures).label in ("wiring C CP/CN", "wiring C CN/CP")


def test_wiring_capacitance_against_hand_sum():
    netlist = parse("hand_sum")
    assert balance.wiring_capacitance(netlist, "OUTP") == pytest.approx(1.2 + 0.8 + 0.35)
    assert balance.wiring_capacitance(netlist, "OUTN") == pytest.approx(0.8 + 2 + 0.6)
    assert balance.coupling(netlist, "LOP", "OUTP") == pytest.approx(0.35)
    assert balance.differential_coupling(netlist, ["LOP", "LON"], ["OUTP", "OUTN"]) \
        == pytest.approx(0.35 - 0.6)


def test_a_device_named_after_its_label_parses():
    netlist = parse("named_device")
    assert len(netlist.devices) == 2
    assert balance.wiring_capacitance(netlist, "A") == pytest.approx(1.5)


def test_return_resistance_against_hand_value():
    netlist = parse("network")
    assert balance.return_resistance(netlist, "VSS__label1xt0", "VSS") \
        == pytest.approx(3 * 6 / (3 + 6) + 1)
    assert math.isinf(balance.return_resistance(netlist, "VSS__label1xt9", "VSS"))
    assert [bottom for _, bottom in balance.cap_bottoms(netlist)] \
        == ["VSS__label1xt0", "VSS__label1xt9"]

    entry = {"pairs": [], "lo": ["TOP", "VSS"], "into": [], "ground": "VSS"}
    near, island = balance.check_cell(netlist, entry, CONFIG)
    assert near.passed is False and island.passed is False
    assert "open" in island.line() and "FAIL" in island.line()


@pytest.mark.parametrize("cell, message", [
    ("absent", "cannot read netlist"),
    ("no_net", "no net QEN, QEP in the netlist"),
    ("short_line", "balance_short_line.spice:11: Cw3 needs two nodes and a value"),
    ("bad_value", "balance_bad_value.spice:11: Cw3 value 'x1' is not a number"),
    ("unknown_kind", "balance_unknown_kind.spice:11: unknown line kind: L0 AP AN 1n"),
    ("stray", "no entry for cell stray")])
def test_unreadable_cell_is_an_error(cell, message, capsys):
    code, out = command(capsys, "balance_signoff_%s.toml" % cell)
    assert code == 2, out
    assert message in out and "BALANCE ERROR" in out and "PASS" not in out


@pytest.mark.parametrize("signoff, config, message", [
    ("balance_signoff_under.toml", "nowhere.toml", "cannot read balance config"),
    ("balance_signoff_under.toml", "balance_garbled.toml", "is not valid TOML"),
    ("nowhere.toml", "balance.toml", "cannot read signoff config"),
    ("balance_signoff_no_library.toml", "balance.toml", "[library] cells must list")])
def test_unreadable_config_is_an_error(signoff, config, message, capsys):
    code, out = command(capsys, signoff, config)
    assert code == 2, out
    assert message in out


def test_cell_with_nothing_to_balance(capsys):
    code, out = command(capsys, "balance_signoff_none.toml", "balance_none.toml")
    assert "plain: N/A: no P/N pair" in out
    assert "under wiring C AP/AN" in out
    code, out = command(capsys, "balance_signoff_none.toml", "balance_none_bad.toml")
    assert code == 2 and "none takes a reason and no other key" in out
