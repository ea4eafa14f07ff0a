"""Superposition of section I-V curves against closed forms."""

import re

import numpy as np
import pytest

from brace.array import SECTION_NAMES, SECTION_UNITS
from brace.linearity import CODES, endpoint_fit
from brace.superposition import Curve, code_states, ramp_mean, reading_states, solve, static_transfer
from brace.testmode import READINGS, rebuild_levels

UNIT = 100e-9
LOAD = 47e3
VOLTS = np.linspace(0.0, 1.5, 16)
CODE = np.arange(CODES)

# per-unit output conductance, a bow of +0.099 LSB at mid-scale
CONDUCTANCE = 1.3e-10

# section of each reading after the all-off one: U1..U15, then B0..B3
READING_SECTIONS = [*range(4, 19), *range(4)]


def line(slope, offset=0.0, volts=VOLTS, name="curve"):
    return Curve(volts, offset + slope * np.asarray(volts), name)


def resistor(volts=VOLTS):
    return line(1 / LOAD, volts=volts, name="load")


def sections(conductance=CONDUCTANCE, mismatch=None, leakage=None, volts=VOLTS):
    """On curves n I_u (1 + mismatch) - n g V and constant off leakage, one per section."""
    mismatch = np.zeros(len(SECTION_UNITS)) if mismatch is None else mismatch
    leakage = np.zeros(len(SECTION_UNITS)) if leakage is None else leakage
    on = [line(-units * conductance, units * UNIT * (1 + error), volts, f"{name} on")
          for name, units, error in zip(SECTION_NAMES, SECTION_UNITS, mismatch)]
    off = [line(0.0, current, volts, f"{name} off") for name, current in zip(SECTION_NAMES, leakage)]
    return on, off


def closed_form(current, conductance, resistance=LOAD):
    """V = I R / (1 + g R) for a source I - g V into R."""
    return current * resistance / (1 + conductance * resistance)


def cubic(volts):
    return 1e-7 + 2e-6 * volts - 4e-7 * volts**3


# states

def test_code_states_count_the_code_in_units():
    states = code_states()
    assert states.shape == (CODES, 19) and states.dtype == bool
    assert np.array_equal(states @ np.array(SECTION_UNITS), CODE)
    assert np.array_equal(states[:, 4:].sum(axis=1), CODE >> 4)


def test_code_states_match_the_test_mode_rebuild():
    readings = np.random.default_rng(3).uniform(0.1, 2.0, READINGS)
    steps = np.empty(19)
    steps[READING_SECTIONS] = readings[1:] - readings[0]
    expected = readings[0] + code_states() @ steps
    assert np.allclose(rebuild_levels(readings), expected, rtol=0, atol=1e-12)


def test_reading_states_follow_the_test_mode_order():
    states = reading_states()
    assert states.shape == (READINGS, 19)
    assert not states[0].any()
    assert np.array_equal(states[1:].sum(axis=1), np.ones(READINGS - 1))
    names = [SECTION_NAMES[k] for k in np.argmax(states[1:], axis=1)]
    assert names == [f"U{k}" for k in range(1, 16)] + [f"B{k}" for k in range(4)]


# levels

def test_output_conductance_bow_matches_the_closed_form():
    levels, _ = static_transfer(resistor(), *sections())
    expected = closed_form(CODE * UNIT, CODE * CONDUCTANCE)
    np.testing.assert_allclose(levels, expected, rtol=1e-9, atol=1e-15)

    inl = endpoint_fit(levels).inl
    np.testing.assert_allclose(inl, endpoint_fit(expected).inl, rtol=0, atol=1e-6)
    assert inl.max() == pytest.approx(0.0992, abs=2e-4)
    assert np.argmax(inl) == 127


def test_nonlinear_load_matches_the_quadratic_root():
    # R(V) = R0 (1 + a V) against n I_u - n g V gives R0 a G V^2 + (1 - R0 a I + R0 G) V - R0 I = 0
    coefficient = 0.05
    volts = np.linspace(0.0, 1.5, 151)
    load = Curve(volts, volts / (LOAD * (1 + coefficient * volts)), "load")
    levels, _ = static_transfer(load, *sections(volts=volts))

    current, conductance = CODE * UNIT, CODE * CONDUCTANCE
    square = LOAD * coefficient * conductance
    linear = 1 - LOAD * coefficient * current + LOAD * conductance
    expected = 2 * LOAD * current / (linear + np.sqrt(linear**2 + 4 * square * LOAD * current))
    np.testing.assert_allclose(levels, expected, rtol=1e-9, atol=1e-15)


