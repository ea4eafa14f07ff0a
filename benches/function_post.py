"""Settled output of each period of the function bench, against the endpoint line."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import PERIOD_US, function_states  # noqa: E402

from brace.readings import read_wrdata  # noqa: E402

# a period's code drives the output from its falling edge at n + 1 us to the next, at n + 2 us
SAMPLE_BEFORE_EDGE_US = 0.02

# the code whose only source a test state turns on (all off for 0 and 20 to 31)
TEST_EQUIVALENT = {**{k: 16 for k in range(1, 16)}, 16: 1, 17: 2, 18: 4, 19: 8}

wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"], "function.txt"), "time", "v(vout)")
time, vout = wave["time"], wave["v(vout)"]

states = function_states()
instants = [(index + 2) * PERIOD_US - SAMPLE_BEFORE_EDGE_US for index in range(len(states))]
if time[-1] < instants[-1] * 1e-6:
    raise SystemExit(f"function.txt ends at {time[-1]:g} s, before the last sample at {instants[-1]:g} us")
settled = np.interp(np.array(instants) * 1e-6, time, vout)

codes = [TEST_EQUIVALENT.get(code & 31, 0) if test else code for code, test in states]
zero, full = settled[codes.index(0)], settled[codes.index(255)]
lsb = (full - zero) / 255
if not lsb > 0:
    raise SystemExit(f"full scale {full:g} V is not above zero scale {zero:g} V")
errors = (settled - (zero + lsb * np.array(codes))) / lsb

for (code, test), value, error in zip(states, settled, errors):
    print(f"{'test ' if test else ''}code {code}: {value:.5f} V, {error:+.3f} LSB")
print(f"lsb_mv = {lsb * 1e3:.4f}")
print(f"code_error_lsb = {np.max(np.abs(errors)):.4f}")
