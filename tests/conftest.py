"""Shared paths of the tests. The built views (make build) must exist: a test that needs one
and finds none fails; it is not skipped."""
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture
def built():
    """Paths of gilbert_core's built views; fails when `make build` has not made them."""
    paths = {"gds": ROOT / "build/gds/gilbert_core.gds",
             "cdl": ROOT / "build/netlist/gilbert_core.cdl",
             "spice": ROOT / "build/netlist/gilbert_core.spice",
             "routes": ROOT / "build/gds/gilbert_core.routes.json"}
    missing = [str(p) for p in paths.values() if not p.is_file()]
    assert not missing, "run `make build` first; missing: %s" % ", ".join(missing)
    return paths


@pytest.fixture(scope="session")
def table_dir():
    """build/tables, made by `make build`; fails when a table is missing."""
    folder = ROOT / "build" / "tables"
    missing = [d + "_" + p for d in ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd")
               for p in ("tt", "ss", "ff") if not (folder / (d + "_" + p + ".npz")).is_file()]
    assert not missing, "run `make build` first; missing tables: %s" % ", ".join(missing)
    return folder


@pytest.fixture
def kit_env(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("PYTHON_EXE", os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
