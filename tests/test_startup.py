import math
import os
import subprocess

import pytest
import yaml

from conftest import ROOT
from lean_bias import startup
from lean_bias.analysis.startup import charge_time_s, run_length_s

CASES = ROOT / "tests" / "cases" / "startup"


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" " + " ".join(names) + "\n"
                    + "".join(" " + " ".join("%.10e" % v for v in row) + "\n" for row in rows))


def ramp_run(n=400, stop=10e-6, tail_final=1.4e-3, vce_peak=1.2, peak_at=2e-6):
    """A hand-made run: VDD ramps 0 to 3.6 V in 1 us, every leg rises as 1 - exp(-t / 1 us)
    and one quad sees a triangle of V_CE peaking at vce_peak."""
    times = [stop * k / (n - 1) for k in range(n)]
    vdd = [min(3.6, 3.6 * t / 1e-6) for t in times]
    rise = [1 - math.exp(-t / 1e-6) for t in times]
    tran = {"time": times, "v(vdd)": vdd}
    finals = {"i(vmt)": -tail_final, "i(vrepi)": -270e-6, "i(vcmi)": -20e-6, "v(vblo)": 2.35,
              "v(vbrf)": 1.69, "v(xbias.ntf)": 0.92, "v(xbias.glf)": 1.55,
              "v(xbias.grf)": 0.9}
    for name, final in finals.items():
        tran[name] = [final * r for r in rise]
    for name, drop in (("v(cmref)", 0.9), ("v(dacg)", 0.87), ("v(xbias.pgf)", 0.87)):
        tran[name] = [v - drop * r for v, r in zip(vdd, rise)]
    tran["v(outp)"] = [vce_peak * max(0.0, 1 - abs(t - peak_at) / peak_at) + 1.0 for t in times]
    tran["v(xcore.qep)"] = [1.0 for _ in times]
    for name in ("v(xbias.en)", "v(xbias.eb)"):
        tran[name] = [0.0 for _ in times]
    return tran


def normalised(columns):
    return {startup.column_name(k): v for k, v in columns.items()}


NPNS = [("core_q3a", "outp", "xcore.qep")]
EXPECTED = {"tail": 1.4e-3, "dac": 270e-6, "cmfb": 0.9, "vb_lo": 2.35, "vb_rf": 1.69}


def test_figures_of_a_hand_run():
    tran = ramp_run()
    out, notes = startup.figures(normalised(tran), NPNS, EXPECTED)
    assert notes == []
    assert out["vce_max_v"] == pytest.approx(1.2, abs=0.01)
    assert out["vce_max_us"] == pytest.approx(2.0, abs=0.03)
    # 1 - exp(-t / tau) within 1 % after tau ln 100 = 4.61 us
    assert out["t_tail_us"] == pytest.approx(4.61, abs=0.03)
    assert out["legs_settled"] == 1
    # 10 to 90 % of an exponential: tau ln 9 = 2.20 us
    assert out["charge_ntf_us"] == pytest.approx(2.197, abs=0.03)
    # VDD passes 3.2 V at 0.889 us, where the tail is 1.4 mA (1 - exp(-0.889))
    assert out["tail_at_3v2_ma"] == pytest.approx(1.4 * (1 - math.exp(-0.889)), rel=0.03)


def test_a_leg_just_past_one_percent_is_not_settled():
    tran = ramp_run()
    k = 320                                     # 8.0 us, in the run's last third
    final = tran["i(vmt)"][-1]
    tran["i(vmt)"][k] = final * 1.0101
    out, notes = startup.figures(normalised(tran), NPNS, EXPECTED)
    assert out["legs_settled"] == 0
    assert any(line.startswith("tail within 1 % of its final value only from") for line in notes)
    tran["i(vmt)"][k] = final * 1.0099
    assert startup.figures(normalised(tran), NPNS, EXPECTED)[0]["legs_settled"] == 1


@pytest.mark.parametrize("stop_us, settled", [(6.7, 0), (6.9, 1)])
def test_a_leg_must_hold_over_the_last_third(stop_us, settled):
    """tau 1 us reaches 1 % of its end near 4.52 us; the last third starts at 4.47 or 4.60 us."""
    tran = ramp_run(n=800, stop=stop_us * 1e-6)
    out, _ = startup.figures(normalised(tran), NPNS, EXPECTED)
    assert out["legs_settled"] == settled
    assert out["t_tail_us"] == pytest.approx(4.52, abs=0.03)


