import dataclasses
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lean_bias import kit, sizing, spec, tables
from lean_bias.analysis import hbt
from lean_bias.analysis.switching import thermal_voltage
from lean_bias.kit import KitError
from lean_bias.ngspice import Job, NgspiceError, run, run_all
from lean_bias.tables import TableError

LIMITS = str(ROOT / "signoff" / "rx_mixer.limits.toml")


def op_values(deck, folder, names):
    log = run(Job("check", deck, str(folder)))
    out = {}
    for name in names:
        hits = re.findall(r"^%s = (\S+)$" % re.escape(name), log, re.M)
        assert len(hits) == 1, "%s: %d values in %s/run.log" % (name, len(hits), folder)
        out[name] = float(hits[0])
    return out


# KIT AND CORNERS

def test_corners_come_from_the_locked_file():
    assert kit.corner_of_process("tt", LIMITS).temp_c == 27
    assert kit.corner_of_process("ss", LIMITS).temp_c == 85
    ff = kit.corner_of_process("ff", LIMITS)
    assert (ff.name, ff.temp_c, ff.hbt) == ("ff_cold", -40, "bcs")
    assert kit.library_line("npn13G2", ff) == ".lib cornerHBT.lib hbt_bcs"
    assert kit.library_line("sg13_hv_pmos", ff) == ".lib cornerMOShv.lib mos_ff"


def test_minimum_lengths_come_from_the_kit():
    assert kit.min_length_um("sg13_hv_nmos") == 0.45
    assert kit.min_length_um("sg13_hv_pmos") == 0.4
    assert tables.mos_lengths("sg13_hv_nmos")[0] == 0.45
    assert len(tables.mos_lengths("sg13_hv_nmos")) >= 6
    assert tables.mos_lengths("sg13_hv_pmos")[-1] == 10.0


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(KitError, match="no such file"):
        kit.corners(str(tmp_path / "none.toml"))
    bad = tmp_path / "bad.toml"
    bad.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = "tt"\n')
    with pytest.raises(KitError, match="garbled"):
        kit.corners(str(bad))
    bad.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(KitError, match="missing or bad key"):
        kit.corners(str(bad))
    bad.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n'
                   'temp = 27\nhbt = "fast"\n')
    with pytest.raises(KitError, match="hbt"):
        kit.corners(str(bad))


def test_nokit_fails(tmp_path, monkeypatch):
    wrong = tmp_path / "nokit.toml"
    wrong.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n'
                     'temp = 27\n')
    with pytest.raises(KitError, match="nokit"):
        kit.corners(str(wrong))
    with pytest.raises(KitError, match="nokit"):
        kit.check_device("nokit")
    with pytest.raises(KitError, match="0 locked corners"):
        kit.corner_of_process("nokit", LIMITS)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="no kit ihp-sg13g2"):
        kit.library_line("npn13G2", kit.corner_of_process("tt", LIMITS))


def test_command_refuses_nokit():
    for args in (["--device", "nokit"], ["--device", "npn13G2", "--corners", "nokit"]):
        res = subprocess.run([sys.executable, "-m", "lean_bias.cli", "tables"] + args,
                             capture_output=True, text=True, cwd=ROOT)
        assert res.returncode == 2, res.stdout + res.stderr
        assert "nokit" in res.stderr


# CROSSINGS

def crossing(name):
    return spec.load(ROOT / "specs/rx_mixer_2g4.yaml", LIMITS).crossings[name]


@pytest.mark.parametrize("name, mos, hbt, res, temp", [
    ("fast_active", "mos_ff", "hbt_bcs", "res_wcs", "85"),
    ("slow_active", "mos_ss", "hbt_wcs", "res_bcs", "-40"),
    ("ff_hot", "mos_ff", "hbt_bcs", "res_bcs", "85"),
])
def test_crossing_decks_take_their_sections_and_temperature(name, mos, hbt, res, temp):
    corner = crossing(name)
    decks = {"cornerMOShv.lib " + mos: tables.mos_deck("sg13_hv_pmos", corner, 1.0),
             "cornerHBT.lib " + hbt: tables.npn_deck(corner, 1),
             "cornerRES.lib " + res: tables.rppd_deck(corner)}
    for section, deck in decks.items():
        assert re.findall(r"(?m)^\.lib .*$", deck) == [".lib " + section]
        assert re.findall(r"(?m)^\.temp .*$", deck) == [".temp " + temp]
        assert deck.startswith("* table ") and " %s (" % name in deck.splitlines()[0]


