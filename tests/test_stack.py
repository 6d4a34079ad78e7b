import dataclasses
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from lean_bias import cli, kit, sizing
from lean_bias.analysis import stack
from lean_bias.ngspice import Job, run
from conftest import CASES, ROOT

VBE = 0.85


class Flat:
    """Devices with a fixed VBE, no base current and a set knee."""

    def __init__(self, knee=0.2, vsg=0.8):
        self._knee, self._vsg = knee, vsg

    def vbe(self, corner, nx, ic_a, vce_v):
        return VBE

    def beta(self, corner, nx, ic_a, vce_v):
        return 1e12

    def knee(self, corner, nx, ic_a):
        return self._knee

    def vsg(self, corner, gm_id, l_um, vsd_v):
        return self._vsg


DESIGN = stack.Design(vb_lo_v=2.4, vb_rf_v=1.7, load_drop_v=0.9, unit_a=18.2e-6, lo_peak_v=0.316,
                      sense_ohm=25e3, nx_quad=1, units_quad=2, nx_input=2, units_input=2,
                      sigma=0.015, follower_l_um=1.0, follower_gm_id=10.0, source_gm_id=10.0)
RL, RE = 900.0, 200.0


def at(design, code=15, lo="peak", vdd=3.3, sigmas=0, devices=None):
    point = stack.Point("ss_hot", code, lo, vdd, sigmas)
    return stack.level(design, point, RL, RE, devices or Flat())


def margin(level, what, floor):
    hits = [m for m in level.margins if m.what == what and m.floor == floor]
    assert len(hits) == 1
    return hits[0]


# HAND SUMS OF THE STACK

def test_code_15_lo_peak_by_hand():
    level = at(DESIGN)
    i_dac = 15 * 18.2e-6
    diff = RL * i_dac / (1 + RL / 25e3)
    v_low = 3.3 - 0.9 - diff / 2
    v_qe = 2.4 + 0.158 - VBE
    assert level.i_dac_a == pytest.approx(i_dac)
    assert level.v_outn_v == pytest.approx(v_low)
    assert level.vce_quad_min_v == pytest.approx(v_low - v_qe)
    assert level.vbc_quad_max_v == pytest.approx(2.4 + 0.158 - v_low)
    assert level.vce_input_v == pytest.approx(v_qe - (1.7 - VBE))
    i_out = 0.9 / RL + i_dac / 2
    assert level.i_tail_a == pytest.approx(2 * i_out)
    assert level.v_tail_v == pytest.approx(1.7 - VBE - i_out * RE)


def test_code_sign_picks_the_low_output():
    plus, minus = at(DESIGN, 15), at(DESIGN, -15)
    assert plus.v_outn_v < plus.v_outp_v
    assert minus.v_outp_v < minus.v_outn_v
    assert plus.vce_quad_min_v == pytest.approx(minus.vce_quad_min_v)


def test_reference_scales_every_bias():
    low, high = at(DESIGN, sigmas=-2), at(DESIGN, sigmas=2)
    scale = 1 + 2 * 0.015
    assert high.v_qe_v == pytest.approx(2.4 * scale + 0.158 - VBE)
    assert high.vce_quad_min_v < low.vce_quad_min_v
    assert high.i_dac_a == pytest.approx(15 * 18.2e-6 * scale)


# JUST PAST EACH FLOOR AND THE CEILING

def shifted(**change):
    return dataclasses.replace(DESIGN, **change)


def quad_at(target):
    """VB_LO that puts the quad's least V_CE at code 15, LO peak, at `target`."""
    v_low = at(DESIGN).v_outn_v
    return v_low - target + VBE - 0.158


@pytest.mark.parametrize("step, inside", [(0.001, True), (-0.001, False)])
def test_quad_floor(step, inside):
    design = shifted(vb_lo_v=quad_at(0.4 + step), vb_rf_v=quad_at(0.4 + step) - 0.55)
    m = margin(at(design), "quad V_CE", True)
    assert m.limit_v == 0.4
    assert (m.margin_v >= 0) == inside


@pytest.mark.parametrize("step, inside", [(0.001, True), (-0.001, False)])
def test_quad_floor_is_the_knee_above_0v4(step, inside):
    design = shifted(vb_lo_v=quad_at(0.45 + step), vb_rf_v=quad_at(0.45 + step) - 0.55)
    m = margin(at(design, devices=Flat(knee=0.45)), "quad V_CE", True)
    assert m.limit_v == 0.45
    assert (m.margin_v >= 0) == inside