@pytest.mark.parametrize("factor, running", [(1.099, 1), (1.101, 0), (0.901, 1), (0.899, 0)])
def test_a_final_value_just_past_10pct_of_size_bias_is_not_running(factor, running):
    expected = dict(EXPECTED, vb_rf=1.69 / factor)
    out, notes = startup.figures(normalised(ramp_run()), NPNS, expected)
    assert out["legs_settled"] == running
    assert any("vb_rf ends at" in line for line in notes) != bool(running)


def test_missing_expected_value_fails():
    expected = {k: v for k, v in EXPECTED.items() if k != "dac"}
    with pytest.raises(startup.StartupError, match="no expected value of dac"):
        startup.figures(normalised(ramp_run()), NPNS, expected)


def test_expected_values_from_the_record(tmp_path):
    got = startup.expected_values(ROOT / "sizing" / "bias_gen.yaml", "tt")
    assert set(got) == set(startup.LEGS) and got["tail"] == pytest.approx(1.403e-3)
    with pytest.raises(startup.StartupError, match="no tail value at nokit"):
        startup.expected_values(ROOT / "sizing" / "bias_gen.yaml", "nokit")
    (tmp_path / "bad.yaml").write_text("legs: [1, 2\n")
    with pytest.raises(startup.StartupError, match="no legs"):
        startup.expected_values(tmp_path / "bad.yaml", "tt")
    with pytest.raises(startup.StartupError, match="no such file"):
        startup.expected_values(tmp_path / "none.yaml", "tt")


def test_the_largest_vce_in_both_orders():
    tran = ramp_run()
    tran["v(outp2)"] = [v + 0.1 for v in tran["v(outp)"]]
    first = [("a", "outp", "xcore.qep"), ("b", "outp2", "xcore.qep")]
    for npns in (first, first[::-1]):
        out, _ = startup.figures(normalised(tran), npns, EXPECTED)
        assert out["vce_max_v"] == pytest.approx(out["vce_b_v"])
        assert out["vce_a_v"] < out["vce_b_v"]


def test_peak_takes_the_first_of_equals():
    assert startup.peak([0, 1, 2], [1.0, 3.0, 3.0]) == (3.0, 1)
    assert startup.peak([0, 1, 2], [3.0, 1.0, 2.0]) == (3.0, 0)


def test_a_stuck_reference_never_settles():
    tran = ramp_run()
    for name in ("i(vmt)", "i(vrepi)", "i(vcmi)"):
        tran[name] = [1e-9 for _ in tran["time"]]
    out, notes = startup.figures(normalised(tran), NPNS, EXPECTED)
    assert out["legs_settled"] == 0
    assert sum("not running" in line for line in notes) == 2      # tail and dac


def test_missing_column_fails():
    tran = ramp_run()
    del tran["v(xbias.ntf)"]
    with pytest.raises(startup.StartupError, match="no column xbias.ntf"):
        startup.figures(normalised(tran), NPNS, EXPECTED)


@pytest.mark.parametrize("case, message", [("garbled.txt", "not a number"),
                                           ("short_row.txt", "has 2 fields"),
                                           ("twice.txt", "named twice"),
                                           ("no_time.txt", "not time"),
                                           ("absent.txt", "no such file")])
def test_bad_files_fail(case, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.read_table(CASES / case)


def test_post_fails_on_an_empty_run_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="tt")
    res = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "lean_bias.startup",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True, env=env)
    assert res.returncode == 1 and "no such file" in res.stderr
    env.pop("SIGNOFF_CORNER")
    res = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "lean_bias.startup",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True, env=env)
    assert res.returncode == 1 and "SIGNOFF_CORNER" in res.stderr


