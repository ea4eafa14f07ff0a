"""Dump flag figures of the reset bench: DUMP levels around RST_N pulses and the sense thresholds."""

import numpy as np

from brace.settling import as_waveform

# VDDL at its specified minimum
VDDL_MIN = 1.08
# DUMP is read from this long before a pulse, and from this long after it
BEFORE_PULSE_S = 0.5e-6
AFTER_PULSE_S = 1.5e-6


def high_intervals(time, logic, level=0.5):
    """(start, end) of each stretch where logic is at or above level, interpolated at both ends."""
    time, logic = as_waveform(time, logic, "pulse")
    above = logic >= level
    if above[0] or above[-1]:
        raise ValueError("pulse: high at the start or the end of the record")
    edges = np.flatnonzero(above[1:] != above[:-1])
    times = [time[k] + (time[k + 1] - time[k]) * (level - logic[k]) / (logic[k + 1] - logic[k]) for k in edges]
    return [(float(times[k]), float(times[k + 1])) for k in range(0, len(times), 2)]


def first_crossing(time, signal, level, after, rising, before=None):
    """First time in (after, before] at which signal crosses level in the given direction, or None."""
    time, signal = as_waveform(time, signal, "signal")
    stop = time[-1] if before is None else before
    trace = signal - level
    if rising:
        hits = np.flatnonzero((trace[:-1] < 0) & (trace[1:] >= 0))
    else:
        hits = np.flatnonzero((trace[:-1] > 0) & (trace[1:] <= 0))
    for k in hits:
        moment = time[k] + (time[k + 1] - time[k]) * (level - signal[k]) / (signal[k + 1] - signal[k])
        if after < moment <= stop:
            return float(moment)
        if moment > stop:
            break
    return None


def window(time, signal, start, stop, name):
    """Samples of signal in [start, stop]; ValueError if there are fewer than two."""
    time, signal = as_waveform(time, signal, name)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"{name}: fewer than two points between {start:g} and {stop:g} s")
    return signal[inside]


def sequence_levels(time, level, pulses, ends):
    """DUMP level (a fraction of VDD) just before each pulse and after it.

    Before a pulse the lowest level over BEFORE_PULSE_S counts; after it, the highest level from
    AFTER_PULSE_S after its end to the matching entry of `ends`.
    """
    before, after = [], []
    for (start, end), stop in zip(pulses, ends):
        before.append(float(window(time, level, start - BEFORE_PULSE_S, start, "DUMP before a pulse").min()))
        after.append(float(window(time, level, end + AFTER_PULSE_S, stop, "DUMP after a pulse").max()))
    return before, after


def sense_threshold(time, supply, sense, level, after, rising, before=None):
    """Supply voltage at which a sense output first crosses level after `after`, or None."""
    moment = first_crossing(time, sense, level, after, rising, before)
    if moment is None:
        return None
    return float(np.interp(moment, time, supply))
