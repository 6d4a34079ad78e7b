import math

import numpy as np

from .switching import (BOLTZMANN, CHARGE, kelvin_thermal_voltage, lo_phases, non_negative,
                        positive)


def nf_db(vn_v_rthz, rs_ohm, temp_k=290.0):
    """NF in dB of an input-referred noise density vn (V/rtHz) against a source Rs at T."""
    vn = non_negative("vn_v_rthz", vn_v_rthz)
    source = 4.0 * BOLTZMANN * positive("temp_k", temp_k) * positive("rs_ohm", rs_ohm)
    return 10.0 * math.log10(1.0 + vn ** 2 / source)


def pair_shared_fraction(a_lo_v, temp_k, points=4096):
    """LO-period average of 1 - tanh^2(A sin th / 2VT): 1 with no LO, 0 hard switched."""
    a = non_negative("a_lo_v", a_lo_v, infinite=True)
    vt = kelvin_thermal_voltage(temp_k)
    theta = lo_phases(points)
    if math.isinf(a):
        return 0.0
    return float(np.mean(1.0 - np.tanh(a * np.sin(theta) / (2.0 * vt)) ** 2))


def core_input_noise(temp_k, re_ohm, gm_in_s, rb_in_ohm, rl_ohm, gain_vv, i_tail_a, a_lo_v):
    """Input-referred differential noise density squared in V^2/Hz, DSB, by term and total."""
    kt4 = 4.0 * BOLTZMANN * positive("temp_k", temp_k)
    re = non_negative("re_ohm", re_ohm)
    gm = positive("gm_in_s", gm_in_s)
    rb = non_negative("rb_in_ohm", rb_in_ohm)
    rl = non_negative("rl_ohm", rl_ohm)
    gain = positive("gain_vv", gain_vv)
    i_tail = positive("i_tail_a", i_tail_a)

    # RF side, as the source
    terms = {"input_pair": 2.0 * kt4 * (rb + 1.0 / (2.0 * gm)),
             "degeneration": 2.0 * kt4 * re}

    # IF side, over 2 G^2 for the two sidebands
    to_input = 1.0 / (2.0 * gain ** 2)
    terms["loads"] = 2.0 * kt4 * rl * to_input

    # A pair of total current I with a current-source emitter gives i_out = i_n1 2gm2/(gm1+gm2)
    # - i_n2 2gm1/(gm1+gm2); with gm = Ic/VT that is 2qI(1 - t^2), and I_tail/2 in each of two.
    # Noise folded from the LO harmonics and the quad's base resistance are left out.
    shared = pair_shared_fraction(a_lo_v, temp_k)
    terms["quad"] = 2.0 * CHARGE * i_tail * shared * rl ** 2 * to_input

    terms["total"] = sum(terms.values())
    return terms
