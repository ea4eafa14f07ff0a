"""Test-mode rebuild against the direct sweep, from one run of the testmode bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import TESTMODE_INDICES, walk_readings  # noqa: E402

from brace.linearity import CODES, endpoint_fit  # noqa: E402
from brace.testmode import READINGS, rebuild_error_lsb  # noqa: E402

if TESTMODE_INDICES != CODES + READINGS:
    raise SystemExit(f"the walk has {TESTMODE_INDICES} indices, not {CODES} codes and {READINGS} readings")
table = Path(os.environ["SIGNOFF_DIR"], "testmode.txt")
print(f"dump_max_v = {walk_readings(table, TESTMODE_INDICES, 'v(xdut.dump)').max():.4f}")
vout = walk_readings(table, TESTMODE_INDICES)
direct, readings = vout[:CODES], vout[CODES:]

print(f"rebuild_error_lsb = {rebuild_error_lsb(readings, direct):.5f}")
print(f"direct_inl_max_lsb = {endpoint_fit(direct).inl_max:.5f}")
