"""Dump flag levels, sense thresholds and decision times of the reset bench."""

import os
from pathlib import Path

import numpy as np

from brace.readings import read_wrdata
from brace.reset import VDDL_MIN, first_crossing, high_intervals, sense_threshold, sequence_levels

NAMES = ("time", "v(vdd)", "v(vddl)", "v(rst_n)", "v(pulse)", "v(dump)", "v(xbias.present)", "v(xbias.released)",
         "v(xbias.flag)", "v(vddb)", "v(dumpb)", "v(pulseb)")


def fail(message):
    raise SystemExit(f"reset_post: {message}")


folder = Path(os.environ["SIGNOFF_DIR"])
try:
    wave = read_wrdata(folder / "reset.txt", *NAMES)
    time = wave["time"]
    vdd, vddl, rst_n = wave["v(vdd)"], wave["v(vddl)"], wave["v(rst_n)"]
    present, released, flag = wave["v(xbias.present)"], wave["v(xbias.released)"], wave["v(xbias.flag)"]
    pulses = high_intervals(time, wave["v(pulse)"])
    pulses_vddl_first = high_intervals(time, wave["v(pulseb)"])
except ValueError as error:
    fail(str(error))
if len(pulses) != 2 or len(pulses_vddl_first) != 1:
    fail(f"{len(pulses)} and {len(pulses_vddl_first)} RST_N pulses, where the deck gives 2 and 1")

# DUMP as a fraction of its own supply; the supplies are up wherever it is read
level = wave["v(dump)"] / np.maximum(vdd, 1e-3)
level_vddl_first = wave["v(dumpb)"] / np.maximum(wave["v(vddb)"], 1e-3)
half = 0.5 * vdd.max()
top = float(vddl.max())
arrived = min(VDDL_MIN, top) - 1e-3

# the slow fall and rise of VDDL between the pulses
down_start = first_crossing(time, vddl, top - 0.01, pulses[0][1], rising=False)
if down_start is None:
    fail("VDDL never starts its slow fall after the first pulse")
bottom = float(vddl[time > down_start].min())
up_start = first_crossing(time, vddl, bottom + 0.01, down_start, rising=True)
if up_start is None or up_start > pulses[1][0]:
    fail("VDDL never rises again before the second pulse")

try:
    before, after = sequence_levels(time, level, pulses, [down_start, time[-1]])
    before_b, after_b = sequence_levels(time, level_vddl_first, pulses_vddl_first, [time[-1]])
except ValueError as error:
    fail(str(error))
print(f"set_first = {before[0]:.4f}")
print(f"set_second = {before[1]:.4f}")
print(f"set_vddl_first = {before_b[0]:.4f}")
print(f"clear_first = {after[0]:.4f}")
print(f"clear_second = {after[1]:.4f}")
print(f"clear_vddl_first = {after_b[0]:.4f}")
print(f"set_level = {min(before + before_b):.4f}")
print(f"clear_level = {max(after + after_b):.4f}")

# Thresholds. Where a sense never decides on its ramp, the figure printed is the bound that the ramp
# gives, and a line says so.
vddl_fall = sense_threshold(time, vddl, present, half, down_start, rising=False, before=up_start)
vddl_rise = sense_threshold(time, vddl, present, half, up_start, rising=True, before=pulses[1][0])
rst_rise = sense_threshold(time, rst_n, released, half, up_start, rising=True, before=pulses[1][0])
if vddl_fall is None:
    print(f"VDDL was never read missing down to {bottom:.3f} V")
else:
    print(f"vddl_fall_v = {vddl_fall:.4f}")
if vddl_rise is None:
    print(f"VDDL was never read present up to {top:.3f} V; vddl_margin_mv is the bound that this gives")
    print(f"vddl_margin_mv = {(VDDL_MIN - top) * 1e3:.1f}")
else:
    print(f"vddl_rise_v = {vddl_rise:.4f}")
    print(f"vddl_margin_mv = {(VDDL_MIN - vddl_rise) * 1e3:.1f}")
if rst_rise is None:
    print(f"RST_N was never read released up to {top:.3f} V")
else:
    print(f"rst_rise_v = {rst_rise:.4f}")
if vddl_rise is not None and rst_rise is not None:
    print(f"order_margin_mv = {(vddl_rise - rst_rise) * 1e3:.1f}")
elif rst_rise is not None:
    print(f"order_margin_mv is at least {(top - rst_rise) * 1e3:.1f}; that bound is printed")
    print(f"order_margin_mv = {(top - rst_rise) * 1e3:.1f}")
elif vddl_rise is not None:
    print(f"order_margin_mv is below {(vddl_rise - top) * 1e3:.1f}; that bound is printed")
    print(f"order_margin_mv = {(vddl_rise - top) * 1e3:.1f}")
if vddl_fall is not None and vddl_rise is not None:
    print(f"hysteresis_mv = {(vddl_rise - vddl_fall) * 1e3:.1f}")

# Decision times at the first power-up: VDDL read present after it reaches its minimum (negative
# where it is read present before), the flag cleared after RST_N falls, and DUMP low after RST_N rises.
rising_from = first_crossing(time, vddl, 0.05, 0.0, rising=True)
reached = first_crossing(time, vddl, arrived, 0.0, rising=True)
seen = None if rising_from is None else first_crossing(time, present, half, rising_from, True, pulses[0][0])
if seen is None or reached is None:
    print("VDDL was not read present before the first pulse")
else:
    print(f"present_after_ns = {(seen - reached) * 1e9:.1f}")
fall = first_crossing(time, rst_n, 0.5 * top, pulses[0][0] - 0.1e-6, rising=False, before=pulses[0][1])
cleared = None if fall is None else first_crossing(time, flag, half, fall, False, pulses[0][1])
if cleared is None:
    print("the flag did not clear during the first pulse")
else:
    print(f"clear_ns = {(cleared - fall) * 1e9:.1f}")
rise = first_crossing(time, rst_n, 0.5 * top, pulses[0][1] - 0.1e-6, rising=True, before=down_start)
released_at = None if rise is None else first_crossing(time, wave["v(dump)"], half, rise, False, down_start)
if released_at is None:
    print("DUMP did not fall after the first pulse")
else:
    print(f"release_ns = {(released_at - rise) * 1e9:.1f}")
