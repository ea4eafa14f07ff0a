"""Clock edge and settling time of a step, from sampled waveforms."""

import numpy as np


def as_waveform(time, values, name):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from None
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"{name}: time has shape {time.shape} and values {values.shape}")
    if time.size < 2:
        raise ValueError(f"{name}: {time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{name}: time runs backwards")
    return time, values


def falling_edge(time, clock, after=None):
    """Time of the first falling 50% crossing of the clock at or after `after`.

    50% is halfway between the lowest and highest clock samples of the record.
    """
    time, clock = as_waveform(time, clock, "clock")
    low, high = clock.min(), clock.max()
    if not high - low > 1e-3 * max(abs(high), abs(low), 1e-12):
        raise ValueError(f"clock: flat at {low:g}, no edge to find")
    middle = 0.5 * (low + high)
    start = time[0] if after is None else float(after)

    above = clock >= middle
    for index in np.flatnonzero(above[:-1] & ~above[1:]):
        fraction = (clock[index] - middle) / (clock[index] - clock[index + 1])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if crossing >= start:
            return float(crossing)
    raise ValueError(f"clock: no falling edge after {start:g} s")


def settling_time(time, signal, t0, final, half_band):
    """Time from t0 to the last entry of signal into final +/- half_band.

    The final value comes from the caller (the level at the end of the code's hold, see
    held_level), not from the end of the step's own record. A signal outside the band at the end of the record
    has not settled, which is an error. A signal that never leaves the band after t0
    gives 0.
    """
    time, signal = as_waveform(time, signal, "signal")
    final, half_band, t0 = float(final), float(half_band), float(t0)
    if not np.isfinite(final):
        raise ValueError(f"final value is {final}")
    if not half_band > 0 or not np.isfinite(half_band):
        raise ValueError(f"half band is {half_band:g}, it must be positive")
    if not time[0] <= t0 < time[-1]:
        raise ValueError(f"t0 = {t0:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")

    error = signal - final
    if abs(error[-1]) > half_band:
        raise ValueError(f"signal is {error[-1]:+g} from the final value at the end of the record, "
                         f"outside the band of +/-{half_band:g}")

    after = time >= t0
    outside = np.flatnonzero(after & (np.abs(error) > half_band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = np.copysign(half_band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return float(entry - t0)


def held_level(time, signal, end, span, floor, longest=10e-6):
    """Settled level of a held code, and the tail added to its last reading.

    The bench holds each code for several settling times and reads it at `end`, `end - span` and
    `end - 2 span`, at the same phase of the clock. A last move (end - span to end) under `floor`
    leaves the last reading as the level. A larger one must shrink from the move before it by a
    ratio r, as a decaying exponential does, with a time constant -span / ln(r) no longer than
    `longest`, and the rest of that geometric tail, move * r / (1 - r), is added. Anything else
    has not settled in the hold, which is an error.
    """
    time, signal = as_waveform(time, signal, "signal")
    end, span, floor = float(end), float(span), float(floor)
    if not span > 0:
        raise ValueError(f"span is {span:g}, it must be positive")
    if not floor > 0:
        raise ValueError(f"floor is {floor:g}, it must be positive")
    if not time[0] <= end - 2 * span < end <= time[-1]:
        raise ValueError(f"{end - 2 * span:g} to {end:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    first, middle, last = np.interp([end - 2 * span, end - span, end], time, signal)
    before, move = middle - first, last - middle
    if abs(move) < floor:
        return float(last), 0.0
    ratio = move / before if before != 0 else np.inf
    if not 0 < ratio < np.exp(-span / longest):
        raise ValueError(f"the hold still moves {move:+g} after {before:+g}: not a settling tail "
                         f"with a time constant under {longest:g} s")
    tail = move * ratio / (1 - ratio)
    return float(last + tail), float(tail)


def held_scale(time, signal, full_end, zero_end, span, floor, codes=255):
    """Full scale and code 0 from their holds (held_level), the LSB between them, and the larger of
    the two tails added to their last readings."""
    full, full_tail = held_level(time, signal, full_end, span, floor)
    zero, zero_tail = held_level(time, signal, zero_end, span, floor)
    lsb = (full - zero) / codes
    if not lsb > 0:
        raise ValueError(f"full scale {full:g} V is not above code 0 at {zero:g} V")
    return full, zero, lsb, max(abs(full_tail), abs(zero_tail))


def dump_level(time, dump, after, high=0.5):
    """Highest DUMP level from `after` to the end of the record. DUMP swings to VDD; above `high`
    volts the dump flag is set, every section is off and nothing the bench reads there is the DAC's,
    which is an error."""
    time, dump = as_waveform(time, dump, "DUMP")
    after = float(after)
    if not time[0] <= after < time[-1]:
        raise ValueError(f"{after:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")
    level = float(np.max(dump[time >= after]))
    if level > high:
        raise ValueError(f"DUMP reaches {level:.3f} V while the bench measures: the dump flag is set")
    return level


def step_settling(time, signal, clock, final, half_band, after=None):
    """Settling time of the step launched by the first falling clock edge after `after`."""
    return settling_time(time, signal, falling_edge(time, clock, after), final, half_band)


def wrong_way_excursion(time, signal, t0, t1, start, final):
    """Largest move of signal beyond its start level, against the step's direction, from t0 to t1.

    A step from 0 to full scale that first dips 18 mV below 0 gives 0.018 V, and one from full scale
    to 0 that first rises above full scale gives that rise. A signal that never crosses its start
    level the wrong way gives 0.
    """
    time, signal = as_waveform(time, signal, "signal")
    start, final, t0, t1 = float(start), float(final), float(t0), float(t1)
    if not (np.isfinite(start) and np.isfinite(final)) or start == final:
        raise ValueError(f"a step from {start:g} to {final:g} has no direction")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    window = (time >= t0) & (time <= t1)
    against = (start - signal[window]) * np.sign(final - start)
    return float(max(against.max(), 0.0))