def test_readings_with_unequal_sections_and_leakage():
    mismatch = np.random.default_rng(11).normal(0, 0.02, 19)
    leakage = 10e-12 * np.arange(1, 20)
    _, readings = static_transfer(resistor(), *sections(mismatch=mismatch, leakage=leakage))

    assert readings[0] == pytest.approx(LOAD * leakage.sum(), rel=1e-9)
    for reading, k in enumerate(READING_SECTIONS, start=1):
        units = SECTION_UNITS[k]
        current = units * UNIT * (1 + mismatch[k]) + leakage.sum() - leakage[k]
        assert readings[reading] == pytest.approx(closed_form(current, units * CONDUCTANCE), rel=1e-9), reading


def test_linear_sections_rebuild_exactly_from_the_readings():
    mismatch = np.random.default_rng(5).normal(0, 0.02, 19)
    leakage = 10e-12 * np.arange(19, 0, -1)
    levels, readings = static_transfer(resistor(), *sections(0.0, mismatch, leakage))
    np.testing.assert_allclose(levels, rebuild_levels(readings), rtol=0, atol=1e-12)


def test_descending_curves_give_the_same_levels():
    ascending = static_transfer(resistor(), *sections())
    descending = static_transfer(resistor(VOLTS[::-1]), *sections(volts=VOLTS[::-1]))
    for forward, backward in zip(ascending, descending):
        np.testing.assert_array_equal(forward, backward)


def test_solve_takes_any_rows_of_states():
    states = code_states()[[255, 0, 17]]
    levels = solve(resistor(), *sections(), states)
    expected = closed_form(np.array([255, 0, 17]) * UNIT, np.array([255, 0, 17]) * CONDUCTANCE)
    np.testing.assert_allclose(levels, expected, rtol=1e-9, atol=1e-15)


# ramps

def test_ramp_mean_cancels_the_capacitive_current():
    slew = 2e-12 * 1e3
    up, down = np.linspace(0.0, 1.3, 27), np.linspace(1.3, 0.0, 20)
    mean, difference = ramp_mean(up, cubic(up) + slew, down, cubic(down) - slew, "U3 on")
    assert (mean.low, mean.high) == (0.0, 1.3)
    probe = np.linspace(0.0, 1.3, 101)
    np.testing.assert_allclose(mean(probe), cubic(probe), rtol=0, atol=1e-18)
    assert difference == pytest.approx(2 * slew, rel=1e-9)


