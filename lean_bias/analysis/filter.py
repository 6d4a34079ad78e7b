import math

from .switching import positive

CMIM_DENSITY_F_PER_UM2 = 1.5e-15


def pole_hz(r_ohm, c_f):
    return 1.0 / (2.0 * math.pi * positive("r_ohm", r_ohm) * positive("c_f", c_f))


def attenuation_db(r_ohm, c_f, f_hz):
    """Loss of a first-order RC low-pass at f, in dB (positive)."""
    ratio = positive("f_hz", f_hz) / pole_hz(r_ohm, c_f)
    return 10.0 * math.log10(1.0 + ratio ** 2)


def cmim_area_um2(c_f, density_f_per_um2=CMIM_DENSITY_F_PER_UM2):
    return positive("c_f", c_f) / positive("density_f_per_um2", density_f_per_um2)
