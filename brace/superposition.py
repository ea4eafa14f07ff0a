"""Static transfer by superposition of the sections' I-V curves into IOUT."""

import numpy as np
from scipy.interpolate import CubicSpline

from brace.array import SECTION_UNITS
from brace.linearity import CODES, as_vector
from brace.testmode import READINGS

SECTIONS = len(SECTION_UNITS)
BINARY = 4
UNARY = SECTIONS - BINARY
UNARY_CODES = 16

# bracket width at which the bisection stops, volts
ROOT_TOLERANCE = 1e-13

# load check points per interval of its curve
RISE_SAMPLES = 8


def code_states():
    """Sections on at each code, (256, 19): bit b drives Bb and code c turns on U1 to U(c >> 4)."""
    codes = np.arange(CODES)[:, None]
    binary = ((codes >> np.arange(BINARY)) & 1).astype(bool)
    unary = codes >= UNARY_CODES * np.arange(1, UNARY + 1)
    return np.hstack([binary, unary])


def reading_states():
    """Sections on in each test-mode reading, (20, 19), in the reading order of brace.testmode."""
    states = np.zeros((READINGS, SECTIONS), dtype=bool)
    alone = [*range(BINARY, SECTIONS), *range(BINARY)]
    states[np.arange(1, READINGS), alone] = True
    return states


