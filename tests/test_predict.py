import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from lean_bias import sizing
from lean_bias.analysis import core
from lean_bias.analysis.core import PredictionError
from lean_bias.analysis.mixer import coupled_lo_peak, imbalance, injected_imbalance
from lean_bias.analysis.mixer import redistributed_imbalance, self_mixing_current
from lean_bias.ngspice import Job, run_all
from lean_bias.tables import TableError

LIMITS = str(ROOT / "signoff" / "rx_mixer.limits.toml")
RECORD = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")


@pytest.fixture(scope="module")
def tt(table_dir):
    return core.operating_point(RECORD, "tt", 0.316, table_dir, LIMITS)


def test_units_of_the_core():
    assert core.units_per_device(RECORD, "input") == 2
    assert core.units_per_device(RECORD, "quad") == 2


def test_core_op_at_tt_against_hand_sums(tt):
    """Equal current density in each unit of the input pair and of the quad (0.25 mA a unit
    of Nx 1 and 0.5 mA a unit of Nx 2) gives equal VBE, so V_CE of the input pair is
    VB_LO - VB_RF; the outputs sit one load drop of about 1 mA below VDD."""
    vce = RECORD.bias["vb_lo_v"] - RECORD.bias["vb_rf_v"]
    assert tt.vce_input_v == pytest.approx(vce, abs=0.005)
    assert tt.v_out_v == pytest.approx(3.3 - 2 * tt.ic_quad_a * tt.rl_ohm, abs=1e-9)
    assert tt.ic_input_a == pytest.approx(1e-3, rel=0.005)
    assert tt.eta_tanh == pytest.approx(0.989, abs=0.0005)
    assert 0.96 < tt.eta < tt.eta_tanh - 0.01
    assert tt.gm_eff_s == pytest.approx(1 / (tt.re_ohm + 1 / tt.gm_input_s), rel=0.01)
    assert 6.0 < tt.gain_db < 8.5


def test_worst_stack_corner_is_hot(table_dir):
    points = {c: core.operating_point(RECORD, c, 0.316, table_dir, LIMITS)
              for c in ("tt", "ss_hot", "ff_cold")}
    assert min(points, key=lambda c: points[c].vce_quad_v) == "ss_hot"


def test_unknown_corner_and_missing_tables_fail(table_dir, tmp_path):
    with pytest.raises(PredictionError, match="nokit"):
        core.operating_point(RECORD, "nokit", 0.316, table_dir, LIMITS)
    with pytest.raises(TableError, match="no such table"):
        core.operating_point(RECORD, "tt", 0.316, str(tmp_path), LIMITS)


def test_bent_rppd_is_refused(table_dir):
    data = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")
    group = data.groups["rl"]
    bent = sizing.Group(group.name, group.model, dict(group.size, b=1), None, group.instances)
    record = sizing.Record(data.path, data.cell, data.kit, data.bias, data.targets,
                           dict(data.groups, rl=bent))
    with pytest.raises(PredictionError, match="b = 1"):
        core.operating_point(record, "tt", 0.316, table_dir, LIMITS)


def test_bench_lo(tmp_path):
    assert core.bench_lo(ROOT / "benches" / "core_gain.sp") == 0.316
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param vb_lo = 2.4\n")
    with pytest.raises(PredictionError, match="no .param a_lo"):
        core.bench_lo(deck)
    with pytest.raises(PredictionError, match="cannot read"):
        core.bench_lo(tmp_path / "none.sp")


# COMPARISON WITH SIGNOFF

def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_simulated_values(tmp_path):
    path = values(tmp_path, "row,where,value,unit,netlist\ncore_gain,tt,6.9,dB,layout\n"
                            "other,tt,1,dB,layout\ncore_gain,ss_hot,6.7,dB,layout\n")
    assert core.simulated(path, "core_gain") == {"tt": 6.9, "ss_hot": 6.7}


