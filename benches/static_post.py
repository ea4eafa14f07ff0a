"""INL, DNL and the test-mode rebuild from one static run, by superposition of the sections' currents."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import TESTMODE_INDICES, static_curves  # noqa: E402

from brace.linearity import CODES, endpoint_fit  # noqa: E402
from brace.superposition import static_transfer  # noqa: E402
from brace.testmode import rebuild_error_lsb  # noqa: E402

# largest split allowed between the two slopes of the summed current with every section on
SPLIT_LIMIT_LSB = 0.001

folder = Path(os.environ["SIGNOFF_DIR"])
try:
    load, on, off, split, dump = static_curves(folder / "static.txt")
    print(f"dump_max_v = {dump:.4f}")
    levels, readings = static_transfer(load, on, off)
    fit = endpoint_fit(levels)
except ValueError as error:
    raise SystemExit(str(error)) from None

# the current LSB at full scale, where the ramps are compared
full = levels[-1]
lsb_current = sum(float(section(full)) for section in on) / (CODES - 1)
print(f"ramp_split_lsb = {split / lsb_current:.5f}")
if split / lsb_current > SPLIT_LIMIT_LSB:
    raise SystemExit(f"the slopes of the ramp with every section on are {split / lsb_current:.5f} LSB apart, "
                     f"more than {SPLIT_LIMIT_LSB} LSB: the ramp is too fast for a static reading")

print(f"inl_max_lsb = {fit.inl_max:.5f}")
print(f"dnl_max_lsb = {fit.dnl_max:.5f}")
print(f"worst_code = {int(np.argmax(np.abs(fit.inl)))}")
print(f"lsb_mv = {fit.lsb * 1e3:.5f}")
print(f"fullscale_v = {full:.6f}")
print(f"rebuild_error_lsb = {rebuild_error_lsb(readings, levels):.5f}")

# every level by swept index, as the walks number them, for plots and records
table = np.column_stack([np.arange(TESTMODE_INDICES), np.concatenate([levels, readings])])
np.savetxt(folder / "static_levels.txt", table, fmt=["%d", "%.9e"], header="index vout", comments="")
