import re

import pytest
import yaml

from conftest import ROOT
from lean_bias import kit, sizing, spec
from lean_bias.analysis import stack
from lean_bias.explain import cap_line
from lean_bias.ngspice import Job, run_all
from lean_bias.size import bias, dac

LIMITS = ROOT / kit.LIMITS
SPEC = ROOT / "specs" / "rx_mixer_2g4.yaml"
NETLIST = ROOT / "build" / "netlist" / "dac.spice"


def sized_with(table_dir, path=SPEC):
    the_spec = spec.load(path, LIMITS)
    devices = stack.TableDevices(the_spec.corners, table_dir, the_spec.crossings)
    legs = bias.read_legs(ROOT / "sizing" / "legs.yaml")
    biased = bias.size(the_spec, legs, devices)
    core = sizing.load(ROOT / "sizing" / "gilbert_core.yaml")
    return the_spec, biased, dac.size(the_spec, devices, bias.Look(devices), "tt", biased, legs,
                                       core)


@pytest.fixture(scope="module")
def sized(table_dir):
    return sized_with(table_dir)


def test_the_record_is_what_the_sizer_writes(sized):
    record = yaml.safe_load((ROOT / "sizing" / "dac.yaml").read_text())
    assert record == yaml.safe_load(yaml.safe_dump(dac.record_data(sized[2])))


def test_fifteen_units_in_binary_groups_on_their_drain_lines(sized):
    devices = sized[2].devices
    for bit in range(4):
        drains = [d for d in devices if d.name.startswith("MC%d_" % bit)]
        assert len(drains) == 2 ** bit
        assert {d.nodes[0] for d in drains} == {"G%d" % bit}
    units = [d for d in devices if re.fullmatch(r"MU\d_\d+", d.name)]
    assert len(units) == 15 and {d.nodes[1] for d in units} == {"DACG"}


@pytest.mark.parametrize("values, missed", [
    ((0.2500, 0.2501), []),
    ((0.2501, 0.2499), ["b"]),
    ((0.2499, 0.2501), ["a"]),
    ((0.2499, 0.2498), ["a", "b"]),
])
def test_a_point_just_under_its_floor_is_refused(values, missed):
    margins = [("tt at 3.3 V", "a", values[0], 0.25), ("ff_hot at 3.6 V", "b", values[1], 0.25)]
    if not missed:
        dac.refuse(margins)
        return
    with pytest.raises(dac.DacError, match="misses %d headroom" % len(missed)) as err:
        dac.refuse(margins)
    for name in "ab":
        assert (": %s " % name in str(err.value)) is (name in missed)


def test_switches_that_eat_the_headroom_are_refused(table_dir, tmp_path):
    text = re.sub(r"switch_drop_mv: \d+", "switch_drop_mv: 300", SPEC.read_text())
    assert "switch_drop_mv: 300" in text
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    with pytest.raises(dac.DacError, match="cascode VSD"):
        sized_with(table_dir, path)


def test_a_code_count_the_cell_does_not_have_is_refused(table_dir, tmp_path):
    path = tmp_path / "spec.yaml"
    text = re.sub(r"codes: 15\b", "codes: 31", SPEC.read_text())
    assert "codes: 31" in text
    path.write_text(text)
    with pytest.raises(dac.DacError, match="4 magnitude bits"):
        sized_with(table_dir, path)


def test_the_cascode_gate_ripple_against_an_ac_run(sized, tmp_path):
    """The dac schematic alone at +15, tt: DACG and both outputs held VDD-referenced, so the
    full-scale ripple a volt of VDD at 1 MHz comes from VC and through the on switches' gates,
    held at VSS; within 3 dB of the sizer."""
    assert NETLIST.is_file(), "run `make build` first"
    the_spec, biased, cell = sized
    tt = the_spec.corners["tt"]
    models = "\n".join([kit.library_line("sg13_hv_nmos", tt), kit.library_line("rppd", tt),
                        cap_line(tt)])
    vsg = biased.legs["dac"].line_v["tt"]
    deck = ("* cascode gate ripple\n%s\n.temp 27\n.include %s\n"
            "VDD vdd 0 dc 3.3 ac 1\nVDG vdd dacg dc %r\nVOP vdd outp dc 0.9\nVON vdd outn dc 0.9\n"
            "VD4 d4 0 0\nVD3 d3 0 3.3\nVD2 d2 0 3.3\nVD1 d1 0 3.3\nVD0 d0 0 3.3\n"
            "Xdac vdd 0 dacg outp outn d4 d3 d2 d1 d0 dac\n"
            ".control\nac lin 1 1Meg 1Meg\nlet r = abs(i(vop)) * 1e6\necho \"ripple_ua_v = $&r\"\n"
            ".endc\n.end\n" % (models, NETLIST, vsg))
    log = run_all([Job("ripple", deck, str(tmp_path / "ripple"))], 1,
                  progress=lambda text: None)["ripple"]
    simulated = float(re.search(r"^ripple_ua_v = (\S+)$", log, re.M).group(1))
    predicted = abs(complex(*cell.supply_transfer)) * 1e6
    assert 0.7071 < simulated / predicted < 1.4142, (simulated, predicted)