@pytest.mark.parametrize("text, words", [
    ("row,where\ncore_gain,tt\n", "garbled"),
    ("row,where,value\ncore_gain,tt,high\n", "line 2: value 'high'"),
    ("row,where,value\ncore_gain,tt,6.9\ncore_gain,tt,6.8\n", "line 3: bad or repeated"),
    ("row,where,value\ncore_gain,tt,nan\n", "line 2: bad"),
    ("row,where,value\nother,tt,6.9\n", "no values of row core_gain"),
    ("", "garbled"),
])
def test_garbled_values_fail(tmp_path, text, words):
    with pytest.raises(PredictionError, match=words):
        core.simulated(values(tmp_path, text), "core_gain")


def test_values_one_file_a_corner(tmp_path):
    files = []
    for corner, gain in (("tt", 7.9), ("ss_hot", 7.6), ("ff_cold", 8.1)):
        folder = tmp_path / corner
        folder.mkdir()
        files.append(values(folder, "row,where,value\ncore_gain,%s,%g\n" % (corner, gain)))
    want = {"tt": 7.9, "ss_hot": 7.6, "ff_cold": 8.1}
    assert core.simulated(files, "core_gain") == want
    assert core.simulated(files[::-1], "core_gain") == want


def test_values_corner_in_two_files_fails(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    files = [values(first, "row,where,value\ncore_gain,tt,7.9\n"),
             values(second, "row,where,value\ncore_gain,ss_hot,7.6\ncore_gain,tt,7.8\n")]
    with pytest.raises(PredictionError, match="tt is given in both"):
        core.simulated(files, "core_gain")
    with pytest.raises(PredictionError, match="no values file"):
        core.simulated([], "core_gain")


def test_missing_values_fail(tmp_path):
    with pytest.raises(PredictionError, match="no such file"):
        core.simulated(tmp_path / "none.csv", "core_gain")


def test_gain_tolerance_just_past_1_db():
    rows, worst, ok = core.compare({"tt": 7.999}, {"tt": 7.0})
    assert ok and rows["tt"][3]
    rows, worst, ok = core.compare({"tt": 8.001}, {"tt": 7.0})
    assert not ok and not rows["tt"][3]
    rows, worst, ok = core.compare({"tt": 5.999}, {"tt": 7.0})
    assert not ok


def test_worst_corner_in_both_orders():
    measured = {"tt": 7.0, "ss_hot": 7.0}
    assert core.compare({"tt": 7.5, "ss_hot": 7.2}, measured)[1] == "tt"
    assert core.compare({"tt": 7.2, "ss_hot": 7.5}, measured)[1] == "ss_hot"
    assert core.compare({"ss_hot": 6.5, "tt": 7.2}, measured)[1] == "ss_hot"


def test_a_corner_without_a_simulated_value_fails():
    with pytest.raises(PredictionError, match="ff_cold"):
        core.compare({"tt": 7.0, "ff_cold": 7.0}, {"tt": 7.0})


def test_predict_command_exit_codes(table_dir, tmp_path):
    def predict(text):
        path = values(tmp_path, text)
        return subprocess.run([sys.executable, "-m", "lean_bias.cli", "predict", "gilbert_core",
                               "--tables", str(table_dir), "--against", str(path)],
                              capture_output=True, text=True, cwd=ROOT)

    gain = {c: core.operating_point(RECORD, c, 0.316, table_dir, LIMITS).gain_db
            for c in ("tt", "ss_hot", "ff_cold")}
    near = "row,where,value\n" + "".join("core_gain,%s,%.3f\n" % (c, g - 0.3)
                                        for c, g in gain.items())
    res = predict(near)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "worst corner" in res.stdout
    res = predict(near.replace("ss_hot,%.3f" % (gain["ss_hot"] - 0.3),
                               "ss_hot,%.3f" % (gain["ss_hot"] - 1.01)))
    assert res.returncode == 1 and "schematic gain ss_hot" in res.stdout and "OUTSIDE" in res.stdout
    res = predict("row,where,value\ncore_gain,tt,7.0\n")
    assert res.returncode == 2 and "no simulated value" in res.stderr


def test_predict_command_three_values_files_and_the_extracted_core(table_dir, tmp_path):
    from test_wiring import sized_case
    from lean_bias.analysis import wiring

    netlist = sized_case(tmp_path)
    extracted = {c: core.operating_point(RECORD, c, 0.316, table_dir, LIMITS,
                                         wiring.read(netlist), 2.401e9).gain_db
                 for c in ("tt", "ss_hot", "ff_cold")}

    def predict(offsets):
        files = []
        for corner, gain in extracted.items():
            folder = tmp_path / corner
            folder.mkdir(exist_ok=True)
            files.append(str(values(folder, "row,where,value\ncore_gain,%s,%.4f\n"
                                    % (corner, gain - offsets.get(corner, 0.0)))))
        return subprocess.run([sys.executable, "-m", "lean_bias.cli", "predict", "gilbert_core",
                               "--tables", str(table_dir), "--extracted", str(netlist),
                               "--against"] + files, capture_output=True, text=True, cwd=ROOT)

    res = predict({"tt": 0.19, "ff_cold": -0.19})
    assert res.returncode == 0, res.stdout + res.stderr
    assert "extracted: worst corner" in res.stdout
    res = predict({"ss_hot": 0.21})
    assert res.returncode == 1
    assert "extracted gain ss_hot" in res.stdout and "OUTSIDE" in res.stdout
    res = predict({"ff_cold": -0.21})
    assert res.returncode == 1 and "extracted gain ff_cold" in res.stdout


# SELF-MIXING AGAINST A TRANSIENT

MEASURED = ("dvd_v", "vcm_v", "di_a", "di0_a")


@pytest.fixture(scope="module")
def self_mixing(tmp_path_factory):
    """The gilbert_core schematic at tt with the LO coupled into RF in phase at -30 and
    -10 dBc: signed SI from the load currents and from the pins in both forms (k = 1, no
    sense pair)."""
    netlist = ROOT / "build" / "netlist" / "gilbert_core.spice"
    assert netlist.is_file(), "run `make build` first"
    work = tmp_path_factory.mktemp("self_mixing")
    template = (CASES / "self_mixing_core.sp").read_text()
    template = (template.replace("NETLIST", str(netlist))
                .replace("VB_LO", repr(RECORD.bias["vb_lo_v"]))
                .replace("VB_RF", repr(RECORD.bias["vb_rf_v"])))
    jobs = [Job(str(dbc), template.replace("LEVEL_DBC", str(dbc)), str(work / ("dbc%d" % -dbc)))
            for dbc in (-30, -10)]
    out = {}
    for name, log in run_all(jobs, 2, progress=lambda text: None).items():
        found = dict(re.findall(r"^(%s) = (\S+)$" % "|".join(MEASURED), log, re.M))
        assert set(found) == set(MEASURED), log[-2000:]
        dvd, vcm = float(found["dvd_v"]), float(found["vcm_v"])
        out[int(name)] = {
            "device": imbalance(float(found["di_a"]) - float(found["di0_a"]), 2e-3),
            "redistributed": redistributed_imbalance(dvd, 3.3, vcm),
            "dac": injected_imbalance(dvd, 3.3, vcm),
        }
    return out


def hand_si(point, dbc):
    offset = self_mixing_current(point.eta, point.gm_eff_s, coupled_lo_peak(0.316, dbc))
    return imbalance(offset, 2e-3)


def figures(si, hand=None):
    text = "device %.4f %%, redistributed %.4f %%, DAC form %.4f %%" % tuple(
        100 * si[key] for key in ("device", "redistributed", "dac"))
    return text if hand is None else text + ", hand %.4f %%" % (100 * hand)


@pytest.mark.parametrize("dbc", [-30, -10])
def test_redistributed_form_against_load_currents(self_mixing, dbc):
    si = self_mixing[dbc]
    assert si["redistributed"] == pytest.approx(si["device"], rel=0.01), figures(si)
    assert si["dac"] == pytest.approx(si["redistributed"] / (1 + abs(si["redistributed"])))


def test_self_mixing_at_minus_30_dbc(tt, self_mixing):
    si, hand = self_mixing[-30], hand_si(tt, -30)
    assert abs(si["redistributed"]) == pytest.approx(hand, rel=0.05), figures(si, hand)


def test_self_mixing_at_minus_10_dbc(tt, self_mixing):
    si, hand = self_mixing[-10], hand_si(tt, -10)
    assert abs(si["redistributed"]) == pytest.approx(hand, rel=0.05), figures(si, hand)
