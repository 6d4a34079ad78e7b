import math
import re
import shutil

import pytest
import yaml

from lean_bias import benches, cli, kit, sizing, spec as specmod
from lean_bias.analysis import stack
from lean_bias.size import mixer
from conftest import ROOT

SPEC = ROOT / "specs/rx_mixer_2g4.yaml"


def spec_variant(tmp_path, change, name="spec.yaml"):
    data = yaml.safe_load(SPEC.read_text())
    change(data)
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data))
    return path


def devices_of(the_spec, table_dir):
    return stack.TableDevices(the_spec.corners, table_dir, the_spec.crossings)


@pytest.fixture(scope="module")
def sized(table_dir):
    the_spec = specmod.load(SPEC)
    return mixer.size(the_spec, devices_of(the_spec, table_dir))


# SPEC READER

def test_spec_reads_limits_not_retyped():
    the_spec = specmod.load(SPEC)
    assert the_spec.gain_min_db == 6.0
    assert list(the_spec.corners) == ["tt", "ss_hot", "ff_cold"]
    assert the_spec["signals.lo_peak_v"] == 0.316


def test_missing_key_fails(tmp_path):
    path = spec_variant(tmp_path, lambda d: d["core"].pop("tail_ma"))
    with pytest.raises(specmod.SpecError, match="core.tail_ma: missing key"):
        specmod.load(path)


def test_unknown_key_and_bad_number_fail(tmp_path):
    with pytest.raises(specmod.SpecError, match="core.tail_a: unknown key"):
        specmod.load(spec_variant(tmp_path, lambda d: d["core"].update(tail_a=2.0)))
    with pytest.raises(specmod.SpecError, match="core.tail_ma"):
        specmod.load(spec_variant(tmp_path, lambda d: d["core"].update(tail_ma="2 mA")))
    with pytest.raises(specmod.SpecError, match="dac.codes"):
        specmod.load(spec_variant(tmp_path, lambda d: d["dac"].update(codes=15.5)))


def test_garbled_and_missing_spec_fail(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("core: {tail_ma: [2.0\n")
    with pytest.raises(specmod.SpecError, match="garbled"):
        specmod.load(path)
    with pytest.raises(specmod.SpecError, match="no such file"):
        specmod.load(tmp_path / "absent.yaml")


def test_crossings_are_read():
    crossings = specmod.load(SPEC).crossings
    assert list(crossings) == ["ss_cold", "ff_hot", "fast_active", "slow_active"]
    assert crossings["fast_active"] == kit.Corner("fast_active", "ff", 85.0, 3.3, "wcs", "wcs",
                                                  "bcs")


def crossing_edit(key, value):
    def change(data):
        entry = data["crossings"][1]
        if value is None:
            entry.pop(key)
        else:
            entry[key] = value
    return change


@pytest.mark.parametrize("change, words", [
    (crossing_edit("hbt", "fast"), r"crossing ff_hot: hbt 'fast' is not one of typ, wcs, bcs"),
    (crossing_edit("res", None), r"crossings\[1\]: res: missing key"),
    (crossing_edit("vdd", 3.3), r"crossings\[1\]: vdd: unknown key"),
    (crossing_edit("name", "ss_hot"), r"crossing ss_hot: the name clashes with a locked corner"),
    (crossing_edit("name", "ff"), r"crossing ff: the name clashes"),
    (crossing_edit("process", "nokit"), r"crossing ff_hot: process 'nokit' is not one of"),
    (crossing_edit("temp_c", "hot"), r"crossing ff_hot: temp_c 'hot' is not a number"),
    (lambda d: d["crossings"].append(dict(d["crossings"][0])), r"crossing ss_cold: given twice"),
    (lambda d: d.pop("crossings"), r": crossings: missing key"),
], ids=["grade", "missing", "unknown", "locked_name", "locked_process", "process", "temp",
        "twice", "no_section"])
def test_bad_crossing_fails(tmp_path, change, words):
    with pytest.raises(specmod.SpecError, match=words):
        specmod.load(spec_variant(tmp_path, change))


def test_nokit_fails(tmp_path):
    with pytest.raises(specmod.SpecError, match="nokit"):
        specmod.load(spec_variant(tmp_path, lambda d: d.update(kit="nokit")))
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / kit.LIMITS).read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit"):
        specmod.load(SPEC, limits)


# SIZER PARTS

