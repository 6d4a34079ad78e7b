import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def real(name, value, infinite=False):
    """The value as a float; ValueError for a non-number, NaN or, unless allowed, infinity."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError("%s must be a number, got %r" % (name, value))
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ValueError("%s must be a finite number, got %r" % (name, value))
    return value


def non_negative(name, value, infinite=False):
    value = real(name, value, infinite)
    if value < 0:
        raise ValueError("%s must not be negative, got %g" % (name, value))
    return value


def positive(name, value):
    value = real(name, value)
    if value <= 0:
        raise ValueError("%s must be positive, got %g" % (name, value))
    return value


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError("%s must be an integer, got %r" % (name, value))
    if value < least:
        raise ValueError("%s must be at least %d, got %d" % (name, least, value))
    return int(value)


def kelvin_thermal_voltage(temp_k):
    """k T / q in V, T in K."""
    return BOLTZMANN * positive("temp_k", temp_k) / CHARGE


def thermal_voltage(temp_c):
    """k T / q in V, T in degC."""
    temp_c = real("temp_c", temp_c)
    if temp_c <= -ZERO_CELSIUS:
        raise ValueError("temp_c must be above -273.15, got %g" % temp_c)
    return kelvin_thermal_voltage(temp_c + ZERO_CELSIUS)


def lo_phases(points):
    """Midpoints of `points` equal steps over one LO period, in rad."""
    points = count("points", points, 16)
    return 2.0 * math.pi * (np.arange(points) + 0.5) / points


def switch_efficiency(a_lo_v, temp_c=27.0, points=4096):
    """eta of a bipolar switching pair, 1 when hard switched; A is the differential LO peak."""
    a = non_negative("a_lo_v", a_lo_v, infinite=True)
    vt = thermal_voltage(temp_c)
    theta = lo_phases(points)
    if math.isinf(a):
        return 1.0

    sine = np.sin(theta)
    eta = 0.5 * math.pi * float(np.mean(np.tanh(a * sine / (2.0 * vt)) * sine))

    # The midpoint sum of |sin| overshoots 2/pi by about (pi/N)^2/6, so clip at 1: a large
    # finite A must stay a valid efficiency for the gain and offset equations.
    return min(eta, 1.0)
