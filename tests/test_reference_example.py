import pytest

from lean_bias.analysis.mixer import (conversion_gain, coupled_lo_peak, degenerated_gm, gain_db,
                                      iip3_bound_dbm, imbalance, self_mixing_current)

TAIL = 2.5e-3
LO_PEAK = 0.316
LO_PEAK_TO_PEAK = 0.632
ETA = 0.6


def offset_current(a_lo_v, level_dbc, gm_s, eta):
    return self_mixing_current(eta, gm_s, coupled_lo_peak(a_lo_v, level_dbc))


def test_coupled_lo_at_minus_10_dbc():
    assert coupled_lo_peak(LO_PEAK, -10.0) == pytest.approx(0.100, abs=0.0005)


def test_offset_at_minus_10_dbc():
    # CMOS pair, no degeneration
    gm = degenerated_gm(0.0, 1 / 2.7e-3)
    di = offset_current(LO_PEAK, -10.0, gm, ETA)
    assert di == pytest.approx(103e-6, abs=0.5e-6)
    assert imbalance(di, TAIL) == pytest.approx(0.041, abs=0.0005)


def test_stated_8_percent_needs_the_peak_to_peak_lo():
    gm = degenerated_gm(0.0, 1 / 2.7e-3)
    peak = imbalance(offset_current(LO_PEAK, -10.0, gm, ETA), TAIL)
    peak_to_peak = imbalance(offset_current(LO_PEAK_TO_PEAK, -10.0, gm, ETA), TAIL)
    assert peak_to_peak == pytest.approx(0.082, abs=0.0005)
    assert peak_to_peak == pytest.approx(2 * peak)


def test_offset_at_minus_30_db():
    # 20 mV peak-to-peak coupled, hard switched
    di = self_mixing_current(1.0, 5e-3, 0.010)
    assert di == pytest.approx(31.8e-6, abs=0.1e-6)
    for stated in (35e-6, 46e-6):
        assert abs(stated - di) > 0.05 * di


def test_gain():
    # duty 0.7 taken as eta
    assert gain_db(conversion_gain(0.7, 2.74e-3, 1.8e3)) == pytest.approx(6.84, abs=0.01)


def test_iip3_bound_subtracts_the_gain():
    bound = iip3_bound_dbm(0.9, 6.8, p1db_to_iip3_db=11.0)
    assert bound == pytest.approx(9.08 + 11.0 - 6.8, abs=0.01)
    assert round(bound, 1) == 13.3

    # the reference's 27 dBm is the gain added
    added = iip3_bound_dbm(0.9, -6.8, p1db_to_iip3_db=11.0)
    assert round(added) == 27
    assert abs(bound - 27.0) > 10.0
