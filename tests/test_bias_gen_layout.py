import dataclasses
import os
import shutil
import subprocess

import pytest
import yaml

from conftest import FAULTS, ROOT
from lean_bias import spec
from lean_bias.analysis import stack
from lean_bias.size import bias

LIMITS = ROOT / "signoff" / "rx_mixer.limits.toml"
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "klayout")


def generate(record, out):
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, PYTHONPATH=str(ROOT))
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "bias_gen.py"),
                           "-rd", "root=%s" % ROOT, "-rd", "out=%s" % out,
                           "-rd", "record=%s" % record],
                          capture_output=True, text=True, env=env)


def sized_with(table_dir, **changes):
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", LIMITS)
    values = dict(the_spec.values)
    values.update({("bias_gen", key): value for key, value in changes.items()})
    the_spec = dataclasses.replace(the_spec, values=values)
    devices = stack.TableDevices(the_spec.corners, table_dir, the_spec.crossings)
    return bias.size(the_spec, bias.read_legs(ROOT / "sizing" / "legs.yaml"), devices)


def test_longer_mirrors_are_drawn(table_dir, tmp_path):
    """mirror_l_um 3.0, which the sizer accepts, puts MPLX over the width of one row."""
    sized = sized_with(table_dir, mirror_l_um=3.0)
    record = tmp_path / "bias_gen.yaml"
    record.write_text(yaml.safe_dump(bias.record_data(sized), sort_keys=False))
    mplx = next(d for d in sized.devices if d.name == "MPLX")
    assert mplx.size["ng"] >= 20
    out = tmp_path / "bias_gen.gds"
    res = generate(record, out)
    assert res.returncode == 0 and out.stat().st_size > 0, res.stdout + res.stderr


def test_garbled_record_stops_the_generator(tmp_path):
    record = tmp_path / "bias_gen.yaml"
    record.write_text("cell: bias_gen\ndevices: [\n")
    out = tmp_path / "bias_gen.gds"
    res = generate(record, out)
    assert res.returncode != 0 or not out.exists()


def test_a_net_missing_from_the_record_stops_the_generator(tmp_path):
    data = yaml.safe_load((ROOT / "sizing" / "bias_gen.yaml").read_text())
    del data["nets"]["MPT"]
    record = tmp_path / "bias_gen.yaml"
    record.write_text(yaml.safe_dump(data, sort_keys=False))
    out = tmp_path / "bias_gen.gds"
    res = generate(record, out)
    assert res.returncode != 0 or not out.exists()


@pytest.mark.parametrize("fault", ["open_filter_cap", "open_tail_filter_cap", "no_startup"])
def test_bias_gen_faults_apply(tmp_path, fault):
    """Each patch still applies to the files it cuts."""
    for rel in ("layout/bias_gen.py", "xschem/bias_gen.sch", "sizing/bias_gen.yaml"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    patch = FAULTS / (fault + ".patch")
    assert patch.read_text().startswith("Deliberate test bug")
    res = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "FAILED" not in res.stdout and "fuzz" not in res.stdout
