"""INL and DNL of the inl bench's walk through the 256 codes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import INL_INDICES, walk_readings  # noqa: E402

from brace.linearity import endpoint_fit  # noqa: E402

fit = endpoint_fit(walk_readings(Path(os.environ["SIGNOFF_DIR"], "inl.txt"), INL_INDICES))
print(f"inl_max_lsb = {fit.inl_max:.5f}")
print(f"dnl_max_lsb = {fit.dnl_max:.5f}")
print(f"lsb_mv = {fit.lsb * 1e3:.5f}")
