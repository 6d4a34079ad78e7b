import shutil
import subprocess

from conftest import FAULTS, ROOT

NETLIST = "build/netlist/gilbert_core.spice"


def netlist_copy(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    return tmp_path


def make_netlist(root):
    return subprocess.run(["make", "-s", NETLIST], cwd=root, capture_output=True, text=True,
                          timeout=300)


def test_clean_schematic_gives_a_netlist(tmp_path):
    root = netlist_copy(tmp_path)
    done = make_netlist(root)
    assert done.returncode == 0, done.stderr
    text = (root / NETLIST).read_text()
    assert "\n.subckt gilbert_core " in text
    assert "xschem:" not in done.stderr


def test_pin_direction_fault_stops_the_build(tmp_path):
    root = netlist_copy(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-s", "-i",
                    str(FAULTS / "pin_direction.patch")], cwd=root, check=True)
    done = make_netlist(root)
    assert done.returncode != 0
    assert "xschem: netlist of gilbert_core failed, exit 10\n" in done.stderr
    assert not (root / NETLIST).exists()