@pytest.mark.parametrize("step, inside", [(0.001, True), (-0.001, False)])
def test_input_floor(step, inside):
    # at the LO crossing the quad emitters sit lowest
    design = shifted(vb_rf_v=2.4 - (0.6 + step))
    m = margin(at(design, lo="crossing"), "input V_CE", True)
    assert m.value_v == pytest.approx(0.6 + step)
    assert (m.margin_v >= 0) == inside


@pytest.mark.parametrize("step, inside", [(0.001, True), (-0.001, False)])
def test_tail_floor(step, inside):
    i_out = 0.9 / RL + 15 * 18.2e-6 / 2
    design = shifted(vb_rf_v=0.5 + step + VBE + i_out * RE)
    m = margin(at(design), "tail node", True)
    assert m.value_v == pytest.approx(0.5 + step)
    assert (m.margin_v >= 0) == inside


@pytest.mark.parametrize("step, inside", [(-0.001, True), (0.001, False)])
def test_quad_ceiling_at_3v6(step, inside):
    # the high output at the LO crossing
    level = at(DESIGN, lo="crossing", vdd=3.6)
    design = shifted(vb_lo_v=level.v_outp_v - (1.5 + step) + VBE)
    m = margin(at(design, lo="crossing", vdd=3.6), "quad V_CE", False)
    assert m.value_v == pytest.approx(1.5 + step)
    assert (m.margin_v >= 0) == inside


@pytest.mark.parametrize("step, inside", [(0.001, True), (-0.001, False)])
def test_follower_gate_floor(step, inside):
    m = margin(at(DESIGN, devices=Flat(vsg=1.7 - 0.2 - step)), "VB_RF follower gate", True)
    assert m.limit_v == pytest.approx(0.2)
    assert (m.margin_v >= 0) == inside


@pytest.mark.parametrize("step, inside", [(0.001, True), (-0.001, False)])
def test_follower_source_headroom(step, inside):
    design = shifted(vb_lo_v=3.3 - 0.2 - step)
    m = margin(at(design), "VB_LO follower source headroom", True)
    assert (m.margin_v >= 0) == inside


def test_unknown_phase_fails():
    with pytest.raises(stack.StackError, match="LO phase"):
        stack.level(DESIGN, stack.Point("tt", 0, "trough", 3.3, 0), RL, RE, Flat())


# WORST POINT

def test_least_margin_in_both_orders():
    a = stack.Margin("quad V_CE", 0.45, 0.4, True)
    b = stack.Margin("tail node", 0.52, 0.5, True)
    assert stack.least([a, b]) is b
    assert stack.least([b, a]) is b


def test_worst_point_in_both_orders():
    low, high = at(DESIGN, 15), at(DESIGN, 0)
    assert low.worst.margin_v < high.worst.margin_v
    assert stack.worst([low, high])[0] is low
    assert stack.worst([high, low])[0] is low


def test_a_miss_is_refused_with_its_point_and_margin():
    design = shifted(vb_lo_v=quad_at(0.39), vb_rf_v=quad_at(0.39) - 0.55)
    levels = [at(DESIGN, 0), at(design, 15)]
    with pytest.raises(stack.StackError, match=r"ss_hot, code \+15, LO peak.*quad V_CE.*-0\.010"):
        stack.check(levels)
    assert stack.check([at(DESIGN, 0)])[1].margin_v > 0


def test_empty_stack_fails():
    with pytest.raises(stack.StackError):
        stack.worst([])
    with pytest.raises(stack.StackError):
        stack.least([])


# CROSSINGS

def at_crossing(design, name="ff_hot"):
    point = stack.Point(name, 15, "peak", 3.3, 0, crossing=True)
    return stack.level(design, point, RL, RE, Flat())


def test_a_miss_at_a_crossing_is_refused_by_name():
    design = shifted(vb_lo_v=quad_at(0.39), vb_rf_v=quad_at(0.39) - 0.7)
    levels = [at(DESIGN, 0), at_crossing(DESIGN, "ss_cold"), at_crossing(design)]
    with pytest.raises(stack.StackError,
                       match=r"1 point\(s\):\s+ff_hot \(crossing\), code \+15, LO peak.*quad V_CE"):
        stack.check(levels)