def test_crossing_runs_are_kept_apart_from_the_locked_ones(tmp_path):
    hot = crossing("ff_hot")
    locked = tables.jobs("npn13G2", kit.corner_of_process("ff", LIMITS), str(tmp_path))
    apart = tables.jobs("npn13G2", hot, str(tmp_path), hot.name)
    assert not {j.name for j in locked} & {j.name for j in apart}
    assert all("npn13G2_ff_hot_Nx" in j.folder for j in apart)
    with pytest.raises(TableError, match="share a name"):
        tables.build(["rppd"], ["ff"], str(tmp_path), LIMITS,
                     crossings=[dataclasses.replace(hot, name="ff")])


# NGSPICE RUNS

def test_a_failed_run_names_its_folder(tmp_path):
    deck = ("* bad\nXM1 d g 0 0 nokit w=1u l=1u\nVD d 0 1\nVG g 0 1\n"
            ".control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match=str(tmp_path / "bad")):
        run(Job("bad", deck, str(tmp_path / "bad")))
    deck = "* quiet miss\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint nokit\nquit\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="not available"):
        run(Job("miss", deck, str(tmp_path / "miss")))


def test_jobs_need_their_own_folders(tmp_path):
    jobs = [Job("a", "* a\n.end\n", str(tmp_path / "one")),
            Job("b", "* b\n.end\n", str(tmp_path / "one"))]
    with pytest.raises(NgspiceError, match="share a run folder"):
        run_all(jobs, 1, progress=lambda text: None)


def test_progress_counts_each_run(tmp_path):
    deck = "* ok\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n"
    lines = []
    jobs = [Job("r%d" % i, deck, str(tmp_path / str(i))) for i in range(3)]
    logs = run_all(jobs, 2, progress=lines.append)
    assert sorted(logs) == ["r0", "r1", "r2"]
    assert sorted(re.search(r"(\d) of 3", line).group(1) for line in lines) == ["1", "2", "3"]


# PARSERS

def test_mos_figures_of_an_exponential_device():
    vgs = tables.vgs_axis()
    vds = tables.vds_axis()
    id_a = 1e-12 * np.exp(vgs[None, None, :] / 0.05) * (1 + 0.1 * vds[None, :, None])
    fig = tables.mos_figures(np.repeat(id_a, 2, axis=0))
    assert np.allclose(fig["gm_id"][:, :, 1:-1], 20.0, rtol=1e-9)
    want = 0.1 / (1 + 0.1 * vds[1:-1])
    assert np.allclose(fig["gds_id"][0, 1:-1, 100], want, rtol=1e-3)


def test_garbled_mos_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("v-sweep v(g) v(d) i(vd)\n0 0 0.05 1e-12\n")
    with pytest.raises(TableError, match="not"):
        tables.parse_mos("sg13_hv_nmos", str(tmp_path))
    (tmp_path / "sweep.txt").write_text("v-sweep v(g) v(d) i(vd)\n0 0 zero 1e-12\n")
    with pytest.raises(TableError, match="cannot read"):
        tables.parse_mos("sg13_hv_nmos", str(tmp_path))
    with pytest.raises(TableError, match="cannot read"):
        tables.parse_mos("sg13_hv_nmos", str(tmp_path / "none"))


FIRST = "%.6g" % tables.NPN_IB_UNIT[0]


def npn_log(rows=None):
    lines = []
    for vce in tables.NPN_VCE:
        for k, ib in enumerate(tables.NPN_IB_UNIT[:6]):
            ic = ib * 500
            lines.append("dc %g %.6g %g %g %.6g 0.1"
                         % (vce, ib, 0.7 + 0.026 * math.log(ic / 1e-6), ic, ib))
            lines.append("ac %g %.6g %g %g" % (vce, ib, ic / 0.026, ic / 0.026 / 500))
        lines.append("end %g" % vce)
    return "\n".join(rows(lines) if rows else lines) + "\n"


def test_npn_log_parses():
    out = tables.parse_npn(npn_log(), "f", 1)
    assert list(out["valid"]) == [6] * len(tables.NPN_VCE)
    assert out["gm_dc"][0, 3] == pytest.approx(out["ic"][0, 3] / 0.026, rel=1e-3)
    assert out["beta_iso"][0, 3] == pytest.approx(500, rel=1e-3)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: [l for l in lines if not l.startswith("end 1.5")], "did not end"),
    (lambda lines: [l.replace("dc 0.2 %s " % FIRST, "dc 0.2 %s x" % FIRST) for l in lines],
     "unparsed"),
    (lambda lines: [l for l in lines if not l.startswith("ac 0.3 %s" % FIRST)], "without its"),
    (lambda lines: [l for l in lines
                    if not l.startswith(("dc 0.3 %s" % FIRST, "ac 0.3 %s" % FIRST))],
     "out of order"),
    (lambda lines: lines + ["dc 0.33 1e-6 0.7 1e-6 1e-9 0"], "axis"),
])
def test_garbled_npn_log_fails(edit, words):
    with pytest.raises(TableError, match=words):
        tables.parse_npn(npn_log(edit), "f", 1)


