"""Tests of lean_bias.xschem and of `lean-bias schematic`."""

import shutil
from pathlib import Path

import pytest
import yaml

from lean_bias import cli, sizing, xschem
from lean_bias.xschem import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCH = (CASES / "small.sch").read_text()
RECORD = sizing.load(CASES / "record.yaml")


def record_with(**changes):
    """record.yaml with devices.GROUP.KEY set by changes {'GROUP__KEY': value}."""
    data = yaml.safe_load((CASES / "record.yaml").read_text())
    for dotted, value in changes.items():
        group, key = dotted.split("__")
        data["devices"][group][key] = value
    return sizing.from_data(data, "record.yaml")


def test_apply_gives_expected_bytes():
    assert xschem.apply(SCH, RECORD) == (CASES / "small_applied.sch").read_text()


def test_apply_twice_is_once():
    once = xschem.apply(SCH, RECORD)
    assert xschem.apply(once, RECORD) == once


def test_changed_nx_shows():
    out = xschem.apply(SCH, record_with(q__Nx=3))
    assert "{name=Q1\nmodel=npn13G2\nspiceprefix=X\nNx=3\n}" in out
    assert "{name=Q2 model=npn13G2 spiceprefix=X Nx=3}" in out


def test_quoted_value_keeps_quotes():
    out = xschem.apply(SCH, record_with(rd__w_um=5.0))
    assert 'name=R2 w="5e-06" l=2.935e-06' in out


def error(text, record, *words):
    with pytest.raises(SchematicError) as info:
        xschem.apply(text, record, "small.sch")
    msg = str(info.value)
    for word in ("small.sch",) + words:
        assert word in msg
    return msg


def test_error_instance_not_sized():
    extra = SCH + "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9 w=1e-6 l=1e-6 b=0}\n"
    error(extra, RECORD, "R9", "not sized")


def test_error_record_instance_missing():
    error(SCH, record_with(rd__instances=["R2", "R3"]), "R3", "not in the schematic")


def test_error_symbol_does_not_match_model():
    text = SCH.replace("{sg13g2_pr/rppd.sym} 200 -250", "{sg13g2_pr/cap_cmim.sym} 200 -250")
    error(text, RECORD, "R2", "rppd")


def test_error_sized_attribute_missing():
    text = SCH.replace("spiceprefix=X\nb=0\nm=1", "spiceprefix=X\nm=1")
    error(text, RECORD, "R1", "attribute b")


def test_error_attribute_twice():
    text = SCH.replace("Nx=2}", "Nx=2 Nx=4}")
    error(text, RECORD, "Q2", "Nx")


# The command line.

def run(capsys, *argv):
    status = cli.main(list(argv))
    out, err = capsys.readouterr()
    return status, out, err


def copy_cell(tmp_path):
    for sub, name in (("sizing", "gilbert_core.yaml"), ("xschem", "gilbert_core.sch")):
        (tmp_path / sub).mkdir(exist_ok=True)
        shutil.copy(ROOT / sub / name, tmp_path / sub / name)
    return tmp_path / "xschem" / "gilbert_core.sch"


def test_cli_check_committed(capsys):
    status, out, _ = run(capsys, "schematic", "gilbert_core", "--check", "--root", str(ROOT))
    assert status == 0
    assert out == "schematic gilbert_core: matches sizing/gilbert_core.yaml\n"


def test_cli_check_changed_value(tmp_path, capsys):
    sch = copy_cell(tmp_path)
    text = sch.read_text()
    q1a = "{name=Q1A\nmodel=npn13G2\nspiceprefix=X\nNx="
    changed = text.replace(q1a + "2", q1a + "3")
    assert changed != text
    sch.write_text(changed)
    status, out, _ = run(capsys, "schematic", "gilbert_core", "--check", "--root", str(tmp_path))
    assert status == 1
    assert "-Nx=3\n+Nx=2\n" in out
    assert sch.read_text() == changed  # --check writes nothing
    assert run(capsys, "schematic", "gilbert_core", "--root", str(tmp_path))[0] == 0
    assert sch.read_text() == text


def test_cli_missing_record(tmp_path, capsys):
    copy_cell(tmp_path)
    (tmp_path / "sizing" / "gilbert_core.yaml").unlink()
    status, out, err = run(capsys, "schematic", "gilbert_core", "--check", "--root", str(tmp_path))
    assert status == 2
    assert out == ""
    assert err.count("\n") == 1
    assert err.startswith("lean-bias: error: ")
    assert "sizing/gilbert_core.yaml: no such file" in err


def test_cli_bad_value(tmp_path, capsys):
    copy_cell(tmp_path)
    rec = tmp_path / "sizing" / "gilbert_core.yaml"
    rec.write_text(rec.read_text().replace("Nx: 2", "Nx: 11"))
    status, _, err = run(capsys, "schematic", "gilbert_core", "--root", str(tmp_path))
    assert status == 2
    assert err.count("\n") == 1
    assert "gilbert_core.yaml: devices.input.Nx: 11 is outside 1..10" in err


def test_cli_cell_name_differs(tmp_path, capsys):
    copy_cell(tmp_path)
    rec = tmp_path / "sizing" / "gilbert_core.yaml"
    rec.write_text(rec.read_text().replace("cell: gilbert_core", "cell: other"))
    status, _, err = run(capsys, "schematic", "gilbert_core", "--check", "--root", str(tmp_path))
    assert status == 2
    assert "gilbert_core.yaml: cell: 'other' is not 'gilbert_core'" in err