def test_nx_just_past_the_density():
    assert mixer.nx_for(0.6e-3, 0.6, [1, 2, 4]) == 1
    assert mixer.nx_for(0.6001e-3, 0.6, [1, 2, 4]) == 2
    assert mixer.nx_for(0.6001e-3, 0.6, [4, 2, 1]) == 2
    with pytest.raises(mixer.SizerError):
        mixer.nx_for(2.5e-3, 0.6, [1, 2, 4])


def test_cmim_side_is_one_pf():
    side = mixer.cmim_side(1.0)
    assert side == pytest.approx(25.77)
    assert round(side / 0.01) * 0.01 == pytest.approx(side)


def test_dac_unit_by_hand(sized):
    assert sized.design.unit_a == pytest.approx(0.12 * 2e-3 / (15 * 0.88))
    assert sized.legs["dac"]["unit_ua"] == pytest.approx(18.18, abs=0.01)


def test_rl_sets_the_load_drop_at_tt(sized):
    rl = sized.resistors["tt"][0]
    tail = [lv for lv in sized.levels if lv.point.corner == "tt" and lv.point.code == 0
            and lv.point.sigmas == 0 and lv.point.vdd_v == 3.3][0].i_tail_a
    assert tail == pytest.approx(2.0e-3, rel=0.01)
    assert rl * tail / 2 == pytest.approx(0.9, rel=0.01)


def test_sense_pair_costs_its_hand_loss(sized, table_dir):
    """RL || 25 kohm against RL alone: 20 log10(25k / (25k + RL)), about -0.31 dB."""
    the_spec = sized.spec
    devices = stack.TableDevices(the_spec.corners, table_dir)
    rl, re = sized.resistors["tt"]
    with_pair = mixer.block_gain(the_spec, sized.design, "tt", 0, rl, re, devices)
    open_pair = mixer.block_gain(the_spec, mixer.replace(sized.design, sense_ohm=1e15), "tt", 0,
                                 rl, re, devices)
    assert with_pair - open_pair == pytest.approx(20 * math.log10(25e3 / (25e3 + rl)), abs=1e-6)
    assert with_pair - open_pair == pytest.approx(-0.31, abs=0.01)


def test_gains_meet_the_targets(sized):
    assert sized.gains["tt"][0] >= 7.5
    assert all(value >= 7.0 for value, _ in sized.gains.values())


class Targets:
    gain_min_db = 6.0

    def __getitem__(self, key):
        return {"gain.over_limit_db": 1.0, "gain.target_tt_db": 7.5}[key]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_gain_targets_just_past_in_both_orders(order):
    def met(tt, hot):
        values = {"tt": (tt, 0), "ss_hot": (hot, 15)}
        return mixer.gains_met(Targets(), {c: values[c] for c in order}, "tt")
    assert met(7.5, 7.0)
    assert not met(7.5, 6.999)
    assert not met(7.499, 7.2)


# THE STACK OF THE SIZED CORE

def test_sized_stack_holds_at_every_point(sized):
    crossings = [lv.point.corner for lv in sized.levels if lv.point.crossing]
    assert len(sized.levels) == (3 + 4) * 3 * 2 * 2 * 3
    assert sorted(set(crossings)) == sorted(sized.spec.crossings)
    level, margin = stack.check(sized.levels)
    assert margin.margin_v > 0


def test_r3_point_of_the_sized_core(sized):
    """ss_hot, code +15, LO peak, 3.3 V: every floor met, the quad's V_BC printed beside V_CE."""
    level = [lv for lv in sized.levels if (lv.point.corner, lv.point.code, lv.point.lo,
                                           lv.point.vdd_v, lv.point.sigmas)
             == ("ss_hot", 15, "peak", 3.3, 0)][0]
    assert level.worst.margin_v > 0
    assert level.vce_quad_min_v > 0.4
    assert 0.0 < level.vbc_quad_max_v < 0.4


def test_a_stack_that_misses_is_refused(tmp_path, table_dir):
    path = spec_variant(tmp_path, lambda d: d["core"].update(load_drop_v=1.3))
    the_spec = specmod.load(path)
    with pytest.raises((stack.StackError, mixer.SizerError), match=r"code [-+]\d+, LO"):
        mixer.size(the_spec, devices_of(the_spec, table_dir))


# THE COMMAND

def project_copy(tmp_path):
    for rel in ("specs", "sizing", "xschem", "signoff", "benches"):
        shutil.copytree(ROOT / rel, tmp_path / rel)
    return tmp_path