def test_garbled_rppd_log_fails():
    with pytest.raises(TableError, match="no resistance"):
        tables.parse_rppd("r 0.5 1 1000\n", "f")
    with pytest.raises(TableError, match="unparsed"):
        tables.parse_rppd("r 0.5 1 many\n", "f")


# LOOKUP

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        tables.load("npn13G2", "tt", str(tmp_path))
    (tmp_path / "npn13G2_tt.npz").write_bytes(b"not a table")
    with pytest.raises(TableError, match="garbled"):
        tables.load("npn13G2", "tt", str(tmp_path))
    np.savez(tmp_path / "rppd_tt.npz", meta=np.array("{}"), r=np.ones((2, 2)))
    with pytest.raises(TableError, match="no w_um, l_um"):
        tables.load("rppd", "tt", str(tmp_path))
    with pytest.raises(KitError, match="nokit"):
        tables.load("nokit", "tt", str(tmp_path))


def test_mos_lookup(table_dir):
    nmos = tables.load("sg13_hv_nmos", "tt", table_dir)
    vgs = nmos.vgs_for("gm_id", 12.0, 1.0, 1.0)
    assert nmos.at("gm_id", 1.0, 1.0, vgs) == pytest.approx(12.0, rel=1e-6)
    vgs = nmos.vgs_for("id_w", 1e-6, 1.0, 1.0)
    assert nmos.at("id_w", 1.0, 1.0, vgs) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(TableError, match="reached 0 times"):
        nmos.vgs_for("gm_id", 80.0, 1.0, 1.0)
    with pytest.raises(TableError, match="L 20 um"):
        nmos.at("gm_id", 20.0, 1.0, 1.0)
    with pytest.raises(TableError, match="no figure"):
        nmos.at("gm", 1.0, 1.0, 1.0)


def test_longer_pmos_has_more_intrinsic_gain(table_dir):
    pmos = tables.load("sg13_hv_pmos", "tt", table_dir)
    short, long = (pmos.at("gm_gds", l, 1.0, 1.0) for l in (0.4, 10.0))
    assert long > 10 * short


def test_comparison_limit():
    assert tables.agree(1.0199, 1.0, 0.02)
    assert not tables.agree(1.0201, 1.0, 0.02)
    assert not tables.agree(0.9799, 1.0, 0.02)
    with pytest.raises(TableError):
        tables.agree(float("nan"), 1.0, 0.02)


def test_nmos_gm_id_against_an_op(table_dir, tmp_path):
    """Second simulation: one transistor's .op (@m[gm] / @m[ids]) at L 1 um, VDS 1 V,
    VGS 0.8 V, tt, against the table's numerical d ln(ID)/dVGS, within 2 %."""
    nmos = tables.load("sg13_hv_nmos", "tt", table_dir)
    corner = kit.corner_of_process("tt", LIMITS)
    deck = ("* gm/ID check\n%s\n.temp %g\nVG g 0 0.8\nVD d 0 1.0\n"
            "XM1 d g 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1\n.control\nset numdgt=10\nop\n"
            "let gm = @n.xm1.nsg13_hv_nmos[gm]\nlet ids = @n.xm1.nsg13_hv_nmos[ids]\n"
            "print gm ids\nquit\n.endc\n.end\n"
            % (kit.library_line("sg13_hv_nmos", corner), corner.temp_c))
    op = op_values(deck, tmp_path, ("gm", "ids"))
    assert nmos.at("id_w", 1.0, 1.0, 0.8) * 10 == pytest.approx(op["ids"], rel=1e-4)
    assert tables.agree(nmos.at("gm_id", 1.0, 1.0, 0.8), op["gm"] / op["ids"], 0.02)


