import math

import pytest

from conftest import CASES, ROOT
from lean_bias import sizing
from lean_bias.analysis import core, wiring
from lean_bias.analysis.wiring import WiringError

CASE = CASES / "wiring_core.spice"
LIMITS = str(ROOT / "signoff" / "rx_mixer.limits.toml")
RECORD = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")


def flat(w_um, l_um):
    return {4.0: 200.0, 2.0: 900.0}[w_um]


def case(tmp_path, old, new):
    path = tmp_path / "case.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return wiring.read(path)


def test_hand_case():
    w = wiring.at_corner(wiring.read(CASE), flat, 200.0, 900.0)
    assert w.re_ohm == pytest.approx(205.0)
    assert w.rl_ohm == pytest.approx(903.0)
    assert (w.re_wire_ohm, w.rl_wire_ohm) == (pytest.approx(5.0), pytest.approx(3.0))
    assert w.c_ie_f == pytest.approx((25 + 15) / 2 * 1e-15)
    assert w.c_qe_f == pytest.approx((32 + 42) / 2 * 1e-15)


def test_unequal_sides_in_both_orders(tmp_path):
    one = wiring.at_corner(case(tmp_path, "Rw0 TAIL__a TAIL 5", "Rw0 TAIL__a TAIL 9"), flat,
                           200.0, 900.0)
    other = wiring.at_corner(case(tmp_path, "Rw1 TAIL__b TAIL 5", "Rw1 TAIL__b TAIL 9"), flat,
                             200.0, 900.0)
    assert one.re_ohm == pytest.approx(other.re_ohm) == pytest.approx(207.0)


def test_a_wire_in_parallel(tmp_path):
    w = wiring.at_corner(case(tmp_path, "Cw5 QEP QEN 2f", "Rw4 TAIL__a TAIL__b 10"), flat,
                         200.0, 900.0)
    # 10 ohm across 5 + 5 ohm: 5 ohm between the RE ends
    assert w.re_ohm == pytest.approx(200.0 + 2.5)


@pytest.mark.parametrize("old, new, words", [
    ("Rw0 TAIL__a TAIL 5", "Rw0 TAIL__a TAILX 5", "no resistive path"),
    ("Rw2 VDD__a VDD 3", "Rw2 VDD__a VDD -3", "-3 ohm"),
    ("l=2.615u w=4u b=0 postsim=1\nX8", "w=4u b=0 postsim=1\nX8", "no readable w and l"),
    ("X2 QEN RFN ien VSS", "X2 QEN RFN iex VSS npn13g2 nx=2\nX12 QEN RFN ien VSS",
     "RFN have 2 nodes"),
    ("X5 OUTP LON QEN", "X5 OUTX LON QEN", "collectors are on 3 nodes"),
    ("Rw3 VDD__b VDD 3", "Rw3 VDD__b VDD three", "not a number"),
    (".ends", "", "no .ends"),
])
def test_garbled_netlists_fail(tmp_path, old, new, words):
    with pytest.raises(WiringError, match=words):
        wiring.at_corner(case(tmp_path, old, new), flat, 200.0, 900.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.read(tmp_path / "none.spice")


def sized_case(tmp_path):
    """The hand case with the sizes of the committed record."""
    text = CASE.read_text()
    for group, old in (("re", "l=2.615u w=4u"), ("rl", "l=6.71u w=2u")):
        size = RECORD.groups[group].size
        text = text.replace(old, "l=%gu w=%gu" % (size["l_um"], size["w_um"]))
    path = tmp_path / "sized.spice"
    path.write_text(text)
    return path


def test_netlist_of_another_sizing_fails(table_dir, tmp_path):
    path = sized_case(tmp_path)
    l_um = RECORD.groups["re"].size["l_um"]
    path.write_text(path.read_text().replace("l=%gu w=4u" % l_um, "l=%gu w=4u" % (l_um + 0.005),
                                             1))
    with pytest.raises(WiringError, match="X7.*record"):
        core.operating_point(RECORD, "tt", 0.316, table_dir, LIMITS, wiring.read(path), 2.401e9)


def test_extracted_prediction_against_hand(table_dir, tmp_path):
    """The gain of the hand case against the schematic prediction, by the equation's terms."""
    plain = core.operating_point(RECORD, "tt", 0.316, table_dir, LIMITS)
    extracted = core.operating_point(RECORD, "tt", 0.316, table_dir, LIMITS,
                                     wiring.read(sized_case(tmp_path)), 2.401e9)
    re_tt, rl_tt, gm_in = plain.re_ohm, plain.rl_ohm, plain.gm_input_s
    alpha_in = re_tt / (1 / plain.gm_eff_s - 1 / gm_in)
    assert 0.98 < alpha_in < 1.0

    # Gm with 20 fF across each RE at 2.401 GHz and RL by hand; the QE capacitance is left out
    z_e = (re_tt + 5.0) / complex(1, 2 * math.pi * 2.401e9 * 20e-15 * (re_tt + 5.0))
    ratio_gm = abs(z_e / alpha_in + 1 / gm_in) / (re_tt / alpha_in + 1 / gm_in)
    ratio_rl = (rl_tt + 3.0) / rl_tt
    want = plain.gain_db - 20 * math.log10(ratio_gm) + 20 * math.log10(ratio_rl)
    assert extracted.gain_db == pytest.approx(want, abs=0.003)
    assert extracted.gain_db < plain.gain_db - 0.1
