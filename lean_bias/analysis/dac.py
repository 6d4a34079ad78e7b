from .switching import count, positive, real

LEVELS = 15


def unit_current(si_max, i_tail_a, levels=LEVELS):
    """DAC unit current in A that reaches an imbalance of si_max at the full code."""
    si = real("si_max", si_max)
    if not 0.0 < si < 1.0:
        raise ValueError("si_max must be in (0, 1), got %g" % si)
    i_tail = positive("i_tail_a", i_tail_a)
    levels = count("levels", levels, 1)
    return si * i_tail / (levels * (1.0 - si))


def imbalance_at_code(code, unit_a, i_tail_a):
    """Signed SI of a sign-magnitude code: all of the DAC current goes to one side."""
    code = count("code", code, -LEVELS)
    if code > LEVELS:
        raise ValueError("code must be at most %d, got %d" % (LEVELS, code))
    extra = abs(code) * positive("unit_a", unit_a)
    magnitude = extra / (positive("i_tail_a", i_tail_a) + extra)
    return magnitude if code >= 0 else -magnitude
