import math
import re
import subprocess

import pytest

from lean_bias.analysis.dac import imbalance_at_code, unit_current
from lean_bias.analysis.filter import attenuation_db, cmim_area_um2, pole_hz
from lean_bias.analysis.mixer import (coupled_lo_peak, conversion_gain, degenerated_gm, gain_db,
                                      iip3_bound_dbm, imbalance, injected_imbalance,
                                      self_mixing_current)
from lean_bias.analysis.noise import core_input_noise, nf_db, pair_shared_fraction
from lean_bias.analysis.switching import switch_efficiency, thermal_voltage
from lean_bias.benches import spiceinit

GARBLED = [math.nan, "0.3", None, True, [0.3], complex(0.3, 0)]


# Thermal voltage

def test_thermal_voltage_at_27c():
    assert thermal_voltage(27.0) == pytest.approx(25.8649e-3, rel=1e-5)


def test_thermal_voltage_just_above_absolute_zero():
    assert thermal_voltage(-273.14) > 0
    for bad in [-273.15, -273.16] + GARBLED:
        with pytest.raises(ValueError, match="temp_c"):
            thermal_voltage(bad)


# Switch efficiency

def test_hard_switched_efficiency_is_exactly_one():
    assert switch_efficiency(math.inf) == 1.0


def test_efficiency_at_0dbm_lo():
    assert round(switch_efficiency(0.316, 27.0), 3) == 0.989


def test_efficiency_small_lo_is_linear():
    # tanh(x) ~ x: eta = (pi/2) x <sin^2> = pi A / (8 VT)
    a = 1e-3
    assert switch_efficiency(a) == pytest.approx(math.pi * a / (8 * thermal_voltage(27.0)),
                                                 rel=1e-3)


def test_efficiency_grows_with_lo():
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        grows = switch_efficiency(first) < switch_efficiency(second)
        assert grows == (first < second)


def test_efficiency_falls_with_temperature():
    for first, second in ((27.0, 85.0), (85.0, 27.0)):
        falls = switch_efficiency(0.316, first) > switch_efficiency(0.316, second)
        assert falls == (first < second)


def test_efficiency_converged_at_256_points():
    assert switch_efficiency(0.316, points=256) == pytest.approx(switch_efficiency(0.316),
                                                                 abs=1e-12)


def test_large_finite_lo_stays_a_valid_efficiency():
    eta = switch_efficiency(1e4)
    assert eta == 1.0
    assert conversion_gain(eta, 1e-3, 1000.0) == pytest.approx(2 / math.pi)


def test_efficiency_bad_inputs():
    assert switch_efficiency(0.0) == 0.0
    for bad in [-1e-12, -math.inf] + GARBLED:
        with pytest.raises(ValueError, match="a_lo_v"):
            switch_efficiency(bad)
    assert 0 < switch_efficiency(0.316, points=16) < 1
    for bad in (15, 0, -16, 16.0, "16", True):
        with pytest.raises(ValueError, match="points"):
            switch_efficiency(0.316, points=bad)
    with pytest.raises(ValueError, match="points"):
        switch_efficiency(math.inf, points=15)


# Transconductance and gain

def test_degenerated_gm():
    assert degenerated_gm(208.0, 26.0) == pytest.approx(1 / 234.0)
    assert degenerated_gm(0.0, 1 / 2.7e-3) == pytest.approx(2.7e-3)
    assert degenerated_gm(208.0, 0.0) == pytest.approx(1 / 208.0)


def test_degenerated_gm_bad_inputs():
    with pytest.raises(ValueError, match="positive"):
        degenerated_gm(0.0, 0.0)
    for bad in [-1e-9] + GARBLED:
        with pytest.raises(ValueError, match="re_ohm"):
            degenerated_gm(bad, 26.0)
        with pytest.raises(ValueError, match="dvbe_dic_ohm"):
            degenerated_gm(208.0, bad)


def test_conversion_gain():
    assert conversion_gain(1.0, 1 / 234.0, 900.0) == pytest.approx(2 / math.pi * 900 / 234)
    assert conversion_gain(0.5, 1e-3, 1000.0, alpha=0.99) == pytest.approx(0.315126, rel=1e-5)


