import hashlib
import json
import re
import subprocess
import sys

import pytest
import yaml

from conftest import CASES, ROOT
from lean_bias import explain, kit, sizing
from lean_bias.analysis import core
from lean_bias.explain import ExplainError, Figure

LIMITS = str(ROOT / "signoff" / "rx_mixer.limits.toml")
NETLIST = ROOT / "build" / "netlist" / "gilbert_core.spice"
RECORD = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")
VALUES = CASES / "explain_values.csv"


def lean_bias(*args):
    return subprocess.run([sys.executable, "-m", "lean_bias.cli", *args],
                          capture_output=True, text=True, cwd=ROOT)


# SIGNOFF'S GAIN

def test_report_and_values_agree():
    gains = explain.signoff_gains(VALUES, CASES / "explain_report.json")
    assert gains == {"tt": 6.96724, "ss_hot": 6.75915, "ff_cold": 7.19068}
    assert explain.signoff_gains(VALUES, CASES / "explain_report_near.json") == gains


@pytest.mark.parametrize("case, words", [
    ("explain_report_disagrees.json", "the least core_gain"),
    ("explain_report_garbled.json", "garbled"),
    ("explain_report_no_figures.json", "no figures.spec.core_gain"),
    ("explain_report_no_gain.json", "no figures.spec.core_gain"),
    ("explain_report_no_spec.json", "no checks.spec"),
    ("none.json", "no such file"),
])
def test_bad_report_fails_naming_it(case, words):
    with pytest.raises(ExplainError, match=re.escape(str(CASES / case)) + ".*" + words):
        explain.signoff_gains(VALUES, CASES / case)


def test_missing_values_fail_naming_them():
    missing = CASES / "none.csv"
    with pytest.raises(ValueError, match=re.escape(str(missing)) + ": no such file"):
        explain.signoff_gains(missing, CASES / "explain_report.json")


# TOLERANCES AND THE WORST

@pytest.mark.parametrize("factor, within", [(1.099, True), (1.101, False), (0.901, True),
                                            (0.899, False)])
def test_current_tolerance(factor, within):
    assert Figure("tt", "Q3 Ic", "mA", 0.5 * factor, 0.5, 0.10, relative=True).within is within


@pytest.mark.parametrize("off, within", [(0.99, True), (1.01, False), (-1.01, False)])
def test_gain_tolerance(off, within):
    assert Figure("tt", "gain", "dB", 6.967 + off, 6.967, 1.0).within is within


@pytest.mark.parametrize("off, within", [(0.049, True), (0.051, False), (-0.051, False)])
def test_vce_tolerance(off, within):
    assert Figure("tt", "Q3A V_CE", "V", 0.824 + off, 0.824, 0.05).within is within


def test_worst_in_both_orders():
    gain = Figure("ss_hot", "gain", "dB", 7.135, 6.635, 1.0)
    current = Figure("tt", "Q1 Ic", "mA", 1.06, 1.0, 0.10, relative=True)
    vce = Figure("ff_cold", "Q3A V_CE", "V", 0.959, 0.994, 0.05)
    assert explain.worst([gain, current, vce]) is vce
    assert explain.worst([vce, current, gain]) is vce
    assert explain.worst([gain, current]) is current
    assert explain.worst([current, gain]) is current


def test_no_current_is_no_base():
    with pytest.raises(ExplainError, match="no base"):
        Figure("tt", "Q3 Ic", "mA", 0.5, 0.0, 0.10, relative=True)


# THE .OP LOG

NAMES = ["@q.xdut.xq3a.qnpn13g2[ic]", "v(outp)", "v(xdut.qep)", "i(vdd)"]


def test_op_log_parses():
    values = explain.parse_op((CASES / "explain_op_tt.out").read_text(), NAMES, "tt")
    assert values["@q.xdut.xq3a.qnpn13g2[ic]"] == 2.493614e-04
    assert values["i(vdd)"] == -1.99489e-03


@pytest.mark.parametrize("case, words", [
    ("explain_op_garbled.out", "is not a number"),
    ("explain_op_missing.out", r"0 lines of i\(vdd\)"),
])
def test_bad_op_log_fails(case, words):
    with pytest.raises(ExplainError, match=words):
        explain.parse_op((CASES / case).read_text(), NAMES, case)


def test_deck_takes_the_corner_grades():
    assert NETLIST.is_file(), "run `make build` first"
    units = explain.netlist_units(NETLIST, RECORD)
    deck = explain.op_deck(kit.corners(LIMITS)["ss_hot"], RECORD, NETLIST, units)
    for line in (".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_wcs",
                 ".lib cornerCAP.lib cap_wcs", ".temp 85", "ITAIL tail 0 2m"):
        assert line in deck.splitlines()
    assert not any(u.name.startswith("QD") for u in units) and len(units) == 12


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExplainError, match="run `make build`"):
        explain.netlist_units(tmp_path / "gilbert_core.spice", RECORD)


# THE SCHEMATIC AT TT

