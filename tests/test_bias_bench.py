import math
import re

import pytest
import yaml

from conftest import CASES, ROOT
from lean_bias import kit, spec
from lean_bias.analysis import stack
from lean_bias.explain import cap_line
from lean_bias.ngspice import Job, run_all
from lean_bias.size import bias

NETLIST = ROOT / "build" / "netlist" / "bias_gen.spice"
LIMITS = ROOT / kit.LIMITS
POINTS = ("tt", "ss_hot", "ff_cold", "ss_cold")


@pytest.fixture(scope="module")
def sized(table_dir):
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", LIMITS)
    devices = stack.TableDevices(the_spec.corners, table_dir, the_spec.crossings)
    return bias.size(the_spec, bias.read_legs(ROOT / "sizing" / "legs.yaml"), devices)


def deck(corner, record, legs, pole=False):
    unit = record["devices"]["mpdd"]
    models = "\n".join([kit.library_line("sg13_hv_nmos", corner),
                        kit.library_line("npn13G2", corner), kit.library_line("rppd", corner),
                        cap_line(corner)])
    text = (CASES / "bias_gen_op.sp").read_text()
    for key, value in (("MODELS", models), ("TEMP", "%g" % corner.temp_c),
                       ("NETLIST", str(NETLIST)), ("VDD_V", "3.3"),
                       ("TAIL_V", repr(legs["tail"]["node_v"])),
                       ("DAC_W", "%gu" % unit["w_um"]), ("DAC_L", "%gu" % unit["l_um"]),
                       ("DAC_NG", str(unit["ng"]))):
        text = text.replace(key, value)
    if pole:
        # 1 uA into the tail leg's diode node, VDD quiet: the filter's own response
        text = text.replace("VCMI cmi 0 dc 1.0\n", "VCMI cmi 0 dc 1.0\nIPOLE 0 xdut.nt dc 0 ac 1u\n")
        text = text.replace("VDD vdd 0 dc {vdd_v} ac 1", "VDD vdd 0 dc {vdd_v}")
        text = text.replace("meas ac tail_1m find tail_ac at=1Meg",
                            "let h = abs(v(xdut.ntf)) / abs(v(xdut.nt))\n"
                            "meas ac pole_hz when h=0.7071068 fall=1")
    return text


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bias_gen schematic at tt, ss_hot, ff_cold and ss_cold, and the tail filter at tt."""
    assert NETLIST.is_file(), "run `make build` first"
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", LIMITS)
    points = dict(the_spec.crossings, **the_spec.corners)
    record = yaml.safe_load((ROOT / "sizing" / "bias_gen.yaml").read_text())
    legs = yaml.safe_load((ROOT / "sizing" / "legs.yaml").read_text())["legs"]
    work = tmp_path_factory.mktemp("bias_bench")
    jobs = [Job(name, deck(points[name], record, legs), str(work / name)) for name in POINTS]
    jobs.append(Job("pole", deck(points["tt"], record, legs, pole=True), str(work / "pole")))
    out = {}
    for name, log in run_all(jobs, 3, progress=lambda text: None).items():
        found = dict(re.findall(r"^(\S+)\s*=\s*(\S+)", log, re.M))
        out[name] = {key: float(value) for key, value in found.items()
                     if re.fullmatch(r"[-+0-9.eE]+", value)}
    return out


@pytest.mark.parametrize("corner", POINTS)
def test_reference_against_the_hand_sum(sized, bench, corner):
    simulated = bench[corner]["@n.xdut.xmn1.nsg13_hv_nmos[ids]"]
    assert simulated == pytest.approx(sized.reference[corner][0], rel=0.03)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:bias:reference_drift: between ss_cold and ss_hot the schematic's "
                   "reference drifts -33 ppm/C, the hand sum -113 ppm/C")
def test_reference_drift_over_temperature(sized, bench):
    """ss at -40 C (ss_cold) against ss at 85 C (ss_hot), same grades: ppm/C of the current."""
    def drift(cold, hot):
        return (hot - cold) / (0.5 * (hot + cold)) / 125 * 1e6
    name = "@n.xdut.xmn1.nsg13_hv_nmos[ids]"
    simulated = drift(bench["ss_cold"][name], bench["ss_hot"][name])
    predicted = drift(sized.reference["ss_cold"][0], sized.reference["ss_hot"][0])
    print("reference drift: simulated %.0f ppm/C, predicted %.0f ppm/C" % (simulated, predicted))
    assert abs(simulated - predicted) < 60


@pytest.mark.parametrize("corner", ("tt", "ss_hot", "ff_cold"))
def test_leg_values_within_10_pct(sized, bench, corner):
    run = bench[corner]
    simulated = {"tail": -run["i(vtail)"], "dac": -run["i(vrep)"],
                 "cmfb": 3.3 - run["v(cmref)"], "vb_lo": run["v(vblo)"], "vb_rf": run["v(vbrf)"]}
    for leg, value in simulated.items():
        assert value == pytest.approx(sized.legs[leg].values[corner], rel=0.10), leg


def test_tail_mirror_ratio_against_the_op(sized, bench):
    run = bench["tt"]
    simulated = -run["i(vtail)"] / run["@n.xdut.xmn1.nsg13_hv_nmos[ids]"]
    predicted = sized.legs["tail"].values["tt"] / sized.reference["tt"][0]
    assert simulated == pytest.approx(predicted, rel=0.02)


def test_tail_filter_pole_against_an_ac(sized, bench):
    assert bench["pole"]["pole_hz"] == pytest.approx(sized.legs["tail"].pole_hz["tt"], rel=0.10)


def test_dac_supply_transfer_within_3_db(sized, bench):
    leg = sized.legs["dac"]
    unit_a = bias.read_legs(ROOT / "sizing" / "legs.yaml")["dac"]["unit_ua"] * 1e-6
    gm_full = sized.spec["dac.codes"] * unit_a * sized.spec["dac.unit_gm_id"]
    predicted = gm_full * bias.gate_line_ripple(leg.source_ripple, leg.filter_ohm,
                                                leg.filter_pf * 1e-12, 0.0, sized.ripple_hz)
    simulated = bench["tt"]["rep_1m"]
    print("dac leg at 1 MHz: simulated %.3g A/V, predicted %.3g A/V" % (simulated, predicted))
    assert abs(20 * math.log10(simulated / predicted)) <= 3.0


def test_tail_supply_transfer_within_3_db(sized, bench):
    predicted = sized.legs["tail"].transfer
    simulated = bench["tt"]["tail_1m"]
    print("tail leg at 1 MHz: simulated %.3g A/V, predicted %.3g A/V" % (simulated, predicted))
    assert abs(20 * math.log10(simulated / predicted)) <= 3.0