def test_conversion_gain_limits():
    conversion_gain(0.0, 1e-3, 1e3)
    conversion_gain(1.0, 1e-3, 1e3, alpha=1.0)
    for eta in (1 + 1e-12, -1e-12):
        with pytest.raises(ValueError, match="eta"):
            conversion_gain(eta, 1e-3, 1e3)
    for alpha in (0.0, -0.5, 1 + 1e-12):
        with pytest.raises(ValueError, match="alpha"):
            conversion_gain(1.0, 1e-3, 1e3, alpha=alpha)
    for bad in [-1e-12] + GARBLED:
        with pytest.raises(ValueError, match="gm_s"):
            conversion_gain(1.0, bad, 1e3)
        with pytest.raises(ValueError, match="rl_ohm"):
            conversion_gain(1.0, 1e-3, bad)
    for bad in GARBLED:
        with pytest.raises(ValueError, match="eta"):
            conversion_gain(bad, 1e-3, 1e3)


def test_gain_db():
    assert gain_db(10.0) == pytest.approx(20.0)
    assert gain_db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    for bad in [0.0, -1.0] + GARBLED:
        with pytest.raises(ValueError, match="^g "):
            gain_db(bad)


# Self-mixing offset

def test_self_mixing_current():
    assert self_mixing_current(1.0, 5e-3, 0.01) == pytest.approx(31.831e-6, rel=1e-4)
    assert self_mixing_current(0.0, 5e-3, 0.01) == 0.0


def test_self_mixing_bad_inputs():
    for bad in [-1e-12] + GARBLED:
        with pytest.raises(ValueError, match="a_coupled_v"):
            self_mixing_current(1.0, 5e-3, bad)
        with pytest.raises(ValueError, match="gm_s"):
            self_mixing_current(1.0, bad, 0.01)
    with pytest.raises(ValueError, match="eta"):
        self_mixing_current(1.0001, 5e-3, 0.01)


def test_coupled_lo_peak():
    assert coupled_lo_peak(1.0, -20.0) == pytest.approx(0.1)
    assert coupled_lo_peak(0.316, 0.0) == pytest.approx(0.316)
    for bad in GARBLED:
        with pytest.raises(ValueError, match="level_dbc"):
            coupled_lo_peak(0.316, bad)
    for bad in [-0.1] + GARBLED:
        with pytest.raises(ValueError, match="a_lo_v"):
            coupled_lo_peak(bad, -10.0)


# Imbalance

def test_imbalance_is_signed():
    assert imbalance(100e-6, 2.5e-3) == pytest.approx(0.04)
    assert imbalance(-100e-6, 2.5e-3) == pytest.approx(-0.04)


def test_imbalance_bad_bias():
    for bad in [0.0, -1e-12] + GARBLED:
        with pytest.raises(ValueError, match="i_bias_a"):
            imbalance(1e-6, bad)
    for bad in GARBLED:
        with pytest.raises(ValueError, match="di_a"):
            imbalance(bad, 2e-3)


def test_injected_imbalance_matches_the_dac():
    # RL 900 ohm, 2 mA tail: 0.9 V load drop at code 0
    rl, i_tail = 900.0, 2e-3
    unit = unit_current(0.12, i_tail)
    delta = rl * 15 * unit
    assert injected_imbalance(delta, 3.3, 2.4) == pytest.approx(0.12)
    assert injected_imbalance(-delta, 3.3, 2.4) == pytest.approx(-0.12)
    assert injected_imbalance(rl * 4 * unit, 3.3, 2.4) == pytest.approx(
        imbalance_at_code(4, unit, i_tail))
    assert injected_imbalance(0.0, 3.3, 2.4) == 0.0


def test_injected_imbalance_bad_supply():
    assert injected_imbalance(0.01, 2.4 + 1e-9, 2.4) > 0
    for vdd in (2.4, 2.4 - 1e-9):
        with pytest.raises(ValueError, match="v_vdd_v"):
            injected_imbalance(0.01, vdd, 2.4)
    for bad in GARBLED:
        with pytest.raises(ValueError, match="delta_vd_v"):
            injected_imbalance(bad, 3.3, 2.4)
        with pytest.raises(ValueError, match="v_cm_v"):
            injected_imbalance(0.01, 3.3, bad)


# IIP3 bound

def test_iip3_bound_falls_with_gain():
    for first, second in ((0.0, 10.0), (10.0, 0.0)):
        change = iip3_bound_dbm(0.9, second) - iip3_bound_dbm(0.9, first)
        assert change == pytest.approx(first - second)


def test_iip3_bound_from_swing():
    # 1 V peak into 50 ohm is 10 mW, 10 dBm
    assert iip3_bound_dbm(1.0, 0.0, p1db_to_iip3_db=0.0) == pytest.approx(10.0)
    assert iip3_bound_dbm(1.0, 0.0, p1db_to_iip3_db=0.0, r_ohm=100.0) == pytest.approx(
        10.0 - 10 * math.log10(2))


