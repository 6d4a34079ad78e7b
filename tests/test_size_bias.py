import copy
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from lean_bias import sizing, spec
from lean_bias.analysis import stack
from lean_bias.size import bias
from lean_bias.size.bias import BiasError

LIMITS = ROOT / "signoff" / "rx_mixer.limits.toml"
LEGS = ROOT / "sizing" / "legs.yaml"


@pytest.fixture(scope="module")
def sized(table_dir):
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", LIMITS)
    devices = stack.TableDevices(the_spec.corners, table_dir, the_spec.crossings)
    return bias.size(the_spec, bias.read_legs(LEGS), devices)


def lean_bias(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "lean_bias.cli"] + list(args),
                          capture_output=True, text=True, cwd=cwd)


def test_check_passes_on_the_committed_files(table_dir):
    res = lean_bias("size", "bias", "--tables", str(table_dir), "--check")
    assert res.returncode == 0, res.stdout + res.stderr
    assert "match" in res.stdout


def test_record_reads_back(sized):
    record = sizing.load(ROOT / "sizing" / "bias_gen.yaml")
    assert record.cell == "bias_gen"
    assert {"MP1", "Q1", "R1", "MNT", "MPDD", "MPLF", "MPRF"} <= set(record.instances())
    assert sum(1 for name in record.instances() if name.startswith("Q2")) == 8


# REFUSALS JUST PAST EACH LIMIT

def test_headroom_just_past_the_floor(sized):
    doctored = copy.copy(sized)
    doctored.margins = list(sized.margins) + [("tt", "MNT VDS at the tail node", 0.3999, 0.4,
                                               True)]
    with pytest.raises(BiasError, match="tt: MNT VDS at the tail node 0.400 V against floor"):
        bias.check(doctored)
    doctored.margins[-1] = ("tt", "MNT VDS at the tail node", 0.4001, 0.4, True)
    bias.check(doctored)


def test_npn_v_ce_just_past_the_ceiling(sized):
    doctored = copy.copy(sized)
    doctored.margins = list(sized.margins) + [("ss_hot", "Q1, Q2 V_CE at 3.6 V", 1.5001, 1.5,
                                               False)]
    with pytest.raises(BiasError, match="ss_hot: Q1, Q2 V_CE at 3.6 V 1.500 V against ceiling"):
        bias.check(doctored)
    doctored.margins[-1] = ("ss_hot", "Q1, Q2 V_CE at 3.6 V", 1.4999, 1.5, False)
    bias.check(doctored)


@pytest.mark.parametrize("corner, limit", [("tt", 80e3), ("ff_cold", 100e3)])
def test_pole_just_past_its_limit(sized, corner, limit):
    doctored = copy.copy(sized)
    doctored.legs = copy.deepcopy(sized.legs)
    doctored.legs["tail"].pole_hz[corner] = limit * 1.001
    with pytest.raises(BiasError, match="%s: tail filter pole" % corner):
        bias.check(doctored)
    doctored.legs["tail"].pole_hz[corner] = limit * 0.999
    bias.check(doctored)


def test_least_margin_in_both_orders():
    low = ("tt", "low", 0.40, 0.30, True)
    high = ("ss_hot", "high", 0.90, 0.30, True)
    ceiling = ("ff_cold", "ceiling", 1.45, 1.5, False)
    assert bias.least([low, high]) is low
    assert bias.least([high, low]) is low
    assert bias.least([low, ceiling]) is ceiling
    assert bias.least([ceiling, low]) is ceiling
    with pytest.raises(BiasError, match="no margins"):
        bias.least([])


# INPUTS

def test_legs_option():
    assert bias.parse_legs("cmfb,tail") == ("tail", "cmfb")
    assert bias.parse_legs("tail,dac,cmfb") == bias.LEGS
    for bad in ("tail,nokit", "vb_lo", "", ","):
        with pytest.raises(BiasError, match="--legs"):
            bias.parse_legs(bad)


def test_ripple_option():
    assert bias.parse_hz("1MHz") == 1e6
    assert bias.parse_hz("250kHz") == 250e3
    for bad in ("1 MHz ripple", "0MHz", "fast", ""):
        with pytest.raises(BiasError, match="--ripple"):
            bias.parse_hz(bad)


def test_missing_and_garbled_legs_fail(tmp_path):
    with pytest.raises(BiasError, match="no such file"):
        bias.read_legs(tmp_path / "none.yaml")
    bad = tmp_path / "legs.yaml"
    bad.write_text("legs: [1, 2\n")
    with pytest.raises(BiasError, match="garbled"):
        bias.read_legs(bad)
    text = LEGS.read_text()
    bad.write_text(text.replace("    node_v:", "    node_volts:"))
    with pytest.raises(BiasError, match="legs.tail.node_v"):
        bias.read_legs(bad)
    bad.write_text(text.replace("  reference_ua: 20.0", "  reference_ua: twenty"))
    with pytest.raises(BiasError, match="reference_ua"):
        bias.read_legs(bad)


