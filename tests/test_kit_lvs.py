"""The kit's KLayout LVS step (lean_bias.checks.kit_lvs), design review R2.

The built gilbert_core matches. A layout-only patch that draws RL1 at half its length, and one
that draws it 10 nm short (0.15 %), each applied to a copy, make it fail. A missing tool, input
or database, a garbled database and a wrong kit fail.
"""
import os
import shutil
import subprocess
import sys

import pytest

from lean_bias import sizing
from lean_bias.checks import kit_lvs
from conftest import FAULTS, ROOT

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "klayout")


def lvs(gds, cdl, run_dir):
    return subprocess.run([sys.executable, "-m", "lean_bias.checks.kit_lvs", "--gds", str(gds),
                           "--cdl", str(cdl), "--run-dir", str(run_dir)],
                          capture_output=True, text=True, cwd=ROOT, timeout=600)


def test_built_core_matches(built, kit_env, tmp_path):
    res = lvs(built["gds"], built["cdl"], tmp_path / "lvs")
    assert res.returncode == 0, res.stdout + res.stderr
    assert "kit LVS gilbert_core: match" in res.stdout


def patched_gds(patch, tmp_path):
    """Apply a layout patch to a copy of the generator and build the copy's GDS."""
    copy = tmp_path / "copy"
    for part in ("layout", "lean_bias", "sizing"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    out = copy / "gilbert_core.gds"
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, PYTHONPATH=str(copy))
    subprocess.run(["klayout", "-zz", "-r", "layout/gilbert_core.py", "-rd", "root=" + str(copy),
                    "-rd", "out=" + str(out)], cwd=copy, env=env, check=True, timeout=300)
    return out


RL_UM = sizing.load(ROOT / "sizing/gilbert_core.yaml").groups["rl"].size["l_um"]


@pytest.mark.parametrize("patch, drawn_l", [("short_rl_layout.patch", "l=%.4g" % (RL_UM / 2)),
                                            ("rl_10nm_short_layout.patch",
                                             "l=%.4g" % (RL_UM - 0.01))])
def test_shorter_rl_in_layout_fails(patch, drawn_l, built, kit_env, tmp_path):
    gds = patched_gds(patch, tmp_path)
    res = lvs(gds, built["cdl"], tmp_path / "lvs")
    assert res.returncode == 1, res.stdout + res.stderr
    assert "FAIL" in res.stdout
    assert drawn_l in res.stdout and "rppd" in res.stdout


def test_missing_inputs_fail(built, kit_env, tmp_path):
    res = lvs(tmp_path / "none.gds", built["cdl"], tmp_path / "lvs")
    assert res.returncode == 1 and "no such file" in res.stdout
    res = lvs(built["gds"], tmp_path / "none.cdl", tmp_path / "lvs")
    assert res.returncode == 1 and "no such file" in res.stdout


def test_missing_python_exe_fails(built, monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nopython"))
    with pytest.raises(kit_lvs.LvsError, match="PYTHON_EXE"):
        kit_lvs.run(str(built["gds"]), str(built["cdl"]), str(tmp_path / "lvs"))


def test_wrong_kit_fails(built, kit_env, monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_lvs.LvsError, match="no kit LVS script"):
        kit_lvs.run(str(built["gds"]), str(built["cdl"]), str(tmp_path / "lvs"))


def test_missing_and_garbled_database_fail(tmp_path):
    with pytest.raises(kit_lvs.LvsError, match="no LVS database"):
        kit_lvs.judge(str(tmp_path / "none.lvsdb"))
    bad = tmp_path / "bad.lvsdb"
    bad.write_text("#%lvsdb-klayout\nJ(\n garbled\n")
    with pytest.raises(kit_lvs.LvsError):
        kit_lvs.judge(str(bad))