class Curve:
    """Current against voltage through measured points, a not-a-knot cubic between them.

    The points may come in either order of voltage. Evaluation outside the measured range is
    refused, because an extrapolated cubic can put a level anywhere.
    """

    def __init__(self, voltage, current, name="curve"):
        voltage = as_vector(voltage, np.size(voltage), f"{name} voltage", "points", "point")
        current = as_vector(current, voltage.size, f"{name} current", "points, one per voltage", "point")
        if voltage.size < 4:
            raise ValueError(f"{name}: {voltage.size} points, a cubic needs at least 4")

        order = np.argsort(voltage, kind="stable")
        voltage, current = voltage[order], current[order]
        repeated = np.flatnonzero(np.diff(voltage) == 0)
        if repeated.size:
            raise ValueError(f"{name}: voltage {voltage[repeated[0]]:g} V appears more than once")

        self.name = name
        self.voltage = voltage
        self.current = current
        self.spline = CubicSpline(voltage, current)

    @property
    def low(self):
        return float(self.voltage[0])

    @property
    def high(self):
        return float(self.voltage[-1])

    def __call__(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        outside = ~((voltage >= self.low) & (voltage <= self.high))
        if np.any(outside):
            raise ValueError(f"{self.name}: {np.extract(outside, voltage)[0]:g} V is outside the curve, "
                             f"{self.low:g} to {self.high:g} V")
        return self.spline(voltage)


def merge_close(grid, gap):
    """Sorted grid without the points closer than gap to the one kept before them. Both ends stay."""
    kept = [grid[0]]
    for voltage in grid[1:]:
        if voltage - kept[-1] > gap:
            kept.append(voltage)
    kept[-1] = grid[-1]
    return np.array(kept)


def ramp_mean(voltage_up, current_up, voltage_down, current_down, name="ramp"):
    """Mean of the up and down ramps of one sweep, and the largest difference between them in amperes.

    The capacitive current C dV/dt changes sign with the ramp, so the mean cancels it and the
    difference is 2 C dV/dt plus any hysteresis. The mean is a Curve over the voltages that both
    ramps cover, through the points of both ramps there.
    """
    up = Curve(voltage_up, current_up, f"{name} up")
    down = Curve(voltage_down, current_down, f"{name} down")
    low, high = max(up.low, down.low), min(up.high, down.high)
    if not low < high:
        raise ValueError(f"{name}: the up ramp ({up.low:g} to {up.high:g} V) and the down ramp "
                         f"({down.low:g} to {down.high:g} V) share no voltage range")

    # The two grids come from separate transients, so their union can hold nearly equal voltages.
    # We merge points closer than a millionth of the range, because a spline through them rings.
    grid = np.union1d(up.voltage, down.voltage)
    grid = merge_close(grid[(grid >= low) & (grid <= high)], 1e-6 * (high - low))

    rising, falling = up(grid), down(grid)
    return Curve(grid, (rising + falling) / 2, name), float(np.max(np.abs(rising - falling)))


def check_rising(load):
    """ValueError unless the load current rises strictly over the whole load curve."""
    points = load.voltage
    steps = np.diff(points)[:, None] * np.arange(RISE_SAMPLES) / RISE_SAMPLES
    grid = np.append((points[:-1, None] + steps).ravel(), points[-1])
    falls = np.flatnonzero(np.diff(load(grid)) <= 0)
    if falls.size:
        raise ValueError(f"{load.name}: current does not rise with voltage at {grid[falls[0]]:.6g} V, "
                         f"the load must be monotonic")


def named(label, indices):
    """The first of the failing rows, and how many more fail."""
    more = f" (and {indices.size - 1} more)" if indices.size > 1 else ""
    return f"{label} {indices[0]}{more}"


def solve(load, on, off, states, label="state"):
    """VOUT for each row of states, where the load current equals the sum of the section currents.

    states is (M, 19) with True where section k is on. Every curve is evaluated on the points of
    all curves within the range that they all cover, which brackets each level between two
    points. The brackets of all rows are then halved together until they are narrower than
    ROOT_TOLERANCE. Errors name the first failing row as `label` and its index.
    """
    on, off = list(on), list(off)
    for curves, kind in ((on, "on"), (off, "off")):
        if len(curves) != SECTIONS:
            raise ValueError(f"expected {SECTIONS} {kind} curves, one per section, got {len(curves)}")
    states = np.asarray(states)
    if states.ndim != 2 or states.shape[1] != SECTIONS:
        raise ValueError(f"states: expected {SECTIONS} columns, one per section, got shape {states.shape}")
    states = states.astype(bool)
    check_rising(load)

    curves = [load, *on, *off]
    low, high = max(curve.low for curve in curves), min(curve.high for curve in curves)
    if not low < high:
        raise ValueError(f"the curves share no voltage range (latest start {low:g} V, earliest end {high:g} V)")
    grid = np.unique(np.concatenate([curve.voltage for curve in curves]))
    grid = grid[(grid >= low) & (grid <= high)]

    def balance(voltage):
        # voltage is (1, n) for one grid shared by every row, or (M, 1) for one point per row
        total = load(voltage)
        for k in range(SECTIONS):
            total = total - np.where(states[:, k, None], on[k](voltage), off[k](voltage))
        return total

    # bracket on the grid
    values = balance(grid[None, :])
    positive = values > 0
    starts_high = np.flatnonzero(positive[:, 0])
    if starts_high.size:
        raise ValueError(f"{named(label, starts_high)}: the load takes more current than the sections give "
                         f"at {low:g} V, where the curves begin, so they must start lower (below code 0)")
    ends_low = np.flatnonzero(~positive[:, -1])
    if ends_low.size:
        raise ValueError(f"{named(label, ends_low)}: the sections give more current than the load takes "
                         f"at {high:g} V, where the curves end, so they must reach higher (past full scale)")
    crossings = np.count_nonzero(positive[:, 1:] != positive[:, :-1], axis=1)
    several = np.flatnonzero(crossings != 1)
    if several.size:
        raise ValueError(f"{named(label, several)}: load and sections cross {crossings[several[0]]} times "
                         f"between {low:g} and {high:g} V")

    # bisection
    above = np.argmax(positive, axis=1)
    rows = np.arange(len(states))
    exact = values[rows, above - 1] == 0
    lower, upper = grid[above - 1], grid[above]
    halvings = int(np.ceil(np.log2(max(np.max(upper - lower) / ROOT_TOLERANCE, 1.0))))
    for _ in range(halvings):
        middle = (lower + upper) / 2
        rising = balance(middle[:, None])[:, 0] > 0
        upper = np.where(rising, middle, upper)
        lower = np.where(rising, lower, middle)
    return np.where(exact, grid[above - 1], (lower + upper) / 2)


def static_transfer(load, on, off):
    """VOUT at the 256 codes and at the 20 test-mode readings."""
    levels = solve(load, on, off, code_states(), "code")
    readings = solve(load, on, off, reading_states(), "reading")
    return levels, readings
