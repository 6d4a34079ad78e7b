import csv
import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("bias_rails", ROOT / "studies/bias_rails/run.py")
bias_rails = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_rails)

CASE = CASES / "bias_rails_chain.spice"
COLUMNS = ("to_VDD_ff", "to_VSS_ff", "to_VDD-ref_ff", "to_VSS-ref_ff", "unclassified_ff")
FORWARD = ("X1 dacg__a_0_9t0 net_0_18_10_5 VSS", "X2 net_0_18_10_5 VDD__label0xt0 VSS",
           "X3 NG net_0_18_20_5 VSS", "X4 net_0_18_20_5 VSS__label1xt0 VSS")
BACKWARD = ("X1 VDD__label0xt0 net_0_18_10_5 VSS", "X2 net_0_18_10_5 dacg__a_0_9t0 VSS",
            "X3 VSS__label1xt0 net_0_18_20_5 VSS", "X4 net_0_18_20_5 NG VSS")


def write_case(tmp_path, swaps):
    text = CASE.read_text()
    for old, new in swaps:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def test_hand_sums(tmp_path):
    path = tmp_path / "table.csv"
    assert bias_rails.main([str(CASE), "--csv", str(path)]) == 0
    table = {row["net"]: row for row in csv.DictReader(path.open())}

    # PG: the 9 fF between its own pieces is left out
    assert [float(table["PG"][key]) for key in COLUMNS] \
        == pytest.approx([0.75, 1.5 + 2, 1 + 0.25, 4 + 0.5, 0.125])
    assert [float(table["DACG"][key]) for key in COLUMNS] == pytest.approx([3, 1.25, 1, 0.375, 0])
    assert [float(table["NG"][key]) for key in COLUMNS] == pytest.approx([0, 0.6, 4.5, 0, 0])
    assert table["CMREF"]["to_VSS_ff"] == "absent"


@pytest.mark.parametrize("order", [FORWARD, BACKWARD])
def test_chain_middles_in_both_orders(tmp_path, order):
    path = write_case(tmp_path, zip(FORWARD, order))
    netlist = bias_rails.parse_netlist(path, bias_rails.CELL)
    classes, reaches = bias_rails.classify(netlist)
    assert classes["NET_0_18_10_5"] == "VDD-referenced"
    assert classes["NET_0_18_20_5"] == "VSS-referenced"
    assert reaches == {"NET_0_61_10_5": []}


def test_middle_reaching_both_classes(tmp_path, capsys):
    path = write_case(tmp_path, [(FORWARD[1], "X2 net_0_18_10_5 ng__a_0_4t0 VSS")])
    result = bias_rails.rows(bias_rails.parse_netlist(path, bias_rails.CELL))[0]
    assert result["PG"][2:5] == pytest.approx([1, 4.5, 0.25 + 0.125])

    assert bias_rails.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "unclassified nets: 2 (1 reach no named net, 1 reach both classes)" in out
    assert "NET_0_18_10_5 reaches DACG, NG; fF to PG 0.250" in out


def test_missing_netlist_fails(tmp_path, capsys):
    assert bias_rails.main([str(tmp_path / "none.spice")]) == 1
    assert "cannot read netlist" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("Cw4 NG pg__a_0_0t1 0.5f", "Cw4 NG pg__a_0_0t1 half"),
                                      (".subckt bias_gen", ".subckt bias_gen_old"),
                                      (".ends bias_gen", "")])
def test_garbled_netlist_fails(tmp_path, old, new, capsys):
    assert bias_rails.main([str(write_case(tmp_path, [(old, new)]))]) == 1
    assert "bias_rails: error" in capsys.readouterr().err