# NPN13G2

def test_rppd_table_against_the_kit_formula(table_dir):
    rppd = tables.load("rppd", "tt", table_dir)
    for w, l in ((2.0, 6.675), (4.0, 2.935)):
        assert tables.agree(rppd.resistance(w, l), sizing.rppd_resistance_ohm(w, l, 0), 0.005)
    with pytest.raises(TableError, match="outside"):
        rppd.resistance(0.3, 2.0)


def test_npn_lookup_bounds(table_dir):
    npn = tables.load("npn13G2", "tt", table_dir)
    with pytest.raises(TableError, match="no Nx 3"):
        npn.at("gm_iso", 3, 1e-3, 1.0)
    with pytest.raises(TableError, match="VCE 1.6 V"):
        npn.at("gm_iso", 1, 1e-3, 1.6)
    with pytest.raises(TableError, match="Ic 0.01 A"):
        npn.at("gm_iso", 1, 1e-2, 1.0)


def test_npn_gm_against_two_ops(table_dir, tmp_path):
    """Second simulation at Nx 1, 0.5 mA, V_CE 1.0 V, tt: the isothermal gm as a finite
    difference of two .op runs with selft = 0 at the table's junction temperature, and the
    DC gm as one of two self-heated .op runs, each within 1 % of the table."""
    npn = tables.load("npn13G2", "tt", table_dir)
    corner = kit.corner_of_process("tt", LIMITS)
    ic, vce, step = 0.5e-3, 1.0, 0.25e-3
    vbe = npn.at("vbe", 1, ic, vce)
    devices = {"iso": "npn13G2 Nx=1 selft=0 dtemp=%.6f" % npn.at("dtemp", 1, ic, vce),
               "dc": "npn13G2 Nx=1"}
    # One device a deck: an npn13G2 with selft 0 placed before one with selft 1 takes the
    # later one's self-heating in ngspice 45.
    jobs = []
    for kind, device in devices.items():
        for sign in (-1, 1):
            deck = ("* gm check\n%s\n.temp %g\nVB b 0 %.9f\nVC c 0 %g\nX1 c b 0 0 %s\n"
                    ".control\nset numdgt=10\nop\nlet ic = -i(vc)\nprint ic\nquit\n.endc\n.end\n"
                    % (kit.library_line("npn13G2", corner), corner.temp_c, vbe + sign * step,
                       vce, device))
            jobs.append(Job("%s%+d" % (kind, sign), deck, str(tmp_path / ("%s%+d" % (kind, sign)))))
    logs = run_all(jobs, 4, progress=lambda text: None)
    ics = {name: float(re.search(r"^ic = (\S+)$", log, re.M).group(1))
           for name, log in logs.items()}
    assert (ics["dc-1"] + ics["dc+1"]) / 2 == pytest.approx(ic, rel=0.005)
    assert (ics["iso-1"] + ics["iso+1"]) / 2 == pytest.approx(ic, rel=0.005)
    for kind in devices:
        gm = (ics[kind + "+1"] - ics[kind + "-1"]) / (2 * step)
        assert tables.agree(npn.at("gm_" + kind, 1, ic, vce), gm, 0.01), kind


def test_self_heating_raises_the_dc_gm(table_dir):
    npn = tables.load("npn13G2", "tt", table_dir)
    assert npn.at("gm_dc", 1, 1e-3, 1.5) > 1.2 * npn.at("gm_iso", 1, 1e-3, 1.5)
    assert npn.at("gm_dc", 1, 1e-5, 0.5) == pytest.approx(npn.at("gm_iso", 1, 1e-5, 0.5), rel=0.01)


