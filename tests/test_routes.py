"""The route graph of the layout helpers: least path, worst pair, and the built core's report
against a hand calculation at one point (the stand-in for wire resistance)."""
import json

import pytest

from lean_bias.layout.draw import Drawer


def graph(order):
    d = Drawer("t")
    a, b = d.terminal("N", "a"), d.terminal("N", "b")
    edges = [(a, "m", 1.0), ("m", b, 1.0), (a, "k", 5.0), ("k", b, 0.5)]
    for e in (edges if order else list(reversed(edges))):
        d.edge(*e)
    return d, a, b


@pytest.mark.parametrize("order", [True, False])
def test_least_path_of_two_unequal(order):
    d, a, b = graph(order)
    assert d.path_ohm(a, b) == pytest.approx(2.0)
    assert d.path_ohm(b, a) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [True, False])
def test_worst_pair_of_unequal_pairs(order):
    d = Drawer("t")
    names = ["a", "b", "c"] if order else ["c", "b", "a"]
    nodes = {n: d.terminal("N", n) for n in names}
    d.edge(nodes["a"], nodes["b"], 1.0)
    d.edge(nodes["b"], nodes["c"], 3.0)
    worst = d.worst_paths()["N"]
    assert worst["ohm"] == pytest.approx(4.0)
    assert {worst["from"], worst["to"]} == {"a", "c"}


def test_no_path_fails():
    d = Drawer("t")
    a, b = d.terminal("N", "a"), d.terminal("N", "b")
    with pytest.raises(ValueError, match="no drawn route"):
        d.path_ohm(a, b)


def test_tail_path_by_hand(built):
    """RE1.bottom to RE2.bottom on the TAIL track, by hand from the floor plan:
    each stub: Via1 9 ohm / 4 cuts + Metal2 (2.43 - 0.75) um / 1.54 um x 0.088 ohm/sq
    + Via2 9 ohm / 8 cuts = 2.25 + 0.096 + 1.125 = 3.471 ohm; the track between the two
    stubs: 5.0 um (the RE pitch, 4.4 um outline + 0.6 um) / 1.5 um x 0.088 = 0.293 ohm.
    Sum: 2 x 3.471 + 0.293 = 7.235 ohm."""
    report = json.loads(built["routes"].read_text())
    assert report["worst_paths"]["TAIL"]["ohm"] == pytest.approx(7.235, abs=0.01)


def test_report_names_every_net(built):
    report = json.loads(built["routes"].read_text())
    assert set(report["worst_paths"]) == {"OUTP", "OUTN", "QEP", "QEN", "IEP", "IEN", "LOP",
                                          "LON", "RFP", "RFN", "TAIL", "VDD"}