@pytest.mark.parametrize("start, end", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_ramp_difference_is_the_largest_over_the_range(start, end):
    up, down = np.linspace(0.0, 1.3, 27), np.linspace(1.3, 0.0, 20)

    def offset(volts):
        return start + (end - start) * volts / 1.3

    mean, difference = ramp_mean(up, cubic(up) + offset(up), down, cubic(down) - offset(down))
    assert difference == pytest.approx(6e-9, rel=1e-9)
    np.testing.assert_allclose(mean(up), cubic(up), rtol=0, atol=1e-18)


def test_ramp_mean_keeps_to_the_shared_range():
    up, down = np.linspace(0.0, 1.3, 27), np.linspace(1.3, 0.26, 17)

    def offset(volts):
        return 3e-9 - 2e-9 * volts / 1.3

    mean, difference = ramp_mean(up, cubic(up) + offset(up), down, cubic(down) - offset(down))
    assert (mean.low, mean.high) == (0.26, 1.3)
    assert difference == pytest.approx(2 * offset(0.26), rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        mean(0.2)


def test_ramp_mean_merges_nearly_equal_voltages():
    # every down point sits 0.1 nV below an up point, and the down ramp starts at 1.4 V
    up = np.linspace(0.0, 1.3, 27)
    down = np.append(1.4, up[::-1] - 1e-10)
    mean, difference = ramp_mean(up, cubic(up) + 2e-9, down, cubic(down) - 2e-9)
    assert (mean.low, mean.high) == (0.0, 1.3)
    assert mean.voltage.size == 27 and np.diff(mean.voltage).min() > 0.04
    probe = np.linspace(0.0, 1.3, 101)
    np.testing.assert_allclose(mean(probe), cubic(probe), rtol=0, atol=1e-18)
    assert difference == pytest.approx(4e-9, rel=1e-9)


# refusals

def nan_at(point):
    current = VOLTS / LOAD
    current[point] = np.nan
    return VOLTS, current


def repeated():
    volts = VOLTS.copy()
    volts[6] = volts[5]
    return volts, volts / LOAD


@pytest.mark.parametrize("data, message", [
    (nan_at(0), "U7 on current: point 0 is nan"),
    (nan_at(15), "U7 on current: point 15 is nan"),
    ((np.append(VOLTS[:-1], np.inf), VOLTS / LOAD), "U7 on voltage: point 15 is inf"),
    (repeated(), "U7 on: voltage 0.5 V appears more than once"),
    ((VOLTS[:3], VOLTS[:3] / LOAD), "U7 on: 3 points, a cubic needs at least 4"),
    ((VOLTS, VOLTS[:-1] / LOAD), "U7 on current: expected 16 points"),
])
def test_curve_refuses_bad_points(data, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        Curve(*data, "U7 on")


@pytest.mark.parametrize("voltage", [-0.01, 1.51, [0.5, np.nan]])
def test_curve_refuses_to_extrapolate(voltage):
    with pytest.raises(ValueError, match="outside the curve, 0 to 1.5 V"):
        resistor()(voltage)


@pytest.mark.parametrize("short", ["load", "on 0", "on 18", "off 18"])
def test_curves_short_of_full_scale_are_refused(short):
    # full scale needs 1.197 V, the short curve stops at 1.0 V, so code 214 is the first one past it
    load, (on, off) = resistor(), sections()
    cut = line(0.0, 0.0, np.linspace(0.0, 1.0, 11))
    kind, _, k = short.partition(" ")
    if kind == "load":
        load = line(1 / LOAD, volts=np.linspace(0.0, 1.0, 11), name="load")
    elif kind == "on":
        on[int(k)] = line(-SECTION_UNITS[int(k)] * CONDUCTANCE, SECTION_UNITS[int(k)] * UNIT, cut.voltage)
    else:
        off[int(k)] = cut
    ending = r"^code 214 \(and 41 more\): .* at 1 V, where the curves end, .*past full scale"
    with pytest.raises(ValueError, match=ending):
        static_transfer(load, on, off)


@pytest.mark.parametrize("late", ["every", "load", "on 4", "off 0"])
def test_curves_that_start_above_code_0_are_refused(late):
    # codes 0 to 42 sit below 0.2 V
    volts = np.linspace(0.2, 1.5, 14)
    load, (on, off) = resistor(), sections()
    if late == "every":
        load, (on, off) = resistor(volts), sections(volts=volts)
    elif late == "load":
        load = resistor(volts)
    elif late == "on 4":
        on[4] = line(-16 * CONDUCTANCE, 16 * UNIT, volts)
    else:
        off[0] = line(0.0, 0.0, volts)
    beginning = r"^code 0 \(and 42 more\): .* at 0\.2 V, where the curves begin, .*below code 0"
    with pytest.raises(ValueError, match=beginning):
        static_transfer(load, on, off)


@pytest.mark.parametrize("dip", [3, 13])
def test_non_monotonic_load_is_refused(dip):
    current = VOLTS / LOAD
    current[dip] = current[dip - 2]
    with pytest.raises(ValueError, match="load: current does not rise with voltage") as refusal:
        static_transfer(Curve(VOLTS, current, "load"), *sections())
    at = float(re.search(r"at (\S+) V", str(refusal.value))[1])
    assert VOLTS[dip - 3] <= at <= VOLTS[dip]


def test_flat_load_is_refused():
    with pytest.raises(ValueError, match="load: current does not rise with voltage at 0 V"):
        static_transfer(line(0.0, 30e-6, name="load"), *sections())


@pytest.mark.parametrize("which, message", [
    ("on", "expected 19 on curves, one per section, got 18"),
    ("off", "expected 19 off curves, one per section, got 18"),
    ("states", r"states: expected 19 columns, one per section, got shape \(256, 18\)"),
])
def test_wrong_counts_are_refused(which, message):
    on, off = sections()
    states = code_states()
    if which == "on":
        on = on[1:]
    elif which == "off":
        off = off[:-1]
    else:
        states = states[:, 1:]
    with pytest.raises(ValueError, match=message):
        solve(resistor(), on, off, states)
