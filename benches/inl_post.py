"""INL and DNL of the inl bench's walk through the 256 codes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import INL_INDICES, walk_readings  # noqa: E402

from brace.linearity import endpoint_fit  # noqa: E402

table = Path(os.environ["SIGNOFF_DIR"], "inl.txt")
# a dump flag left set reads as a dead DAC, which the fit refuses; the level names the cause
print(f"dump_max_v = {walk_readings(table, INL_INDICES, 'v(xdut.dump)').max():.4f}")
fit = endpoint_fit(walk_readings(table, INL_INDICES))
print(f"inl_max_lsb = {fit.inl_max:.5f}")
print(f"dnl_max_lsb = {fit.dnl_max:.5f}")
print(f"lsb_mv = {fit.lsb * 1e3:.5f}")
