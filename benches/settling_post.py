"""Settling of the two full-scale steps, against the levels their codes settle to at the end of a hold."""

import os
from pathlib import Path

import numpy as np

from brace.readings import read_wrdata
from brace.settling import dump_level, falling_edge, held_scale, step_settling, wrong_way_excursion

# each code is held 3 us; its settled level comes from readings 10 ns before the next step and 1
# and 2 us before that, at the same phase of the clock, with the rest of a decaying tail added
# (brace.settling.held_level); a last move under 20 uV, 0.004 LSB, counts as settled
HOLD_END_RISE_S, HOLD_END_FALL_S, BEFORE_STEP_S, SPAN_S, FLOOR_V = 5e-6, 8e-6, 10e-9, 1e-6, 20e-6

folder = Path(os.environ["SIGNOFF_DIR"])
wave = read_wrdata(folder / "settling.txt", "time", "v(vout)", "v(clk)", "v(xdut.vbp)", "v(xdut.vswl)",
                   "v(xdut.dump)")
time, vout, clock = wave["time"], wave["v(vout)"], wave["v(clk)"]

try:
    dump_v = dump_level(time, wave["v(xdut.dump)"], 1.9e-6)
    full, zero, lsb, tail = held_scale(time, vout, HOLD_END_RISE_S - BEFORE_STEP_S, HOLD_END_FALL_S - BEFORE_STEP_S,
                                       SPAN_S, FLOOR_V)
except ValueError as error:
    raise SystemExit(str(error)) from None
print(f"dump_v = {dump_v:.4f}")
print(f"hold_tail_lsb = {tail / lsb:.4f}")
half_band = 0.5 * lsb

# the rising step goes out on the falling edge at 2 us, the falling step at 5 us
rise = time <= HOLD_END_RISE_S - 1e-9
rising = step_settling(time[rise], vout[rise], clock[rise], full, half_band, after=1.9e-6)
falling = step_settling(time, vout, clock, zero, half_band, after=HOLD_END_RISE_S - 0.1e-6)

print(f"settle_rise_ns = {rising * 1e9:.2f}")
print(f"settle_fall_ns = {falling * 1e9:.2f}")
print(f"settle_ns = {max(rising, falling) * 1e9:.2f}")

# first move of each step against its direction, beyond the level it starts from (no limit)
rise_edge = falling_edge(time, clock, after=1.9e-6)
fall_edge = falling_edge(time, clock, after=HOLD_END_RISE_S - 0.1e-6)
glitch_rise = wrong_way_excursion(time, vout, rise_edge, rise_edge + 0.5e-6, zero, full)
glitch_fall = wrong_way_excursion(time, vout, fall_edge, fall_edge + 0.5e-6, full, zero)
print(f"glitch_rise_lsb = {glitch_rise / lsb:.3f}")
print(f"glitch_fall_lsb = {glitch_fall / lsb:.3f}")

# bias line excursions over both steps, from where they sat at code 0
steps = time >= 1.9e-6
for node in ("vbp", "vswl"):
    trace = wave[f"v(xdut.{node})"][steps]
    print(f"{node}_excursion_mv = {np.max(np.abs(trace - trace[0])) * 1e3:.3f}")
