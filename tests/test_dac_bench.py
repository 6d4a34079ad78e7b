import re

import pytest
import yaml

from conftest import CASES, ROOT
from lean_bias import dac_bench, kit, spec
from lean_bias.analysis import stack
from lean_bias.explain import cap_line
from lean_bias.ngspice import Job, run_all

DAC = CASES / "dac"
LIMITS = ROOT / kit.LIMITS
NETLISTS = [ROOT / "build" / "netlist" / name for name in ("bias_gen.spice", "dac.spice")]


@pytest.fixture
def states():
    return dac_bench.read_codes(DAC / "codes_tt.txt")


def write(tmp_path, states):
    """A sweep file of these states, in the columns of the deck."""
    path = tmp_path / "dac_codes.txt"
    rows = [" ".join(dac_bench.COLUMNS)]
    for k in sorted(states, reverse=True):
        rows.append(" ".join("%.12e" % states[k][c] for c in dac_bench.COLUMNS))
    path.write_text("\n".join(rows) + "\n")
    return path


def moved(states, code, amps):
    """The states with `amps` more differential current at a code of the positive side."""
    k = dac_bench.CODES + 1 + code
    out = {key: dict(row) for key, row in states.items()}
    out[k]["i_outp"] += amps
    return out


# READER

def test_the_case_holds_32_code_states_between_its_sweep_points(states):
    assert sorted(states) == list(range(32))
    assert states[31]["v-sweep"] == 31.0


@pytest.mark.parametrize("name, says", [
    ("codes_garbled.txt", "not a number"),
    ("codes_missing_state.txt", "no point at code state(s) 23"),
    ("codes_bad_columns.txt", "columns"),
    ("codes_absent.txt", "no such file"),
])
def test_a_garbled_or_short_sweep_fails(name, says):
    with pytest.raises(dac_bench.DacBenchError, match=re.escape(says)):
        dac_bench.read_codes(DAC / name)


def test_a_code_line_at_the_wrong_level_fails(states):
    dac_bench.check_levels(states, 3.3)
    states[20]["v(d2)"] = 3.3 * 0.98
    with pytest.raises(dac_bench.DacBenchError, match=r"code \+4: v\(d2\)"):
        dac_bench.check_levels(states, 3.3)


def test_the_prediction_of_a_corner_not_in_the_record_fails(tmp_path):
    assert dac_bench.predicted_full_scale(ROOT / "sizing" / "dac.yaml", "tt") > 0
    with pytest.raises(dac_bench.DacBenchError, match="no predicted full_scale_ua at nokit"):
        dac_bench.predicted_full_scale(ROOT / "sizing" / "dac.yaml", "nokit")
    bad = tmp_path / "dac.yaml"
    bad.write_text("predicted: {tt: {full_scale_ua: -3}}\n")
    with pytest.raises(dac_bench.DacBenchError, match="is -3"):
        dac_bench.predicted_full_scale(bad, "tt")


# FIGURES

