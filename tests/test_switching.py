import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT
from lean_bias import kit, tables
from lean_bias.analysis import hbt
from lean_bias.analysis.switching import divided_efficiency, switch_efficiency, thermal_voltage
from lean_bias.ngspice import Job, run_all

VT = thermal_voltage(27.0)


def ideal(i):
    return VT / np.asarray(i)


# DIVIDED EFFICIENCY BY HAND

@pytest.mark.parametrize("a_lo", [0.15, 0.316, 0.5])
def test_ideal_devices_give_the_tanh_pair(a_lo):
    assert divided_efficiency(a_lo, ideal, 1e-3, 1e-9) == pytest.approx(switch_efficiency(a_lo),
                                                                       abs=2e-5)


def test_series_resistance_against_the_closed_form():
    # LO split: V = 2 VT atanh(x) + R I x
    # RF share: s = x (2VT / (1 - x^2)) / (2VT / (1 - x^2) + R I)
    r_series, i_pair, a_lo = 20.0, 1e-3, 0.2
    theta = 2 * math.pi * (np.arange(1024) + 0.5) / 1024
    shares = []
    for v in a_lo * np.sin(theta):
        x = brentq(lambda x: 2 * VT * math.atanh(x) + r_series * i_pair * x - v,
                   -1 + 1e-15, 1 - 1e-15)
        knee = 2 * VT / (1 - x * x)
        shares.append(x * knee / (knee + r_series * i_pair))
    want = math.pi / 2 * float(np.mean(np.array(shares) * np.sin(theta)))
    got = divided_efficiency(a_lo, lambda i: ideal(i) + r_series, i_pair, 1e-9)
    assert got == pytest.approx(want, rel=2e-4)
    assert got < switch_efficiency(a_lo) - 0.02


def test_series_resistance_costs_more_at_a_weaker_lo():
    def loss(a_lo):
        return switch_efficiency(a_lo) / divided_efficiency(a_lo, lambda i: ideal(i) + 20.0,
                                                             1e-3, 1e-9)
    assert loss(0.15) > loss(0.316) > loss(0.5) > 1.0
    assert loss(0.5) < loss(0.316) < loss(0.15)


def test_node_capacitance_takes_its_share():
    plain = divided_efficiency(0.316, ideal, 1e-3, 1e-9)
    # 1 pF at 2.4 GHz against about 26 ohm: a large share, far above a wiring capacitance
    loaded = divided_efficiency(0.316, ideal, 1e-3, 1e-9, c_node_f=1e-12, f_hz=2.4e9)
    wiring = divided_efficiency(0.316, ideal, 1e-3, 1e-9, c_node_f=50e-15, f_hz=2.4e9)
    assert loaded < wiring < plain
    assert plain - wiring < 1e-3


@pytest.mark.parametrize("args, words", [
    ((0.316, ideal, 1e-3, 0.6e-3), "i_low_a"),
    ((0.316, ideal, -1e-3, 1e-9), "i_pair_a"),
    ((0.316, lambda i: -ideal(i), 1e-3, 1e-9), "positive finite"),
    ((0.316, lambda i: ideal(i)[:-1], 1e-3, 1e-9), "positive finite"),
    ((0.316, lambda i: ideal(i) * np.nan, 1e-3, 1e-9), "positive finite"),
    ((math.nan, ideal, 1e-3, 1e-9), "a_lo_v"),
])
def test_bad_inputs_fail(args, words):
    with pytest.raises(ValueError, match=words):
        divided_efficiency(*args)


# SECOND SIMULATION: ONE QUAD PAIR

PAIR_DECK = """* one quad pair of gilbert_core, LO {a_lo} V peak, 10 uA RF at the emitter node
{lib}
.temp {temp}
VCP cp 0 2.45
VCN cn 0 2.45
VLOP lop 0 dc 2.37 sin(2.37 {half} 2.4G)
VLON lon 0 dc 2.37 sin(2.37 -{half} 2.4G)
XQ3A cp lop qe 0 npn13G2 Nx=1 selft=0
XQ3B cp lop qe 0 npn13G2 Nx=1 selft=0
XQ4A cn lon qe 0 npn13G2 Nx=1 selft=0
XQ4B cn lon qe 0 npn13G2 Nx=1 selft=0
ITAIL qe 0 dc {i_pair} sin({i_pair} 10u 2.401G)
BCOS pc 0 v = (i(vcp) - i(vcn)) * cos(2 * pi * 1Meg * time)
BSIN ps 0 v = (i(vcp) - i(vcn)) * sin(2 * pi * 1Meg * time)
.save v(pc) v(ps)
.tran 5p 1.02u 0 5p
.control
run
meas tran i_cos integ v(pc) from=20n to=1.02u
meas tran i_sin integ v(ps) from=20n to=1.02u
let eta = pi / 2 * 2 / 1e-6 * sqrt(i_cos^2 + i_sin^2) / 10u
echo "eta = $&eta"
.endc
.end
"""


def test_pair_efficiency_against_a_transient_of_one_pair(table_dir, tmp_path):
    """A transient of one quad pair (two Nx 1 units a side, 0.99 mA) at tt, LO 0.2 V peak, no
    self-heating at the table's junction temperature, 5 ps steps: 20 ps reads 1 % low at
    0.316 V on this pair with its
    ideal sources."""
    corner = kit.corners(str(ROOT / kit.LIMITS))["tt"]
    npn = tables.load("npn13G2", "tt", table_dir)
    i_pair, vce, a_lo = 0.99e-3, 0.85, 0.2
    temp = corner.temp_c + npn.at("dtemp", 1, i_pair / 4, vce)
    deck = PAIR_DECK.format(a_lo=a_lo, half=a_lo / 2, i_pair=i_pair, temp="%.2f" % temp,
                            lib=kit.library_line("npn13G2", corner))
    log = run_all([Job("pair", deck, str(tmp_path / "pair"))], 1)["pair"]
    found = re.findall(r"(?m)^eta = (\S+)$", log)
    assert len(found) == 1, log[-2000:]
    simulated = float(found[0])
    predicted = hbt.pair_efficiency(npn, 1, 2, i_pair, vce, a_lo, corner.temp_c)
    print("eta: simulated %.5f, predicted %.5f, tanh %.5f"
          % (simulated, predicted, switch_efficiency(a_lo, corner.temp_c)))
    assert predicted == pytest.approx(simulated, rel=0.005)
    # the ideal pair is far outside: the term is what brings it in
    assert switch_efficiency(a_lo, corner.temp_c) > simulated * 1.03
