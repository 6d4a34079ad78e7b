import math

import pytest

from lean_bias.analysis.mixer import injected_imbalance, redistributed_imbalance, sense_factor

# HAND CASE
# Tail 2 mA at code 0, RL 900 ohm, sense pair 2 x 25 kohm, CMFB holding VCM at 2.4 V.
RL, R_SENSE, I_TAIL = 900.0, 25e3, 2e-3
K = 1 + 900.0 / 25e3                      # 1.036
RL_SENSE = 900.0 * 25e3 / (900.0 + 25e3)  # RL || R_sense, 868.7259 ohm
ESTIMATORS = (injected_imbalance, redistributed_imbalance)


def test_sense_factor():
    assert sense_factor(RL, R_SENSE) == pytest.approx(1.036)
    for bad in (0.0, -900.0, "900", None, math.nan):
        with pytest.raises(ValueError, match="rl_ohm"):
            sense_factor(bad, R_SENSE)
        with pytest.raises(ValueError, match="r_sense_ohm"):
            sense_factor(RL, bad)


@pytest.mark.parametrize("sign", [1, -1])
def test_injected_hand_case(sign):
    """272.7 uA from the DAC into one output: the CMFB raises the tail to 2.2727 mA so the
    loads still carry 2 mA, and the half circuit's differential load is RL || R_sense, so
    dVd = 272.7 uA x 868.7259 ohm = 0.236902 V and SI = 272.7 / 2272.7 = 11.999 %."""
    i_dac = 272.7e-6
    delta_vd = sign * i_dac * RL_SENSE
    assert delta_vd == pytest.approx(sign * 0.236902, abs=1e-6)
    si = injected_imbalance(delta_vd, 3.3, 2.4, k=sense_factor(RL, R_SENSE))
    assert si == pytest.approx(sign * i_dac / (I_TAIL + i_dac), rel=1e-9)
    assert si == pytest.approx(sign * 0.119990, abs=1e-6)
    # without k, 11.63 %
    assert injected_imbalance(delta_vd, 3.3, 2.4) == pytest.approx(sign * 0.116305, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_redistributed_hand_case(sign):
    """0.24 mA moved from one side of a constant 2 mA tail to the other: the loads carry
    2 mA, dVd = 0.24 mA x 868.7259 ohm = 0.208494 V and SI = 0.24 / 2 = 12 %."""
    d_i = 0.24e-3
    delta_vd = sign * d_i * RL_SENSE
    assert delta_vd == pytest.approx(sign * 0.208494, abs=1e-6)
    si = redistributed_imbalance(delta_vd, 3.3, 2.4, k=sense_factor(RL, R_SENSE))
    assert si == pytest.approx(sign * d_i / I_TAIL, rel=1e-9)
    assert si == pytest.approx(sign * 0.12, abs=1e-9)

    # the DAC's form reads SI / (1 + SI) here, 10.714 %
    dac = injected_imbalance(delta_vd, 3.3, 2.4, k=K)
    assert dac == pytest.approx(sign * 0.12 / 1.12, rel=1e-9)
    assert dac == pytest.approx(sign * 0.107143, abs=1e-6)


def test_gilbert_core_alone_has_k_of_one():
    delta_vd = 0.25 * 900.0 * 1e-3  # 0.25 mA moved, no sense pair
    assert redistributed_imbalance(delta_vd, 3.3, 2.4) == pytest.approx(0.125)
    assert injected_imbalance(delta_vd, 3.3, 2.4) == pytest.approx(0.125 / 1.125)


@pytest.mark.parametrize("estimate", ESTIMATORS)
def test_zero_offset_on_either_side_of_the_sign(estimate):
    assert estimate(0.0, 3.3, 2.4, k=K) == 0.0
    assert estimate(1e-6, 3.3, 2.4, k=K) > 0
    assert estimate(-1e-6, 3.3, 2.4, k=K) < 0
    assert estimate(-0.2, 3.3, 2.4, k=K) == -estimate(0.2, 3.3, 2.4, k=K)


@pytest.mark.parametrize("estimate", ESTIMATORS)
def test_garbled_inputs_fail(estimate):
    for bad in ("0.2", None, True, math.nan, math.inf, [0.2]):
        with pytest.raises(ValueError, match="delta_vd_v"):
            estimate(bad, 3.3, 2.4)
        with pytest.raises(ValueError, match="v_vdd_v"):
            estimate(0.2, bad, 2.4)
        with pytest.raises(ValueError, match="v_cm_v"):
            estimate(0.2, 3.3, bad)
        with pytest.raises(ValueError, match="k must"):
            estimate(0.2, 3.3, 2.4, k=bad)


@pytest.mark.parametrize("estimate", ESTIMATORS)
def test_load_drop_must_be_positive(estimate):
    assert estimate(0.01, 2.4 + 1e-9, 2.4) > 0
    for vdd in (2.4, 2.3):
        with pytest.raises(ValueError, match="load drop"):
            estimate(0.01, vdd, 2.4)


@pytest.mark.parametrize("estimate", ESTIMATORS)
def test_k_below_one_fails(estimate):
    assert estimate(0.2, 3.3, 2.4, k=1.0) == estimate(0.2, 3.3, 2.4)
    for k in (1.0 - 1e-9, 0.5, 0.0, -1.036):
        with pytest.raises(ValueError, match="k must be at least 1"):
            estimate(0.2, 3.3, 2.4, k=k)
