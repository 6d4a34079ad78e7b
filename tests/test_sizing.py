"""Tests of lean_bias.sizing: each rule of the record, inside and just past its limit."""

import copy
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from lean_bias import sizing
from lean_bias.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BASE = yaml.safe_load((CASES / "record.yaml").read_text())


def write(tmp_path, data):
    path = tmp_path / "record.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def variant(tmp_path, keys, value):
    """Load record.yaml with the value at `keys` (a dotted path) set or, for None, deleted."""
    data = copy.deepcopy(BASE)
    *parents, last = keys.split(".")
    node = data
    for key in parents:
        node = node[key]
    if value is None:
        del node[last]
    else:
        node[last] = value
    return sizing.load(write(tmp_path, data))


def fails(tmp_path, keys, value, *words):
    with pytest.raises(SizingError) as info:
        variant(tmp_path, keys, value)
    msg = str(info.value)
    assert str(tmp_path / "record.yaml") in msg
    for word in words:
        assert word in msg
    return msg


# The committed record and the kit's PCell values.

def test_committed_record():
    rec = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")
    assert rec.cell == "gilbert_core"
    assert rec.resistance_ohm("rl") == pytest.approx(rec.targets["rl_ohm"], rel=0.005)
    assert rec.resistance_ohm("re") == pytest.approx(rec.targets["re_ohm"], rel=0.005)
    assert rec.capacitance_pf("cload") == pytest.approx(1.0, abs=0.01)
    inst = rec.instances()
    assert inst["Q1A"][0] == "npn13G2"
    assert inst["RL1"][1]["l"] == "%g" % (rec.groups["rl"].size["l_um"] * 1e-6)
    assert len(inst) == 28


def test_formula_matches_pcell():
    # The kit's rppd PCell prints r=900.155 for w = 2.0 um, l = 6.675 um, b = 0.
    assert abs(sizing.rppd_resistance_ohm(2.0, 6.675, 0) - 900.155) < 0.01


def test_base_case_loads():
    rec = sizing.load(CASES / "record.yaml")
    assert rec.groups["q"].size == {"Nx": 2}
    assert rec.bias["i_tail_ma"] == 2.0


# kit

def test_kit_nokit_fails(tmp_path):
    fails(tmp_path, "kit", "nokit", "kit", "nokit")


# npn13G2 Nx: integer 1..10

@pytest.mark.parametrize("nx", [1, 10])
def test_nx_inside(tmp_path, nx):
    assert variant(tmp_path, "devices.q.Nx", nx).instances()["Q1"][1] == {"Nx": str(nx)}


@pytest.mark.parametrize("nx", [0, 11, 2.0, True])
def test_nx_past(tmp_path, nx):
    fails(tmp_path, "devices.q.Nx", nx, "devices.q.Nx")


def test_npn_other_size_key_fails(tmp_path):
    fails(tmp_path, "devices.q.w_um", 1.0, "devices.q.w_um", "unknown key")


# rppd: w_um, l_um >= 0.5 um on the 0.005 um grid; b integer >= 0

@pytest.mark.parametrize("key", ["w_um", "l_um"])
def test_rppd_min_inside(tmp_path, key):
    assert variant(tmp_path, f"devices.rd.{key}", 0.5).groups["rd"].size[key] == 0.5


@pytest.mark.parametrize("key", ["w_um", "l_um"])
def test_rppd_min_past(tmp_path, key):
    fails(tmp_path, f"devices.rd.{key}", 0.495, f"devices.rd.{key}", "below")


def test_rppd_grid(tmp_path):
    assert variant(tmp_path, "devices.rd.l_um", 2.005).instances()["R2"][1]["l"] == "2.005e-06"
    fails(tmp_path, "devices.rd.l_um", 2.0025, "devices.rd.l_um", "grid")


def test_rppd_six_digits(tmp_path):
    # '%.6g' in metres holds 999.995 um exactly but not 1000.005 um.
    assert variant(tmp_path, "devices.rd.l_um", 999.995).instances()["R2"][1]["l"] == "0.000999995"
    fails(tmp_path, "devices.rd.l_um", 1000.005, "devices.rd.l_um", "6 significant digits")


def test_rppd_b(tmp_path):
    assert variant(tmp_path, "devices.rd.b", 0).groups["rd"].size["b"] == 0
    fails(tmp_path, "devices.rd.b", -1, "devices.rd.b")
    fails(tmp_path, "devices.rd.b", 1.5, "devices.rd.b", "integer")