def test_unknown_leg_and_nokit_fail_on_the_command(tmp_path, table_dir):
    res = lean_bias("size", "bias", "--tables", str(table_dir), "--legs", "tail,nokit",
                    "--check")
    assert res.returncode == 2 and "--legs" in res.stderr
    root = tmp_path / "root"
    for rel in ("specs", "signoff", "sizing", "xschem"):
        shutil.copytree(ROOT / rel, root / rel)
    path = root / "specs" / "rx_mixer_2g4.yaml"
    path.write_text(path.read_text().replace("kit: ihp-sg13g2", "kit: nokit"))
    res = lean_bias("size", "bias", "--root", str(root), "--tables", str(table_dir), "--check")
    assert res.returncode == 2 and "nokit" in res.stderr


# HAND CASES

def test_rppd_size_by_hand():
    size = bias.rppd_size(50e3, 0.5)
    assert bias.rppd_ohm(size) == pytest.approx(50e3, rel=0.002)
    assert size["l_um"] <= bias.SEGMENT_MAX_UM
    # 50 kohm at 260 ohm a square is about 96 um of 0.5 um: three straight segments
    assert (size["count"], size["b"]) == (3, 0)
    devices = bias.chain("RX", "P", "M", size)
    assert [d.name for d in devices] == ["RX_1", "RX_2", "RX_3"]
    assert [d.nodes[:2] for d in devices] == [("P", "RX_1"), ("RX_1", "RX_2"), ("RX_2", "M")]
    assert bias.chain("RY", "P", "M", dict(size, count=1))[0].name == "RY"
    with pytest.raises(BiasError, match="below the shortest"):
        bias.rppd_size(10.0, 0.5)


def test_cap_grades_from_the_kit():
    assert bias.cap_factor("typ") == 1.0
    assert bias.cap_factor("bcs") == pytest.approx(0.9)
    assert bias.cap_factor("wcs") == pytest.approx(1.1)
    with pytest.raises(BiasError, match="cap_nokit"):
        bias.cap_factor("nokit")


def test_reference_by_hand_at_tt(sized):
    """The branch current is the PTAT part through R1 and VBE / R2 of node B."""
    total, ptat, vbe_part = sized.reference["tt"]
    assert total == pytest.approx(ptat + vbe_part, rel=1e-9)
    assert total == pytest.approx(20e-6, rel=0.01)
    # R1 carries about VT ln 8 (53.8 mV at 27 C) plus the NMOS pair's offset
    assert 0.050 < ptat * sized.r1_ohm < 0.060


def test_gate_line_ripple_by_hand():
    """Far above the pole the line's ripple is the source's share and the divider to VSS."""
    u = bias.gate_line_ripple(0.01, 40e3, 50e-12, 45e-15, 1e6)
    divider = 45e-15 / 50e-12
    through = 0.01 / (2 * 3.141592653589793 * 1e6 * 40e3 * 50e-12)
    assert u == pytest.approx(abs(complex(through, -divider)), rel=0.02)
    assert bias.gate_line_ripple(0.01, 40e3, 0.0, 0.0, 1e6) == pytest.approx(0.01)


# THE CORE'S STACK ON BIAS_GEN'S LEVELS

def test_core_stack_on_the_predicted_levels(sized, table_dir):
    devices = stack.TableDevices(sized.spec.corners, table_dir, sized.spec.crossings)
    record = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")
    level, margin = bias.core_stack(sized, record, devices)
    assert margin.margin_v > 0

    # VB_LO raised everywhere by just more and just less than the quad floor's least margin
    quad = min(m.margin_v for lv in bias.core_levels(sized, record, devices) for m in lv.margins
               if m.what == "quad V_CE" and m.floor)
    for step, refused in ((quad + 0.002, True), (quad - 0.002, False)):
        doctored = copy.copy(sized)
        doctored.legs = copy.deepcopy(sized.legs)
        doctored.legs["vb_lo"].values = {c: v + step
                                         for c, v in sized.legs["vb_lo"].values.items()}
        if refused:
            with pytest.raises(BiasError, match="quad V_CE"):
                bias.core_stack(doctored, record, devices)
        else:
            bias.core_stack(doctored, record, devices)


# The leg rows' limits as first set, from the first sizing's budgets; a row may be tightened and
# never loosened.
FIRST_LIMITS = {"bias_tail_supply": 10.57, "bias_dac_supply": 3.523, "bias_cmfb_supply": 9.133,
                "bias_vblo_supply": 21.53, "bias_vbrf_supply": 14.36}
ROW_OF_LEG = {"tail": "bias_tail_supply", "dac": "bias_dac_supply", "cmfb": "bias_cmfb_supply",
              "vb_lo": "bias_vblo_supply", "vb_rf": "bias_vbrf_supply"}


def supply_rows():
    import tomllib

    with open(ROOT / "signoff" / "rx_mixer.toml", "rb") as fh:
        return {row["name"]: row for row in tomllib.load(fh)["spec"]}


def test_supply_rows_are_binding_and_never_loosened():
    rows = supply_rows()
    for name, first in FIRST_LIMITS.items():
        assert not rows[name].get("stretch", False), name
        assert rows[name]["max"] <= first, name


def test_predicted_legs_within_their_rows(sized):
    rows = supply_rows()
    scale = {"A/V": 1e6, "V/V": 1e3}
    for leg, name in ROW_OF_LEG.items():
        entry = sized.legs[leg]
        assert entry.transfer * scale[entry.unit] <= rows[name]["max"], name