def test_iip3_bound_bad_inputs():
    for bad in [0.0, -0.9] + GARBLED:
        with pytest.raises(ValueError, match="swing_peak_v"):
            iip3_bound_dbm(bad, 6.8)
        with pytest.raises(ValueError, match="r_ohm"):
            iip3_bound_dbm(0.9, 6.8, r_ohm=bad)
    for bad in GARBLED:
        with pytest.raises(ValueError, match="gain_db"):
            iip3_bound_dbm(0.9, bad)
    with pytest.raises(ValueError, match="p1db_to_iip3_db"):
        iip3_bound_dbm(0.9, 6.8, p1db_to_iip3_db=-1e-9)


# Noise figure

def test_nf_of_the_reference_noise():
    assert nf_db(4.24e-9, 50.0, 300.0) == pytest.approx(13.6, abs=0.05)
    assert nf_db(4.24e-9, 50.0, 290.0) == pytest.approx(13.7, abs=0.05)
    assert nf_db(4.24e-9, 50.0) == nf_db(4.24e-9, 50.0, 290.0)


def test_noiseless_nf_is_zero():
    assert nf_db(0.0, 50.0) == 0.0


def test_nf_bad_inputs():
    for bad in [-1e-12] + GARBLED:
        with pytest.raises(ValueError, match="vn_v_rthz"):
            nf_db(bad, 50.0)
    for bad in [0.0, -50.0] + GARBLED:
        with pytest.raises(ValueError, match="rs_ohm"):
            nf_db(4e-9, bad)
        with pytest.raises(ValueError, match="temp_k"):
            nf_db(4e-9, 50.0, bad)


# Core noise terms

POINT = dict(temp_k=300.0, re_ohm=208.0, gm_in_s=1 / 26.0, rb_in_ohm=100.0, rl_ohm=1000.0,
             gain_vv=5.0, i_tail_a=2e-3, a_lo_v=0.316)


def test_core_noise_terms_by_hand():
    terms = core_input_noise(**POINT)
    # 4kT at 300 K = 1.65678e-20
    assert terms["input_pair"] == pytest.approx(3.7443e-18, rel=1e-4)      # 2 x 4kT (100 + 13)
    assert terms["degeneration"] == pytest.approx(6.8922e-18, rel=1e-4)    # 2 x 4kT 208
    assert terms["loads"] == pytest.approx(6.6271e-19, rel=1e-4)           # 2 x 4kT 1k / 50
    assert terms["quad"] == pytest.approx(1.3511e-18, rel=1e-4)            # q 2m 0.10541 1M / 25
    parts = [v for k, v in terms.items() if k != "total"]
    assert terms["total"] == pytest.approx(sum(parts))
    assert set(terms) == {"input_pair", "degeneration", "loads", "quad", "total"}


def test_pair_shared_fraction():
    # 1 with no LO; 2 / (pi x) for a large x = A / 2VT
    assert pair_shared_fraction(0.0, 300.0) == 1.0
    assert pair_shared_fraction(0.316, 300.0) == pytest.approx(0.105412, rel=1e-5)
    x = 10.0 / (2 * 0.0258520)
    assert pair_shared_fraction(10.0, 300.0) == pytest.approx(2 / (math.pi * x), rel=1e-4)


def test_quad_noise_without_lo():
    # both devices always share: 2 q I_tail RL^2 / (2 G^2)
    quad = core_input_noise(**dict(POINT, a_lo_v=0.0))["quad"]
    assert quad == pytest.approx(1.2817e-17, rel=1e-4)


def test_quad_noise_vanishes_when_hard_switched():
    assert core_input_noise(**dict(POINT, a_lo_v=math.inf))["quad"] == 0.0
    strong = core_input_noise(**dict(POINT, a_lo_v=1e3))["quad"]
    assert strong < 1e-3 * core_input_noise(**POINT)["quad"]


def test_quad_noise_grows_as_lo_falls():
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        noise_first = core_input_noise(**dict(POINT, a_lo_v=first))["quad"]
        noise_second = core_input_noise(**dict(POINT, a_lo_v=second))["quad"]
        assert (noise_first > noise_second) == (first < second)


def test_core_noise_bad_inputs():
    for name in ("temp_k", "gm_in_s", "gain_vv", "i_tail_a"):
        for bad in [0.0, -1.0] + GARBLED:
            with pytest.raises(ValueError, match=name):
                core_input_noise(**dict(POINT, **{name: bad}))
    for name in ("re_ohm", "rb_in_ohm", "rl_ohm", "a_lo_v"):
        for bad in [-1e-12] + GARBLED:
            with pytest.raises(ValueError, match=name):
                core_input_noise(**dict(POINT, **{name: bad}))
    core_input_noise(**dict(POINT, re_ohm=0.0, rb_in_ohm=0.0, rl_ohm=0.0))


