"""Endpoint-fit INL and DNL of the 256-code transfer."""

from dataclasses import dataclass

import numpy as np

CODES = 256


@dataclass(frozen=True)
class Linearity:
    """INL per code and DNL per step, in LSB of the endpoint line.

    dnl[k] is the step from code k to code k + 1, so it has 255 entries.
    """

    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))


def as_vector(values, size, name, what, item):
    """values as a 1-D float array of `size` finite numbers, or ValueError naming `name` and the fault.

    `what` says what the values are (in the message on a wrong length) and `item` names one of them.
    """
    if values is None:
        raise ValueError(f"{name}: no data")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size != size:
        raise ValueError(f"{name}: expected {size} {what}, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: {item} {bad[0]} is {array[bad[0]]}")
    return array


def as_levels(levels, name="levels"):
    """Levels ordered by code as a float array, or ValueError with the reason."""
    return as_vector(levels, CODES, name, "levels ordered by code", "code")


def endpoint_fit(levels):
    """INL and DNL from 256 output levels (volts or amperes), against the line through codes 0 and 255.

    The output must rise with the code. A full scale of zero or negative span is refused,
    because it means the wrong node, a sign flip or a dead DAC, not a linearity figure.
    """
    level = as_levels(levels)
    span = level[-1] - level[0]
    if not span > 0:
        raise ValueError(f"levels: full scale from code 0 to 255 is {span:g}, it must be positive")
    lsb = span / (CODES - 1)
    line = level[0] + lsb * np.arange(CODES)
    inl = (level - line) / lsb
    dnl = np.diff(level) / lsb - 1.0
    return Linearity(lsb=float(lsb), inl=inl, dnl=dnl)


def inl_max_lsb(levels):
    """Largest |INL| in LSB, endpoint fit."""
    return endpoint_fit(levels).inl_max