@pytest.fixture(scope="module")
def tt_op(tmp_path_factory):
    assert NETLIST.is_file(), "run `make build` first"
    units = explain.netlist_units(NETLIST, RECORD)
    work = tmp_path_factory.mktemp("explain")
    return units, explain.simulate(RECORD, units, ["tt"], NETLIST, work, LIMITS)["tt"]


def test_op_currents_by_kcl(tt_op):
    units, op = tt_op
    input_ic = sum(op.ic_a[u.name] for u in units if u.group == "input")
    quad_ic = sum(op.ic_a[u.name] for u in units if u.group == "quad")
    assert input_ic == pytest.approx(2.0e-3, rel=0.01)
    assert quad_ic == pytest.approx(op.supply_a, rel=1e-3)


def test_unknown_corner_fails(tmp_path):
    units = explain.netlist_units(NETLIST, RECORD)
    with pytest.raises(ExplainError, match="nokit"):
        explain.simulate(RECORD, units, ["nokit"], NETLIST, tmp_path, LIMITS)


def signoff_files(tmp_path, gain_db):
    """values.csv and report.json as signoff writes them, for the bench and netlist here."""
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncore_gain,tt,%.5f,dB,layout\n" % gain_db)
    inputs = {rel: hashlib.sha256((ROOT / rel).read_bytes()).hexdigest()
              for rel in ("benches/core_gain.sp", "build/netlist/gilbert_core.spice",
                          "benches/startup.sp")}
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.core_gain": gain_db}, "checks": {"spec": {}},
                                  "inputs": inputs}))
    return values, report


def test_command_at_tt(table_dir, tmp_path):
    """The command's path at tt, against gains set beside the predictions (not a run)."""
    from test_wiring import sized_case

    predicted = core.operating_point(RECORD, "tt", 0.316, table_dir, LIMITS).gain_db
    extracted = sized_case(tmp_path)

    record = yaml.safe_load((ROOT / "sizing" / "bias_gen.yaml").read_text())["startup"]
    (tmp_path / "startup" / "tt").mkdir(parents=True)
    (tmp_path / "startup" / "tt" / "post.log").write_text(startup_log(record, "tt"))
    pending = tmp_path / "pending"
    pending.write_text("sizer:*  a prediction outside its tolerance\n")

    def run(gain_db, tag):
        values, report = signoff_files(tmp_path, gain_db)
        return lean_bias("explain", "mixer", "--corners", "tt", "--tables", str(table_dir),
                         "--values", str(values), "--report", str(report),
                         "--startup", str(tmp_path / "startup"), "--pending", str(pending),
                         "--extracted", str(extracted), "--work", str(tmp_path / tag),
                         "--png", str(tmp_path / tag / "gain.png"))

    # the hand case's 5 and 3 ohm take 0.155 dB
    res = run(predicted - 0.3, "near")
    assert res.returncode == 0, res.stdout + res.stderr
    assert re.search(r"^tt gain: predicted .* within$", res.stdout, re.M)
    assert re.search(r"^tt gain with the extracted wiring: predicted .* within$", res.stdout,
                     re.M)
    assert len(re.findall(r"^tt Q\d Ic: ", res.stdout, re.M)) == 6
    assert len(re.findall(r"^tt Q\d[AB] V_CE: ", res.stdout, re.M)) == 12
    assert len(re.findall(r"^tt start-up .* within$", res.stdout, re.M)) == 7
    assert (tmp_path / "near" / "gain.png").is_file()

    res = run(predicted - 0.4, "far")
    assert res.returncode == 1, res.stdout + res.stderr
    assert re.search(r"^tt gain: predicted .* within$", res.stdout, re.M)
    assert re.search(r"^tt gain with the extracted wiring: predicted .* OUTSIDE$", res.stdout,
                     re.M)


@pytest.mark.parametrize("args, words", [
    (["explain", "nokit"], "mixer only"),
    (["explain", "mixer", "--corners", "nokit"], "no locked corner nokit"),
    (["explain", "mixer", "--values", str(VALUES),
      "--report", str(CASES / "explain_report_garbled.json")], "garbled"),
])
def test_command_errors_exit_2(args, words, tmp_path):
    res = lean_bias(*args, "--work", str(tmp_path / "work"), "--png", str(tmp_path / "gain.png"))
    assert res.returncode == 2 and words in res.stderr, res.stdout + res.stderr


def test_report_of_another_netlist_fails(tmp_path):
    bench, netlist = tmp_path / "bench.sp", tmp_path / "core.spice"
    bench.write_text("* bench\n")
    netlist.write_text("* core\n")
    digest = {rel: hashlib.sha256((tmp_path / rel).read_bytes()).hexdigest()
              for rel in ("bench.sp", "core.spice")}
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"inputs": digest}))
    explain.check_inputs(report, tmp_path, ("bench.sp", "core.spice"))
    netlist.write_text("* core, edited\n")
    with pytest.raises(explain.ExplainError, match="another core.spice"):
        explain.check_inputs(report, tmp_path, ("bench.sp", "core.spice"))
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(explain.ExplainError, match="no inputs"):
        explain.check_inputs(report, tmp_path, ("bench.sp",))


# BIAS_GEN LEGS

