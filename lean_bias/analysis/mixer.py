import math

from .switching import non_negative, positive, real


def efficiency(eta):
    eta = real("eta", eta)
    if not 0.0 <= eta <= 1.0:
        raise ValueError("eta must be in [0, 1], got %g" % eta)
    return eta


def degenerated_gm(re_ohm, dvbe_dic_ohm):
    """Gm = 1 / (RE + dVBE/dIc) in S: differential collector current over differential input."""
    total = non_negative("re_ohm", re_ohm) + non_negative("dvbe_dic_ohm", dvbe_dic_ohm)
    if total == 0:
        raise ValueError("re_ohm + dvbe_dic_ohm must be positive, got 0")
    return 1.0 / total


def conversion_gain(eta, gm_s, rl_ohm, alpha=1.0):
    """G = eta (2/pi) Gm RL alpha in V/V, IF differential amplitude over RF differential EMF."""
    eta = efficiency(eta)
    gm = non_negative("gm_s", gm_s)
    rl = non_negative("rl_ohm", rl_ohm)
    alpha = real("alpha", alpha)
    if not 0.0 < alpha <= 1.0:
        raise ValueError("alpha must be in (0, 1], got %g" % alpha)
    return eta * (2.0 / math.pi) * gm * rl * alpha


def gain_db(g):
    return 20.0 * math.log10(positive("g", g))


def self_mixing_current(eta, gm_s, a_coupled_v):
    """Differential DC offset current in A from an LO of peak A_c coupled in phase to the RF."""
    eta = efficiency(eta)
    gm = non_negative("gm_s", gm_s)
    a = non_negative("a_coupled_v", a_coupled_v)
    return eta * (2.0 / math.pi) * gm * a


def coupled_lo_peak(a_lo_v, level_dbc):
    return non_negative("a_lo_v", a_lo_v) * 10.0 ** (real("level_dbc", level_dbc) / 20.0)


def imbalance(di_a, i_bias_a):
    """SI = dI / I_bias, a signed fraction."""
    return real("di_a", di_a) / positive("i_bias_a", i_bias_a)


def sense_factor(rl_ohm, r_sense_ohm):
    """k = 1 + RL / R_sense, the share of the differential current the sense pair takes."""
    return 1.0 + positive("rl_ohm", rl_ohm) / positive("r_sense_ohm", r_sense_ohm)


def _pin_terms(delta_vd_v, v_vdd_v, v_cm_v, k):
    dvd = real("delta_vd_v", delta_vd_v)
    drop = real("v_vdd_v", v_vdd_v) - real("v_cm_v", v_cm_v)
    if drop <= 0:
        raise ValueError("v_vdd_v must be above v_cm_v, got a load drop of %g V" % drop)
    k = real("k", k)
    if k < 1.0:
        raise ValueError("k must be at least 1, got %g" % k)
    return k * dvd, drop


def injected_imbalance(delta_vd_v, v_vdd_v, v_cm_v, k=1.0):
    """SI of a DAC offset from dVd = V_d(code) - V_d(0), LO static, k = 1 + RL / R_sense."""
    scaled, drop = _pin_terms(delta_vd_v, v_vdd_v, v_cm_v, k)
    return scaled / (2.0 * drop + abs(scaled))


def redistributed_imbalance(delta_vd_v, v_vdd_v, v_cm_v, k=1.0):
    """SI of an offset that moves tail current between sides, k = 1 + RL / R_sense."""
    scaled, drop = _pin_terms(delta_vd_v, v_vdd_v, v_cm_v, k)
    return scaled / (2.0 * drop)


def iip3_bound_dbm(swing_peak_v, gain_db, p1db_to_iip3_db=11.0, r_ohm=50.0):
    """IIP3 bound in dBm from the output swing before compression, referred to the input."""
    swing = positive("swing_peak_v", swing_peak_v)
    r = positive("r_ohm", r_ohm)
    step = non_negative("p1db_to_iip3_db", p1db_to_iip3_db)
    p_out_dbm = 10.0 * math.log10(swing ** 2 / (2.0 * r) / 1e-3)
    return p_out_dbm - real("gain_db", gain_db) + step
