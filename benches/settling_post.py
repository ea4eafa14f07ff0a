"""Settling of the two full-scale steps, against DC solutions of their codes."""

import os
from pathlib import Path

import numpy as np

from brace.readings import read_wrdata
from brace.settling import falling_edge, step_settling, wrong_way_excursion

folder = Path(os.environ["SIGNOFF_DIR"])
settled = read_wrdata(folder / "settling_dc.txt", "v-sweep", "v(vout)")
zero, full = (float(settled["v(vout)"][abs(settled["v-sweep"] - index) < 1e-6][0]) for index in (0.5, 1.0))
wave = read_wrdata(folder / "settling.txt", "time", "v(vout)", "v(clk)", "v(xdut.vbp)", "v(xdut.vswl)")
time, vout, clock = wave["time"], wave["v(vout)"], wave["v(clk)"]

lsb = (full - zero) / 255
half_band = 0.5 * lsb

# the rising step goes out on the falling edge at 2 us, the falling step at 3 us
rise = time <= 2.999e-6
rising = step_settling(time[rise], vout[rise], clock[rise], full, half_band, after=1.9e-6)
falling = step_settling(time, vout, clock, zero, half_band, after=2.9e-6)

print(f"settle_rise_ns = {rising * 1e9:.2f}")
print(f"settle_fall_ns = {falling * 1e9:.2f}")
print(f"settle_ns = {max(rising, falling) * 1e9:.2f}")

# first move of each step against its direction, beyond the level it starts from (no limit)
rise_edge, fall_edge = falling_edge(time, clock, after=1.9e-6), falling_edge(time, clock, after=2.9e-6)
glitch_rise = wrong_way_excursion(time, vout, rise_edge, rise_edge + 0.5e-6, zero, full)
glitch_fall = wrong_way_excursion(time, vout, fall_edge, min(fall_edge + 0.5e-6, time[-1]), full, zero)
print(f"glitch_rise_lsb = {glitch_rise / lsb:.3f}")
print(f"glitch_fall_lsb = {glitch_fall / lsb:.3f}")

# bias line excursions over both steps, from where they sat at code 0
steps = time >= 1.9e-6
for node in ("vbp", "vswl"):
    trace = wave[f"v(xdut.{node})"][steps]
    print(f"{node}_excursion_mv = {np.max(np.abs(trace - trace[0])) * 1e3:.3f}")
