"""Transfer and INL rebuilt from the 20 test-mode readings."""

import numpy as np

from brace.linearity import CODES, as_levels, as_vector, endpoint_fit

# readings[0] is every source off, readings[1..15] U1..U15 alone, readings[16..19] B0..B3 alone
READINGS = 20


def as_readings(readings):
    """The 20 readings as a float array, or ValueError with the reason."""
    return as_vector(readings, READINGS, "readings", "(all off, U1..U15, B0..B3)", "reading")


def rebuild_levels(readings):
    """Output at every code as the all-off reading plus the steps of the sources on at that code."""
    reading = as_readings(readings)
    off = reading[0]
    unary = reading[1:16] - off
    binary = reading[16:20] - off

    # code k turns on U1..U(k >> 4) and the binary sections of k & 15
    codes = np.arange(CODES)
    unary_sum = np.concatenate(([0.0], np.cumsum(unary)))[codes >> 4]
    bits = (codes[:, None] >> np.arange(4)) & 1
    return off + unary_sum + bits @ binary


def rebuild_inl(readings):
    return endpoint_fit(rebuild_levels(readings))


def rebuild_error_lsb(readings, levels):
    """Largest |INL difference| between the rebuilt transfer and a direct sweep, each with its own endpoint fit."""
    direct = endpoint_fit(as_levels(levels, "direct sweep"))
    rebuilt = rebuild_inl(readings)
    return float(np.max(np.abs(rebuilt.inl - direct.inl)))