def test_npn_columns_of_the_deck(built):
    deck = (ROOT / "benches" / "startup.sp").read_text()
    npns = startup.npn_columns(deck, [ROOT / "build" / "netlist" / "bias_gen.spice",
                                      ROOT / "build" / "netlist" / "gilbert_core.spice"])
    by = {label: (c, e) for label, c, e in npns}
    assert by["core_q3a"] == ("outp", "xcore.qep")
    assert by["core_q1a"] == ("xcore.qep", "xcore.iep")
    assert by["bias_q1"] == ("xbias.a", "0")
    assert by["bias_qs"] == ("xbias.qsc", "0")
    assert not any(label.startswith("bias_qd") for label in by)
    # every column the figures need is written by the deck
    written = {startup.column_name(n) for line in deck.splitlines()
               if line.startswith("wrdata startup_tran") for n in line.split()[2:]}
    assert {c for _, c, _ in npns} | {e for _, _, e in npns} - {"0"} <= written


def test_charge_time_and_run_length_by_hand():
    # 10 pF through 80 % of 1 V at 80 uA: 0.1 us
    assert charge_time_s(10e-12, 1.0, 80e-6) == pytest.approx(1e-7)
    # 1 us and 5 time constants of 57.36 kHz: 1 + 13.87 us
    assert run_length_s(1e-6, [70e3, 57.36e3]) == pytest.approx(14.87e-6, rel=1e-3)
    with pytest.raises(ValueError):
        charge_time_s(10e-12, 1.0, 0.0)
    with pytest.raises(ValueError):
        run_length_s(1e-6, [])


def test_record_run_length_follows_the_slowest_pole():
    record = yaml.safe_load((ROOT / "sizing" / "bias_gen.yaml").read_text())
    poles = [hz for leg in record["legs"].values() for c, hz in leg["pole_khz"].items()
             if c in ("tt", "ss_hot", "ff_cold")]
    want = math.ceil(run_length_s(1e-6, [p * 1e3 for p in poles]) * 2e6) / 2
    assert record["startup"]["run_us"] == pytest.approx(want)


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    """The start-up bench on the schematic at tt, and its figures (about 40 s)."""
    out = tmp_path_factory.mktemp("startup")
    res = subprocess.run(["signoff", "sim", "signoff/rx_mixer.toml", "startup", "--corner", "tt",
                          "--schematic", "--out", str(out)], cwd=ROOT, capture_output=True,
                         text=True, timeout=900)
    run = out / "spec" / "startup" / "tt"
    assert (run / "startup_tran.txt").is_file(), res.stdout + res.stderr
    deck = (ROOT / "benches" / "startup.sp").read_text()
    npns = startup.npn_columns(deck, [ROOT / "build" / "netlist" / "bias_gen.spice",
                                      ROOT / "build" / "netlist" / "gilbert_core.spice"])
    expected = startup.expected_values(ROOT / "sizing" / "bias_gen.yaml", "tt")
    figures, _ = startup.figures(startup.read_table(run / "startup_tran.txt"), npns, expected)
    return figures, yaml.safe_load((ROOT / "sizing" / "bias_gen.yaml").read_text())["startup"]


def test_schematic_start_up_holds_vce_and_settles(schematic_tt):
    figures, _ = schematic_tt
    assert figures["legs_settled"] == 1
    assert figures["vce_max_v"] <= 1.5
    assert figures["en_end_v"] < 0.1 and figures["eb_end_v"] < 0.1


def test_ntf_charge_time_within_20pct(schematic_tt):
    """As explain compares them: the difference over the simulated figure."""
    figures, record = schematic_tt
    predicted = record["lines"]["NTF"]["charge_us"]["tt"]
    assert abs(predicted - figures["charge_ntf_us"]) <= 0.2 * figures["charge_ntf_us"]


@pytest.mark.xfail(strict=True, reason="listed miss: miss:startup:tail_at_3v2 (the reference "
                   "overshoots after the PG boost ends, and the tail with it)")
def test_tail_at_3v2_within_20pct(schematic_tt):
    figures, record = schematic_tt
    predicted = record["tail_ma"]["tt"]
    assert abs(predicted - figures["tail_at_3v2_ma"]) <= 0.2 * figures["tail_at_3v2_ma"]


def test_tail_at_3v2_is_up(schematic_tt):
    """The plan's bar: about 1 mA of tail before VDD passes 3.2 V."""
    assert schematic_tt[0]["tail_at_3v2_ma"] >= 1.0