def test_gm_per_current_falls_with_current_in_both_orders(table_dir):
    npn = tables.load("npn13G2", "tt", table_dir)
    ratios = {ic: hbt.ideal_ratio(npn, 4, ic, 1.0) for ic in (1e-3, 1e-4)}
    assert ratios[1e-4] > ratios[1e-3]
    ratios = {ic: hbt.ideal_ratio(npn, 4, ic, 1.0) for ic in (1e-4, 1e-3)}
    assert ratios[1e-4] > ratios[1e-3]


def test_near_ideal_limit():
    class Flat:
        temp_c = 27.0

        def __init__(self, ratio):
            self.ratio = ratio

        def at(self, figure, nx, ic, vce):
            return self.ratio * ic / thermal_voltage(27.0)

    assert hbt.near_ideal(Flat(0.9501), 1, 1e-4, 1.0)
    assert not hbt.near_ideal(Flat(0.9499), 1, 1e-4, 1.0)
    assert not hbt.near_ideal(Flat(1.0501), 1, 1e-4, 1.0)


def test_r4_nx4_dc_gm_near_ic_over_vt(table_dir):
    npn = tables.load("npn13G2", "tt", table_dir)
    assert hbt.near_ideal(npn, 4, 1e-4, 1.5, "dc")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:tables:r4_nx4_iso: the isothermal gm of Nx 4 at "
                   "0.1 mA is 0.94 Ic/VT at tt, 1.5 V: nf 1.018 and re 7.1 ohm take 6 %")
def test_r4_nx4_isothermal_gm_within_5_percent_of_ic_over_vt(table_dir):
    npn = tables.load("npn13G2", "tt", table_dir)
    assert hbt.near_ideal(npn, 4, 1e-4, 1.5, "iso")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:tables:r4_nx1_1ma: the plan's 0.74 Ic/VT at Nx 1, "
                   "1 mA; the table gives 0.41 isothermal and 0.51 DC (re 28.5 ohm at Nx 1)")
def test_r4_nx1_gm_at_1ma_near_074_ic_over_vt(table_dir):
    npn = tables.load("npn13G2", "tt", table_dir)
    assert hbt.ideal_ratio(npn, 1, 1e-3, 1.5, "iso") == pytest.approx(0.74, abs=0.04)


# KNEE

def curve(points):
    return lambda vce: points[vce]


VCES = [1.5, 1.0, 0.5, 0.3, 0.2, 0.1]


def test_knee_just_past_the_limit():
    flat = {v: 1.0 for v in VCES}
    with pytest.raises(TableError, match="no knee"):
        tables.knee_of(VCES, curve({**flat, 0.1: 0.901}))
    knee = tables.knee_of(VCES, curve({**flat, 0.1: 0.899}))
    assert knee == pytest.approx(0.1 + 0.1 * 0.001 / 0.101)


def test_knee_takes_the_highest_fall_in_both_orders():
    flat = {v: 1.0 for v in VCES}
    high_first = {**flat, 0.5: 0.8, 0.1: 0.5}
    low_first = {**flat, 0.5: 0.95, 0.2: 0.8, 0.1: 0.5}
    assert tables.knee_of(VCES, curve(high_first)) == pytest.approx(1.0 - 0.5 * 0.1 / 0.2)
    assert tables.knee_of(VCES, curve(low_first)) == pytest.approx(0.25)
    with pytest.raises(TableError, match="falling"):
        tables.knee_of(list(reversed(VCES)), curve(flat))


def test_knee_never_asks_past_the_fall():
    asked = []

    def gm(vce):
        asked.append(vce)
        return 1.0 if vce > 0.5 else 0.5
    tables.knee_of(VCES, gm)
    assert asked == [1.5, 1.0, 0.5]


def test_r20_knee_at_ff_cold(table_dir):
    """Nx 1, 0.568 mA, ff_cold: about 0.15 V isothermal and 0.85 V from the DC sweep
    (design review R20), within 0.04 V, one table step near 0.15 V."""
    npn = tables.load("npn13G2", "ff", table_dir)
    assert hbt.knee(npn, 1, 0.568e-3, "iso") == pytest.approx(0.15, abs=0.04)
    assert hbt.knee(npn, 1, 0.568e-3, "dc") == pytest.approx(0.85, abs=0.04)
    assert hbt.quad_floor(npn, 1, 0.568e-3) == 0.4