def test_figures_of_the_case(states):
    out = dac_bench.figures(states, 271.2)
    assert out["full_scale_ua"] == pytest.approx(273.5676, abs=1e-3)
    assert out["unit_ua"] == pytest.approx(273.5676 / 15, abs=1e-4)
    assert out["fs_error_pct"] == pytest.approx((273.5676 / 271.2 - 1) * 100, abs=1e-3)
    assert out["monotonic"] == 1
    assert out["min_step_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert out["leak_p0_na"] == pytest.approx(0.00709, abs=1e-4)


def test_a_step_just_backwards_is_not_monotonic(states):
    unit = dac_bench.figures(states, 271.2)["unit_ua"] * 1e-6
    ahead = dac_bench.figures(moved(states, 6, -unit * 0.999), 271.2)
    assert ahead["monotonic"] == 1 and ahead["min_step_lsb"] == pytest.approx(0.001, abs=1e-4)
    back = dac_bench.figures(moved(states, 6, -unit * 1.001), 271.2)
    assert back["monotonic"] == 0 and back["min_step_lsb"] == pytest.approx(-0.001, abs=1e-4)


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_the_least_step_wherever_it_sits(states, first, second):
    unit = dac_bench.figures(states, 271.2)["unit_ua"] * 1e-6
    both = moved(moved(states, first, -0.4 * unit), second, -0.7 * unit)
    assert dac_bench.figures(both, 271.2)["min_step_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_swapped_outputs_still_move_one_way(states):
    swapped = {k: dict(row, i_outp=row["i_outn"], i_outn=row["i_outp"])
               for k, row in states.items()}
    out = dac_bench.figures(swapped, 271.2)
    assert out["monotonic"] == 1 and out["min_step_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_the_negative_zero_joins_the_negative_side(states):
    """-1 to -0 is a step, -0 to +0 is not: a large -0 breaks monotonic, a large +0 too."""
    unit = dac_bench.figures(states, 271.2)["unit_ua"] * 1e-6
    low = {k: dict(row) for k, row in states.items()}
    low[15]["i_outn"] += 1.5 * unit
    assert dac_bench.figures(low, 271.2)["monotonic"] == 0
    high = {k: dict(row) for k, row in states.items()}
    high[16]["i_outp"] += 1.5 * unit
    assert dac_bench.figures(high, 271.2)["monotonic"] == 0


@pytest.mark.parametrize("scale, row_met", [(0.899, False), (0.901, True), (1.099, True),
                                            (1.101, False)])
def test_full_scale_error_around_the_rows_limits(states, scale, row_met):
    full = dac_bench.figures(states, 271.2)["full_scale_ua"]
    error = dac_bench.figures(states, full / scale)["fs_error_pct"]
    assert (-10 <= error <= 10) is row_met


def test_main_prints_figures_and_fails_without_its_environment(tmp_path, states, monkeypatch,
                                                                capsys):
    write(tmp_path, states)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert dac_bench.main([str(tmp_path), str(ROOT / "sizing" / "dac.yaml")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^monotonic = 1$", out, re.M)
    assert re.search(r"^full_scale_ua = 273\.56", out, re.M)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert dac_bench.main([str(tmp_path), str(ROOT / "sizing" / "dac.yaml")]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# SCHEMATIC RUN AT TT

def header(corner):
    models = "\n".join([kit.library_line("sg13_hv_nmos", corner),
                        kit.library_line("npn13G2", corner), kit.library_line("rppd", corner),
                        cap_line(corner)])
    includes = "\n".join(".include %s" % path for path in NETLISTS)
    return ("* dac_cell on the schematics\n%s\n.temp %g\n.param vdd = 3.3\n%s\n"
            % (models, corner.temp_c, includes))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The dac_cell bench on the bias_gen and dac schematics at tt with VSG and the unit's VSD
    at +15; and OUTP's output resistance again from two .op points 100 mV apart."""
    for path in NETLISTS:
        assert path.is_file(), "run `make build` first"
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", LIMITS)
    tt = the_spec.corners["tt"]
    body = (ROOT / "benches" / "dac_cell.sp").read_text().split("\n", 1)[1]
    bench = header(tt) + body.replace(
        "wrdata dac_codes.txt", "let vsg = v(vdd)[0] - v(dacg)[0]\n"
        "let vsd = v(vdd)[0] - v(xdac.u3_1)[0]\necho \"vsg_v = $&vsg\"\n"
        "echo \"vsd_v = $&vsd\"\nwrdata dac_codes.txt")
    control = body.index(".control")
    second = (header(tt) + body[:control]
              + ".option reltol=1e-7 abstol=1e-16 vntol=1e-12\n.control\n"
              "dc vop 0.85 0.95 0.1\nlet i_outp = -i(vop)\n"
              "let r = 0.1 / (i_outp[1] - i_outp[0]) / 1e6\necho \"r_dc_mohm = $&r\"\n"
              ".endc\n.end\n")
    work = tmp_path_factory.mktemp("dac_cell")
    jobs = [Job("bench", bench, str(work / "bench")), Job("second", second, str(work / "second"))]
    logs = run_all(jobs, 2, progress=lambda text: None)
    found = {}
    for log in logs.values():
        found.update({k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", log, re.M)})
    states = dac_bench.read_codes(work / "bench" / "dac_codes.txt")
    dac_bench.check_levels(states, 3.3)
    found.update(dac_bench.figures(states, dac_bench.predicted_full_scale(
        ROOT / "sizing" / "dac.yaml", "tt")))
    return found


def test_unit_and_full_scale_against_the_table(schematic, table_dir):
    """The unit's current from the gm/ID table at the simulated VSG and VSD, within 2 %."""
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", LIMITS)
    devices = stack.TableDevices(the_spec.corners, table_dir, the_spec.crossings)
    unit = yaml.safe_load((ROOT / "sizing" / "dac.yaml").read_text())["devices"]["mu3_1"]
    table = devices.table("sg13_hv_pmos", "tt")
    hand = table.at("id_w", unit["l_um"], schematic["vsd_v"], schematic["vsg_v"]) * unit["w_um"]
    assert schematic["unit_ua"] == pytest.approx(hand * 1e6, rel=0.02)
    assert schematic["full_scale_ua"] == pytest.approx(15 * hand * 1e6, rel=0.02)


def test_full_scale_against_the_sizer(schematic):
    assert abs(schematic["fs_error_pct"]) < 3


def test_output_resistance_against_two_op_points(schematic):
    assert schematic["r_out_mohm"] == pytest.approx(schematic["r_dc_mohm"], rel=0.05)