# cap_cmim: w_um, l_um in [1.14, 75.0] um on the 0.005 um grid

@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("value", [1.14, 75.0])
def test_cmim_inside(tmp_path, key, value):
    assert variant(tmp_path, f"devices.cd.{key}", value).groups["cd"].size[key] == value


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("value, word", [(1.135, "below"), (75.005, "above")])
def test_cmim_past(tmp_path, key, value, word):
    fails(tmp_path, f"devices.cd.{key}", value, f"devices.cd.{key}", word)


def test_cmim_grid(tmp_path):
    assert variant(tmp_path, "devices.cd.w_um", 10.005).instances()["C2"][1]["w"] == "1.0005e-05"
    fails(tmp_path, "devices.cd.w_um", 10.0025, "devices.cd.w_um", "grid")


# targets: rppd within 0.5 %, cap_cmim within 1 %; off = (value - target) / target

R_RL = sizing.rppd_resistance_ohm(2.0, 6.675, 0)
C_C = sizing.cmim_capacitance_pf(25.77, 25.77)


@pytest.mark.parametrize("off", [0.004, -0.004])
def test_rppd_target_inside(tmp_path, off):
    variant(tmp_path, "targets.rl_ohm", R_RL / (1 + off))


@pytest.mark.parametrize("off", [0.006, -0.006])
def test_rppd_target_past(tmp_path, off):
    fails(tmp_path, "targets.rl_ohm", R_RL / (1 + off), "devices.rl.target", "rl_ohm")


@pytest.mark.parametrize("off", [0.009, -0.009])
def test_cmim_target_inside(tmp_path, off):
    variant(tmp_path, "targets.c_pf", C_C / (1 + off))


@pytest.mark.parametrize("off", [0.011, -0.011])
def test_cmim_target_past(tmp_path, off):
    fails(tmp_path, "targets.c_pf", C_C / (1 + off), "devices.c.target", "c_pf")


def test_target_name_unknown(tmp_path):
    fails(tmp_path, "devices.rl.target", "rx_ohm", "devices.rl.target", "rx_ohm")


# models and instances

def test_model_unknown(tmp_path):
    fails(tmp_path, "devices.q.model", "nmos", "devices.q.model", "nmos")


def test_instances_empty(tmp_path):
    fails(tmp_path, "devices.q.instances", [], "devices.q.instances")


def test_instance_twice_in_group(tmp_path):
    fails(tmp_path, "devices.q.instances", ["Q1", "Q1"], "devices.q.instances[1]", "Q1")


def test_instance_in_two_groups(tmp_path):
    fails(tmp_path, "devices.rd.instances", ["R1"], "devices.rd.instances[0]", "devices.rl")


# missing and unknown keys, wrong types, garbled files

@pytest.mark.parametrize("keys", ["targets", "devices.rl.l_um", "devices.c.model"])
def test_missing_key(tmp_path, keys):
    fails(tmp_path, keys, None, keys, "missing")


@pytest.mark.parametrize("keys", ["extra", "devices.rl.extra"])
def test_unknown_key(tmp_path, keys):
    fails(tmp_path, keys, 1, keys, "unknown key")


@pytest.mark.parametrize("keys, value", [("bias.vdd_v", "3.3 V"), ("cell", 7), ("devices.rl", [1])])
def test_wrong_type(tmp_path, keys, value):
    fails(tmp_path, keys, value, keys)


def test_garbled_yaml():
    with pytest.raises(SizingError, match=r"garbled\.yaml: line 4: YAML syntax"):
        sizing.load(CASES / "garbled.yaml")


def test_key_given_twice():
    with pytest.raises(SizingError, match=r"twice\.yaml: line 5: .*'bias' given twice"):
        sizing.load(CASES / "twice.yaml")


def test_not_a_mapping():
    with pytest.raises(SizingError, match=r"list\.yaml: the record must be a mapping"):
        sizing.load(CASES / "list.yaml")


def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        sizing.load(tmp_path / "none.yaml")


def test_imports_without_numpy():
    # KLayout's system Python may lack numpy: import with numpy blocked.
    code = "import sys; sys.modules['numpy'] = None; import lean_bias.sizing"
    subprocess.run([sys.executable, "-c", code], cwd=ROOT, check=True)
