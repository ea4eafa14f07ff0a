"""Drift of the bias lines and settling of the last steps in the 2 MS/s alternating run, against the
levels that full scale and code 0 settle to in the holds after it."""

import os
from pathlib import Path

import numpy as np

from brace.readings import read_wrdata
from brace.settling import dump_level, held_scale, step_settling

PERIOD_S = 1e-6
# code 0 is read just before each rising step at 1, 2, 3 us and so on
BEFORE_STEP_S = 10e-9
# after the train, full scale and code 0 are each held 2 us; the settled level comes from readings
# 10 ns before the hold ends and 0.5 and 1 us before that, at the same phase of the clock, with the
# rest of a decaying tail added (brace.settling.held_level); a last move under 20 uV counts as settled
HOLD_S, SPAN_S, FLOOR_V = 2e-6, 0.5e-6, 20e-6

folder = Path(os.environ["SIGNOFF_DIR"])
wave = read_wrdata(folder / "alternating.txt", "time", "v(vout)", "v(clk)", "v(xdut.vbp)", "v(xdut.vswl)",
                   "v(xdut.dump)")
time, vout, clock = wave["time"], wave["v(vout)"], wave["v(clk)"]

periods = int(round((time[-1] - 2 * HOLD_S) / PERIOD_S)) - 1
if periods < 2 or abs(time[-1] - (periods + 1) * PERIOD_S - 2 * HOLD_S) > 1e-9:
    raise SystemExit(f"alternating.txt ends at {time[-1]:g} s, not after a whole number of periods of at least 2 "
                     "and the two holds")
train_end = (periods + 1) * PERIOD_S

try:
    dump_v = dump_level(time, wave["v(xdut.dump)"], 0.9 * PERIOD_S)
    full, zero, lsb, tail = held_scale(time, vout, train_end + HOLD_S - BEFORE_STEP_S, train_end + 2 * HOLD_S - BEFORE_STEP_S,
                                       SPAN_S, FLOOR_V)
except ValueError as error:
    raise SystemExit(str(error)) from None
print(f"dump_v = {dump_v:.4f}")
print(f"hold_tail_lsb = {tail / lsb:.4f}")
half_band = 0.5 * lsb

# last rising step on the edge at periods us, last falling step on the one half a period later
last_rise = time <= (periods + 0.5) * PERIOD_S - 1e-9
rising = step_settling(time[last_rise], vout[last_rise], clock[last_rise], full, half_band, after=(periods - 0.1) * PERIOD_S)
train = time <= train_end - 1e-9
falling = step_settling(time[train], vout[train], clock[train], zero, half_band, after=(periods + 0.4) * PERIOD_S)
print(f"periods = {periods}")
print(f"last_rise_settle_ns = {rising * 1e9:.2f}")
print(f"last_fall_settle_ns = {falling * 1e9:.2f}")
print(f"settle_ns = {max(rising, falling) * 1e9:.2f}")

# bias lines with code 0 settled, before each rising step, against the first
instants = np.arange(1, periods + 2) * PERIOD_S - BEFORE_STEP_S
for node in ("vbp", "vswl"):
    trace = wave[f"v(xdut.{node})"]
    level = np.interp(instants, time, trace)
    during = trace[(time >= instants[0]) & (time <= instants[-1])]
    print(f"{node}_drift_mv = {(level[-1] - level[0]) * 1e3:.3f}")
    print(f"{node}_last_period_mv = {(level[-1] - level[-2]) * 1e3:.3f}")
    print(f"{node}_peak_mv = {np.max(np.abs(during - level[0])) * 1e3:.3f}")