@pytest.mark.parametrize("tight_first", [True, False])
def test_least_margin_of_each_crossing_is_printed(tight_first, capsys):
    tight = at_crossing(shifted(vb_lo_v=quad_at(0.42), vb_rf_v=quad_at(0.42) - 0.7))
    loose = at_crossing(DESIGN)
    other = at_crossing(DESIGN, "slow_active")
    assert 0 < tight.worst.margin_v < loose.worst.margin_v
    pair = [tight, loose] if tight_first else [loose, tight]
    cli._print_stack(SimpleNamespace(levels=[at(DESIGN, 0)] + pair + [other]))
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("least margin at")]
    assert lines == ["least margin at %s (crossing) %+.3f V (%s) at %s"
                     % (level.point.corner, level.worst.margin_v, level.worst.what, level.point)
                     for level in (tight, other)]
    assert "ff_hot (crossing), code +15" in lines[0]


def test_a_table_of_another_corner_is_refused(tmp_path):
    crossing = kit.Corner("ff_hot", "ff", 85.0, 3.3, "bcs", "bcs", "bcs")
    meta = {"corner": "ff_hot", "temp_c": 27.0, "library": kit.library_line("rppd", crossing)}
    np.savez(tmp_path / "rppd_ff_hot.npz", meta=np.array(json.dumps(meta)), r=np.ones((2, 2)),
             w_um=np.array([1.0, 2.0]), l_um=np.array([1.0, 2.0]))
    devices = stack.TableDevices(kit.corners(), tmp_path, {"ff_hot": crossing})
    with pytest.raises(stack.StackError, match="at 27 C .*, not for ff_hot at 85 C"):
        devices.resistance("ff_hot", 1.5, 1.5)
    with pytest.raises(stack.StackError, match="neither a locked corner nor a crossing"):
        devices.resistance("ss_cold", 1.5, 1.5)


# R3 ON THE TABLES

def test_review_r3_case_is_refused(table_dir):
    """RL 1.1 kohm with a PTAT drop, 1.1 V at 27 C grown to 1.31 V at 85 C: the quad saturates."""
    devices = stack.TableDevices(kit.corners(), table_dir)
    ptat = 1.1 * (85 + 273.15) / (27 + 273.15)
    design = shifted(load_drop_v=ptat)
    level = stack.level(design, stack.Point("ss_hot", 15, "peak", 3.3, 0), 1100 * 1.1, 228.0,
                        devices)
    assert level.vce_quad_min_v < 0.2
    with pytest.raises(stack.StackError, match="quad V_CE"):
        stack.check([level])


@pytest.fixture(scope="module")
def r3_point(tmp_path_factory):
    """The sized core at ss_hot, code +15, LO peak: the stack on the tables and an .op."""
    rec = sizing.load(ROOT / "sizing/gilbert_core.yaml")
    corners = kit.corners()
    devices = stack.TableDevices(corners, ROOT / "build/tables")
    rl = devices.resistance("ss_hot", rec.groups["rl"].size["w_um"], rec.groups["rl"].size["l_um"])
    re = devices.resistance("ss_hot", rec.groups["re"].size["w_um"], rec.groups["re"].size["l_um"])
    design = shifted(vb_lo_v=rec.bias["vb_lo_v"], vb_rf_v=rec.bias["vb_rf_v"])
    level = stack.level(design, stack.Point("ss_hot", 15, "peak", 3.3, 0), rl, re, devices)
    netlist = ROOT / "build/netlist/gilbert_core.spice"
    assert netlist.is_file(), "run `make build` first"
    deck = (CASES / "stack_point.sp").read_text()
    for key, value in (("NETLIST", str(netlist)), ("VB_LO", repr(design.vb_lo_v)),
                       ("VB_RF", repr(design.vb_rf_v)), ("I_TAIL", repr(level.i_tail_a)),
                       ("I_DAC", repr(level.i_dac_a))):
        deck = deck.replace(key, value)
    log = run(Job("stack_point", deck, str(tmp_path_factory.mktemp("stack_point"))))
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in ("outp", "outn", "qep", "iep",
                                                              "tail"):
            values[parts[0]] = float(parts[2])
    assert len(values) == 5, log[-2000:]
    return level, values


def test_r3_point_against_an_op(r3_point):
    """A second simulation: the schematic's .op with the stack's tail and DAC current."""
    level, sim = r3_point
    assert level.margins and level.worst.margin_v > 0
    assert sim["outp"] - sim["outn"] == pytest.approx(level.v_outp_v - level.v_outn_v, abs=0.005)
    assert sim["outn"] == pytest.approx(level.v_outn_v, abs=0.005)
    assert sim["qep"] == pytest.approx(level.v_qe_v, abs=0.02)
    assert sim["qep"] - sim["iep"] == pytest.approx(level.vce_input_v, abs=0.02)
    assert sim["tail"] == pytest.approx(level.v_tail_v, abs=0.02)
    assert math.isfinite(level.vbc_quad_max_v)
