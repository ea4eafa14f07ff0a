"""Parameters of the real-number model from block runs, and its transfer against the transistors'."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brace.array import SECTION_UNITS
from brace.linearity import CODES, as_levels

SECTIONS = len(SECTION_UNITS)


@dataclass
class Parameters:
    """The model's figures for one corner, in SI units but for the delay in ns."""

    section_current: list
    off_current: float
    vref: float
    unit_conductance: float
    r_load: float
    r_linear: float
    r_square: float
    c_out: float
    latch_delay_ns: float

    NAMES = ("off_current", "vref", "unit_conductance", "r_load", "r_linear", "r_square", "c_out", "latch_delay_ns")

    def lines(self):
        """The parameter file that the SystemVerilog model loads, one 'name value' a line."""
        rows = [f"current_{k} {value:.9e}" for k, value in enumerate(self.section_current)]
        rows += [f"{name} {getattr(self, name):.9e}" for name in self.NAMES]
        return "\n".join(rows) + "\n"


def window_mean(time, signal, start, stop, name):
    """Mean of signal over [start, stop) in seconds; ValueError if the record has no point there."""
    inside = (time >= start) & (time < stop)
    if inside.sum() < 2:
        raise ValueError(f"{name}: fewer than two points between {start:g} and {stop:g} s")
    return float(np.mean(signal[inside]))


def crossing(time, signal, level, after, name, rising):
    """First time after `after` at which signal crosses level in the given direction, interpolated."""
    index = np.flatnonzero(time > after)
    if index.size < 2:
        raise ValueError(f"{name}: the record ends before {after:g} s")
    trace = signal[index] - level
    if rising:
        hits = np.flatnonzero((trace[:-1] < 0) & (trace[1:] >= 0))
    else:
        hits = np.flatnonzero((trace[:-1] > 0) & (trace[1:] <= 0))
    if hits.size == 0:
        raise ValueError(f"{name}: never crosses {level:g} after {after:g} s")
    k = index[hits[0]]
    return float(time[k] + (time[k + 1] - time[k]) * (level - signal[k]) / (signal[k + 1] - signal[k]))


def fit_load(current, vout):
    """r_load, r_linear and r_square of R(V) = r_load (1 + r_linear V + r_square V^2) from a DC sweep
    of the load's current; the zero-current point, where R is undefined, is left out."""
    current = np.asarray(current, dtype=float)
    vout = np.asarray(vout, dtype=float)
    used = current > 0
    if used.sum() < 4:
        raise ValueError("load sweep: fewer than four points with current")
    resistance = vout[used] / current[used]
    if not np.all(resistance > 0):
        raise ValueError("load sweep: a non-positive resistance, so the wrong node or a sign flip")
    c2, c1, c0 = np.polyfit(vout[used], resistance, 2)
    return float(c0), float(c1 / c0), float(c2 / c0)


def output_conductance(levels, currents):
    """Full-scale output conductance in S: minus the slope of the least-squares line through the
    full-scale current at each held IOUT level."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.size < 2 or levels.size != currents.size or np.ptp(levels) <= 0:
        raise ValueError("output conductance: need two or more distinct levels with a current each")
    slope = np.polyfit(levels, currents, 1)[0]
    return float(-slope)


def transfer_error(model, transistor):
    """Largest |model - transistor| over the 256 codes, in LSB of the transistors' endpoint line,
    and the code where it lies."""
    model = as_levels(model, "model transfer")
    transistor = as_levels(transistor, "transistor transfer")
    lsb = (transistor[-1] - transistor[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError(f"transistor transfer: full scale {transistor[-1] - transistor[0]:g}, it must be positive")
    error = np.abs(model - transistor) / lsb
    worst = int(np.argmax(error))
    return float(error[worst]), worst


def read_transfer(path):
    """The model's 256 settled levels, from lines 'code vout' in code order."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    if len(rows) != CODES:
        raise ValueError(f"{path}: {len(rows)} lines, {CODES} expected")
    levels = []
    for expected, row in enumerate(rows):
        try:
            code, vout = int(row[0]), float(row[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {expected + 1} is not 'code vout': {' '.join(row)}") from None
        if code != expected or len(row) != 2:
            raise ValueError(f"{path}: line {expected + 1} is {' '.join(row)}, code {expected} expected")
        levels.append(vout)
    return as_levels(levels, str(path))