# Offset DAC

def test_unit_current():
    assert unit_current(0.12, 2e-3, 15) == pytest.approx(18.2e-6, abs=0.1e-6)
    assert unit_current(0.12, 2e-3) == unit_current(0.12, 2e-3, 15)


def test_full_code_reaches_si_max():
    unit = unit_current(0.12, 2e-3)
    assert imbalance_at_code(15, unit, 2e-3) == pytest.approx(0.12)
    assert imbalance_at_code(-15, unit, 2e-3) == pytest.approx(-0.12)
    assert imbalance_at_code(0, unit, 2e-3) == 0.0


def test_imbalance_grows_with_code():
    unit = unit_current(0.12, 2e-3)
    for first, second in ((3, 4), (4, 3), (-4, -3), (-3, -4)):
        si_first = imbalance_at_code(first, unit, 2e-3)
        si_second = imbalance_at_code(second, unit, 2e-3)
        assert (si_first < si_second) == (first < second)


def test_unit_current_limits():
    unit_current(1e-9, 2e-3)
    unit_current(1 - 1e-9, 2e-3)
    unit_current(0.12, 2e-3, levels=1)
    for bad in [0.0, 1.0, -1e-9, 1 + 1e-9] + GARBLED:
        with pytest.raises(ValueError, match="si_max"):
            unit_current(bad, 2e-3)
    for bad in [0.0, -2e-3] + GARBLED:
        with pytest.raises(ValueError, match="i_tail_a"):
            unit_current(0.12, bad)
    for bad in (0, -15, 15.0, "15", True):
        with pytest.raises(ValueError, match="levels"):
            unit_current(0.12, 2e-3, levels=bad)


def test_code_limits():
    unit = unit_current(0.12, 2e-3)
    for bad in (16, -16, 15.0, "15", None, True):
        with pytest.raises(ValueError, match="code"):
            imbalance_at_code(bad, unit, 2e-3)
    for bad in [0.0, -1e-6] + GARBLED:
        with pytest.raises(ValueError, match="unit_a"):
            imbalance_at_code(1, bad, 2e-3)
        with pytest.raises(ValueError, match="i_tail_a"):
            imbalance_at_code(1, unit, bad)


# Offset-loop RC filter

def test_filter_numbers():
    assert pole_hz(50e3, 40e-12) == pytest.approx(79.6e3, abs=0.05e3)
    assert attenuation_db(50e3, 40e-12, 1e6) == pytest.approx(22.0, abs=0.05)
    assert attenuation_db(50e3, 40e-12, pole_hz(50e3, 40e-12)) == pytest.approx(
        10 * math.log10(2))
    assert cmim_area_um2(40e-12) == pytest.approx(26667, abs=1)
    assert cmim_area_um2(40e-12, 2e-15) == pytest.approx(20000)


def test_filter_bad_inputs():
    for bad in [0.0, -1.0] + GARBLED:
        with pytest.raises(ValueError, match="r_ohm"):
            pole_hz(bad, 40e-12)
        with pytest.raises(ValueError, match="c_f"):
            pole_hz(50e3, bad)
        with pytest.raises(ValueError, match="r_ohm"):
            attenuation_db(bad, 40e-12, 1e6)
        with pytest.raises(ValueError, match="c_f"):
            attenuation_db(50e3, bad, 1e6)
        with pytest.raises(ValueError, match="f_hz"):
            attenuation_db(50e3, 40e-12, bad)
        with pytest.raises(ValueError, match="c_f"):
            cmim_area_um2(bad)
        with pytest.raises(ValueError, match="density_f_per_um2"):
            cmim_area_um2(40e-12, bad)


RC_DECK = """ideal rc low-pass
V1 in 0 ac 1
R1 in out 50k
C1 out 0 40p
.ac lin 1 1meg 1meg
.control
run
print vdb(out)
.endc
.end
"""


def test_filter_attenuation_against_ngspice(tmp_path):
    env = spiceinit(tmp_path)
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^vdb\(out\)\s*=\s*(\S+)", run.stdout, re.M)
    assert len(found) == 1, "no vdb(out) in the ngspice output:\n" + run.stdout + run.stderr
    assert -float(found[0]) == pytest.approx(attenuation_db(50e3, 40e-12, 1e6), abs=0.05)
