import math


def charge_time_s(c_f, dv_v, i_a, share=0.8):
    """Time a constant current i_a takes to move c_f through `share` of dv_v (10 to 90 % by
    default)."""
    if c_f <= 0 or i_a <= 0 or dv_v <= 0:
        raise ValueError("charge time of %r F through %r V at %r A" % (c_f, dv_v, i_a))
    return share * c_f * dv_v / i_a


def run_length_s(ramp_s, poles_hz, count=5):
    """The supply ramp and `count` time constants of the slowest of the poles."""
    if ramp_s <= 0 or not poles_hz or min(poles_hz) <= 0:
        raise ValueError("run length of a %r s ramp with poles %r" % (ramp_s, poles_hz))
    return ramp_s + count / (2 * math.pi * min(poles_hz))