def test_check_passes_on_the_committed_files_and_fails_on_an_edit(tmp_path, table_dir, capsys):
    root = project_copy(tmp_path)
    args = ["size", "mixer", "--check", "--root", str(root), "--tables", str(table_dir)]
    assert cli.main(args) == 0
    record = root / "sizing/gilbert_core.yaml"
    text = record.read_text()
    edited = re.sub(r"vb_lo_v: [0-9.]+", "vb_lo_v: 1.23", text)
    assert edited != text
    record.write_text(edited)
    assert cli.main(args) == 1
    assert "vb_lo_v" in capsys.readouterr().out


def test_check_fails_on_an_edited_deck_bias_and_writing_mends_it(tmp_path, table_dir, capsys):
    root = project_copy(tmp_path)
    args = ["size", "mixer", "--root", str(root), "--tables", str(table_dir)]
    assert cli.main(args + ["--check"]) == 0
    deck = root / "benches/core_balance.sp"
    clean = deck.read_text()
    begin, end = benches.bias_span(clean)
    block = "".join(clean.splitlines(True)[begin:end + 1])
    edited = re.sub(r"(?m)^\.param a_lo = .*$", ".param a_lo = 0.3", clean)
    edited = edited.replace("* DUT: LO alone", "* DUT (kept): LO alone")
    assert edited.count("(kept)") == 1 and ".param a_lo = 0.3\n" in edited
    deck.write_text(edited)
    capsys.readouterr()

    assert cli.main(args + ["--check"]) == 1
    out = capsys.readouterr().out
    written = [line for line in block.splitlines() if line.startswith(".param a_lo = ")]
    assert "-.param a_lo = 0.3\n" in out
    assert "+%s\n" % written[0] in out
    assert "(kept)" not in out
    assert deck.read_text() == edited

    assert cli.main(args) == 0
    assert deck.read_text() == benches.set_bias(edited, block)
    assert (root / "benches/core_gain.sp").read_text() == (ROOT / "benches/core_gain.sp").read_text()


def test_deck_without_its_bias_block_is_refused(tmp_path, table_dir, capsys):
    root = project_copy(tmp_path)
    deck = root / "benches/core_gain.sp"
    deck.write_text(deck.read_text().replace(benches.BIAS_END + "\n", ""))
    args = ["size", "mixer", "--check", "--root", str(root), "--tables", str(table_dir)]
    assert cli.main(args) == 2
    assert "benches/core_gain.sp: needs one line" in capsys.readouterr().err


def small_lo(data):
    data["signals"]["lo_peak_v"] = 0.25
    data["core"]["tail_ma"] = 1.8


def test_a_new_spec_needs_no_deck_edit(tmp_path, table_dir):
    root = project_copy(tmp_path)
    spec_variant(root / "specs", small_lo, "small_lo.yaml")
    args = ["size", "mixer", "--spec", "specs/small_lo.yaml", "--root", str(root),
            "--tables", str(table_dir)]
    assert cli.main(args) == 0
    record = sizing.load(root / "sizing/gilbert_core.yaml")
    for name in ("core_gain", "core_balance"):
        text = (root / "benches" / (name + ".sp")).read_text()
        assert ".param a_lo = 0.25\n" in text
        assert ".param i_tail = 1.8m\n" in text
        assert "--spec specs/small_lo.yaml`" in text
        benches.check_bias(text, record)
        committed = (ROOT / "benches" / (name + ".sp")).read_text()
        assert benches.set_bias(text, "") == benches.set_bias(committed, "")


def test_unknown_block_fails(tmp_path, table_dir):
    assert cli.main(["size", "nokit", "--root", str(ROOT), "--tables", str(table_dir)]) == 2


def test_supply_by_hand(sized):
    """Most core current: ff_cold (least RL), reference +2 sigma, code 15."""
    scale = 1 + 2 * 0.015
    rl = sized.resistors["ff_cold"][0]
    core = 2 * 0.9 * scale / rl + 15 * sized.design.unit_a * scale
    assert sized.legs["supply_ma"]["core"] == pytest.approx(core * 1e3, rel=1e-3)
    assert sized.legs["supply_ma"]["bias"] == pytest.approx(5 * 0.020 + 4 * 0.025)
    assert sized.legs["supply_ma"]["total"] <= 4.5
