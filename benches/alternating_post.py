"""Drift of the bias lines and settling of the last steps in the 2 MS/s alternating run."""

import os
from pathlib import Path

import numpy as np

from brace.readings import read_wrdata
from brace.settling import step_settling

PERIOD_S = 1e-6
# code 0 is read just before each rising step at 1, 2, 3 us and so on
BEFORE_STEP_S = 10e-9

folder = Path(os.environ["SIGNOFF_DIR"])
settled = read_wrdata(folder / "alternating_dc.txt", "v-sweep", "v(vout)")
zero, full = (float(settled["v(vout)"][abs(settled["v-sweep"] - index) < 1e-6][0]) for index in (0.5, 1.0))
wave = read_wrdata(folder / "alternating.txt", "time", "v(vout)", "v(clk)", "v(xdut.vbp)", "v(xdut.vswl)")
time, vout, clock = wave["time"], wave["v(vout)"], wave["v(clk)"]

periods = int(round(time[-1] / PERIOD_S)) - 1
if periods < 2 or abs(time[-1] - (periods + 1) * PERIOD_S) > 1e-9:
    raise SystemExit(f"alternating.txt ends at {time[-1]:g} s, not after a whole number of periods of at least 2")
half_band = 0.5 * (full - zero) / 255

# last rising step on the edge at periods us, last falling step on the one half a period later
last_rise = time <= (periods + 0.5) * PERIOD_S - 1e-9
rising = step_settling(time[last_rise], vout[last_rise], clock[last_rise], full, half_band, after=(periods - 0.1) * PERIOD_S)
falling = step_settling(time, vout, clock, zero, half_band, after=(periods + 0.4) * PERIOD_S)
print(f"periods = {periods}")
print(f"last_rise_settle_ns = {rising * 1e9:.2f}")
print(f"last_fall_settle_ns = {falling * 1e9:.2f}")
print(f"settle_ns = {max(rising, falling) * 1e9:.2f}")

# bias lines with code 0 settled, before each rising step, against the first
instants = np.arange(1, periods + 2) * PERIOD_S - BEFORE_STEP_S
for node in ("vbp", "vswl"):
    trace = wave[f"v(xdut.{node})"]
    level = np.interp(instants, time, trace)
    during = trace[time >= instants[0]]
    print(f"{node}_drift_mv = {(level[-1] - level[0]) * 1e3:.3f}")
    print(f"{node}_last_period_mv = {(level[-1] - level[-2]) * 1e3:.3f}")
    print(f"{node}_peak_mv = {np.max(np.abs(during - level[0])) * 1e3:.3f}")
