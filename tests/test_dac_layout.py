import json
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import FAULTS, ROOT

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "klayout")
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]   # Metal1 to Metal4


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac")
    out = folder / "dac.gds"
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, PYTHONPATH=str(ROOT), TMPDIR=str(folder))
    res = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "dac.py"),
                          "-rd", "root=%s" % ROOT, "-rd", "out=%s" % out],
                         capture_output=True, text=True, env=env)
    assert res.returncode == 0 and out.stat().st_size > 0, res.stdout + res.stderr
    report = json.loads((folder / "dac.routes.json").read_text())
    layout = db.Layout()
    layout.read(str(out))
    return layout, report


def probe(layout, points, cut=None):
    """The net of each Metal2 point, with Metal1 to Metal4 and their vias joined; `cut` is a
    Metal3 box taken out first."""
    layout = layout.dup()
    top = layout.top_cell()
    if cut is not None:
        shapes = top.shapes(layout.layer(30, 0))
        box = db.DBox(*cut).to_itype(layout.dbu)
        gone = [s for s in shapes.each() if s.box == box]
        assert len(gone) == 1
        shapes.erase(gone[0])
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*ld), "l%d_%d" % ld) for ld in METALS]
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(layers[-1])
    l2n.extract_netlist()
    return [l2n.probe_net(layers[2], db.DPoint(x, y)).cluster_id for x, y in points]


def test_groups_are_common_centroid(drawn):
    _, report = drawn
    cx, cy = report["array_centre"]
    for bit in ("3", "2", "1"):
        x, y = report["centroids"][bit]
        assert abs(x - cx) < 0.01 and abs(y - cy) < 0.01, (bit, x, y)
    marks = ["".join("D" if n.startswith("MUD") else n[2]
                     for r, _, n in report["slots"] if r == row) for row in (0, 1)]
    assert sum(m.count("D") for m in marks) == 5
    assert [m.count("3") for m in marks] == [4, 4]


def test_one_cut_opens_the_msb_leg(drawn):
    layout, report = drawn
    points = report["g3_drains"] + [report["g3_landing"]]
    assert len(points) == 9
    assert len(set(probe(layout, points))) == 1
    cut = probe(layout, points, report["g3_segment"])
    assert len(set(cut[:8])) == 1 and cut[8] != cut[0]


def test_pins_sit_on_their_edges(drawn):
    layout, report = drawn
    x1, y1, x2, y2 = report["ring_um"]
    texts = {}
    for metal in (8, 10, 30, 50):
        for shape in layout.top_cell().shapes(layout.layer(metal, 25)).each():
            texts[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
    for net in ("OUTP", "OUTN"):
        assert y2 - texts[net][1] < 1.0
    for net in ("D4", "D3", "D2", "D1", "D0"):
        assert texts[net][1] - y1 < 1.0
    assert texts["DACG"][0] - x1 < 6.0 and texts["DACG"][0] < 0.0
    assert texts["OUTP"][0] < texts["OUTN"][0]


def test_the_msb_fault_applies(tmp_path):
    for rel in ("layout/dac.py", "xschem/dac.sch"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    patch = FAULTS / "open_dac_msb.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    res = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "FAILED" not in res.stdout and "fuzz" not in res.stdout
