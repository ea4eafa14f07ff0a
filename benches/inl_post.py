"""INL and DNL of the inl bench's walk through the 256 codes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from stimulus import INL_INDICES, walk_instants  # noqa: E402

from brace.linearity import endpoint_fit  # noqa: E402
from brace.readings import read_wrdata  # noqa: E402

wave = read_wrdata(Path(os.environ["SIGNOFF_DIR"], "inl.txt"), "time", "v(vout)")
instants = walk_instants(INL_INDICES)
if wave["time"][-1] < instants[-1]:
    raise SystemExit(f"inl.txt ends at {wave['time'][-1]:g} s, before the last reading at {instants[-1]:g} s")
fit = endpoint_fit(np.interp(instants, wave["time"], wave["v(vout)"]))
print(f"inl_max_lsb = {fit.inl_max:.5f}")
print(f"dnl_max_lsb = {fit.dnl_max:.5f}")
print(f"lsb_mv = {fit.lsb * 1e3:.5f}")
