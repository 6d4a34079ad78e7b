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


def divided_efficiency(a_lo_v, resistance, i_pair_a, i_low_a, temp_c=27.0, points=1024,
                       c_node_f=0.0, f_hz=0.0):
    """eta of a switching pair whose devices are not ideal exponentials.

    resistance(i) is dVBE/dIc in ohm of one device carrying i (an array), valid from i_low_a
    up to i_pair_a. The LO splits the pair current where VBE(i1) - VBE(i2) = A sin th, with VBE
    the integral of resistance, and the RF current in the pair divides in the inverse ratio of
    the two resistances: s = (r2 - r1) / (r1 + r2). eta = (pi/2) |<s sin th>|. A capacitance
    c_node_f on the pair's emitter node takes its share of the RF current at f_hz first.
    """
    a = non_negative("a_lo_v", a_lo_v, infinite=True)
    i_pair = positive("i_pair_a", i_pair_a)
    low = positive("i_low_a", i_low_a)
    if low >= i_pair / 2:
        raise ValueError("i_low_a %g A must lie below half the pair current %g A" % (low, i_pair))
    if math.isinf(a):
        return 1.0
    vt = thermal_voltage(temp_c)

    # VBE of one device from its lowest current; below it an exponential with the same series part
    grid = np.exp(np.linspace(math.log(low), math.log(i_pair), 601))
    grid[0], grid[-1] = low, i_pair
    r_grid = np.asarray(resistance(grid), dtype=float)
    if r_grid.shape != grid.shape or not np.all(np.isfinite(r_grid)) or np.any(r_grid <= 0):
        raise ValueError("resistance must give a positive finite value at every current")
    v_grid = np.concatenate([[0.0], np.cumsum(0.5 * (r_grid[1:] + r_grid[:-1]) * np.diff(grid))])
    series = r_grid[0] - vt / low

    def vbe(i):
        below = vt * np.log(np.maximum(i, 1e-300) / low) + series * (i - low)
        return np.where(i < low, below, np.interp(i, grid, v_grid))

    def r_of(i):
        return np.where(i < low, vt / np.maximum(i, 1e-300) + series, np.interp(i, grid, r_grid))

    # split against the LO, then the division of the RF current
    x_axis = np.tanh(np.linspace(-12.0, 12.0, 8001))
    v_axis = vbe(i_pair * (1 + x_axis) / 2) - vbe(i_pair * (1 - x_axis) / 2)
    if np.any(np.diff(v_axis) <= 0):
        raise ValueError("VBE from resistance is not monotonic over the pair current")
    theta = lo_phases(points)
    sine = np.sin(theta)
    x = np.interp(a * sine, v_axis, x_axis)
    r1, r2 = r_of(i_pair * (1 + x) / 2), r_of(i_pair * (1 - x) / 2)
    omega_c = 2.0 * math.pi * non_negative("f_hz", f_hz) * non_negative("c_node_f", c_node_f)
    share = (r2 - r1) / (r1 + r2) / (1.0 + 1j * omega_c * r1 * r2 / (r1 + r2))
    return min(0.5 * math.pi * abs(complex(np.mean(share * sine))), 1.0)