LEG_LOG = ("i_tail_ma = 1.5\ndac_fs_ua = 272.7\ncmref_drop_v = 0.9\nvblo_v = 2.35\n"
           "vbrf_v = 1.69\n")
LEG_VALUES = {"tail": {"values": {"tt": 1.5e-3 * 1.1}}, "dac": {"values": {"tt": 272.7e-6}},
              "cmfb": {"values": {"tt": 0.9}}, "vb_lo": {"values": {"tt": 2.35}},
              "vb_rf": {"values": {"tt": 1.69}}}


def test_leg_figures_just_past_10_pct():
    legs = {leg: {"values": dict(entry["values"])} for leg, entry in LEG_VALUES.items()}
    legs["tail"]["values"]["tt"] = 1.5e-3 * 1.099
    figures = explain.bias_figures({"tt": LEG_LOG}, legs)
    assert all(figure.within for figure in figures) and len(figures) == 5
    legs["tail"]["values"]["tt"] = 1.5e-3 * 1.101
    tail = [f for f in explain.bias_figures({"tt": LEG_LOG}, legs) if f.name == "tail leg"][0]
    assert not tail.within


def test_leg_figures_missing_fail():
    with pytest.raises(ExplainError, match="vbrf_v"):
        explain.bias_figures({"tt": LEG_LOG.replace("vbrf_v = 1.69\n", "")}, LEG_VALUES)
    legs = {leg: entry for leg, entry in LEG_VALUES.items() if leg != "dac"}
    with pytest.raises(ExplainError, match="no dac value at tt"):
        explain.bias_figures({"tt": LEG_LOG}, legs)


# START-UP

STARTUP = {"lines": {"NTF": {"charge_us": {"tt": 0.10}}, "DACG": {"charge_us": {"tt": 0.50}}},
           "tail_ma": {"tt": 1.4}}


def startup_log(record, corner, scale=1.0):
    """A post.log of the startup bench whose figures sit at `scale` times the record's."""
    lines = ["charge_%s_us = %.6g" % (line.lower(), entry["charge_us"][corner] * scale)
             for line, entry in record["lines"].items()]
    lines.append("tail_at_3v2_ma = %.6g" % (record["tail_ma"][corner] * scale))
    return "vce_max_v = 1.2\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("scale, within", [(1 / 1.199, True), (1 / 1.201, False),
                                           (1 / 0.801, True), (1 / 0.799, False)])
def test_startup_figures_just_past_20_pct(scale, within):
    figures = explain.startup_figures({"tt": startup_log(STARTUP, "tt", scale)}, STARTUP)
    assert [f.name for f in figures] == ["start-up NTF charge", "start-up DACG charge",
                                         "start-up tail at 3.2 V"]
    assert all(f.within == within for f in figures)


def test_startup_figures_missing_fail():
    log = startup_log(STARTUP, "tt")
    with pytest.raises(ExplainError, match="charge_dacg_us"):
        explain.startup_figures({"tt": log.replace("charge_dacg_us", "charge_x_us")}, STARTUP)
    with pytest.raises(ExplainError, match="not a number"):
        explain.startup_figures({"tt": log.replace("= 1.4", "= 1.4.0")}, STARTUP)
    with pytest.raises(ExplainError, match="no NTF charge time at ss_hot"):
        explain.startup_figures({"ss_hot": log}, STARTUP)
    with pytest.raises(ExplainError, match="no startup lines"):
        explain.startup_figures({"tt": log}, {"tail_ma": {"tt": 1.4}})
    with pytest.raises(ExplainError, match="no such file"):
        explain.startup_log(ROOT / "tests" / "cases" / "nokit", "tt")


def test_listed_startup_misses_print_and_stale_rows_fail(tmp_path):
    log = startup_log(STARTUP, "tt").replace("tail_at_3v2_ma = 1.4", "tail_at_3v2_ma = 3.5")
    figures = explain.startup_figures({"tt": log}, STARTUP)
    gating, notes = explain.split_listed(figures, set())
    assert len(gating) == 3 and not notes
    gating, notes = explain.split_listed(figures, {"sizer:startup_tail_at_3v2:tt"})
    assert len(gating) == 2 and all(f.within for f in gating)
    assert len(notes) == 1 and notes[0].endswith("(listed: sizer:startup_tail_at_3v2:tt)")
    with pytest.raises(ExplainError, match="sizer:startup_charge_ntf:tt.*remove"):
        explain.split_listed(figures, {"sizer:startup_charge_ntf:tt"})
    with pytest.raises(ExplainError, match="sizer:startup_charge_x:tt"):
        explain.split_listed(figures, {"sizer:startup_charge_x:tt"})
    # a row of a corner not compared here stands
    gating, notes = explain.split_listed(figures, {"sizer:startup_tail_at_3v2:ss_hot"})
    assert len(gating) == 3 and not notes
    pending = tmp_path / "pending"
    pending.write_text("sizer:*   rows\nsizer:startup_charge_ntf:tt  predicted 0.1 us\n"
                       "miss:startup:x  a case\n")
    assert explain.listed_rows(pending) == {"sizer:startup_charge_ntf:tt"}
    with pytest.raises(ExplainError, match="no such file"):
        explain.listed_rows(tmp_path / "none")
