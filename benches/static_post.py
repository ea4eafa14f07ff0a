"""INL, DNL and the test-mode rebuild from one static run, by superposition of the sections' currents."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import TESTMODE_INDICES, static_run  # noqa: E402

from brace.linearity import endpoint_fit  # noqa: E402
from brace.testmode import rebuild_error_lsb  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
try:
    run = static_run(folder / "static.txt")
    fit = endpoint_fit(run.levels)
except ValueError as error:
    raise SystemExit(str(error)) from None

print(f"dump_max_v = {run.dump:.4f}")
print(f"ramp_split_lsb = {run.split_lsb:.5f}")
print(f"inl_max_lsb = {fit.inl_max:.5f}")
print(f"dnl_max_lsb = {fit.dnl_max:.5f}")
print(f"worst_code = {int(np.argmax(np.abs(fit.inl)))}")
print(f"lsb_mv = {fit.lsb * 1e3:.5f}")
print(f"fullscale_v = {run.levels[-1]:.6f}")
print(f"rebuild_error_lsb = {rebuild_error_lsb(run.readings, run.levels):.5f}")

# every level by swept index, as the walks number them, for plots and records
table = np.column_stack([np.arange(TESTMODE_INDICES), np.concatenate([run.levels, run.readings])])
np.savetxt(folder / "static_levels.txt", table, fmt=["%d", "%.9e"], header="index vout", comments="")
