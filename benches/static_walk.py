"""Static walk: the 256 codes walked in time on the static netlist, held against the superposition
of the same mismatch sample, code by code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from decks import BenchError, compose, ngspice  # noqa: E402

from brace.array import SECTION_NAMES  # noqa: E402
from brace.linearity import CODES  # noqa: E402
from brace.readings import read_wrdata  # noqa: E402
from brace.settling import dump_level  # noqa: E402
from brace.superposition import SECTIONS  # noqa: E402

BENCHES = Path(__file__).resolve().parent


def superposition(header, netlist, folder):
    """The 256 levels and the on curves from the static bench's run of this sample."""
    ngspice(compose(BENCHES / "static.sp", header, netlist), "static", folder)
    run = stimulus.static_run(folder / "static.txt")
    return run.levels, run.on


def walk(header, netlist, folder):
    """The 256 levels of the walk in time, and each section's meter at full scale, averaged over the
    last GRAY_READ_NS of its hold."""
    ngspice(compose(BENCHES / "static_walk.sp", header, netlist), "walk", folder)
    table = folder / "static_walk.txt"
    wave = read_wrdata(table, "time", "v(xdut.dump)")
    dump_level(wave["time"], wave["v(xdut.dump)"], stimulus.gray_times()[0][0])
    meters = [stimulus.gray_mean(table, f"i(v.xdut.vm{k})", CODES - 1) for k in range(SECTIONS)]
    return stimulus.gray_readings(table), np.array(meters)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    levels, on = superposition(header, netlist, folder)
    walked, meters = walk(header, netlist, folder)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    error = np.abs(walked - levels) / lsb
    worst = int(np.argmax(error))

    # each section's current at full scale in the walk against its on curve at the walk's VOUT there;
    # draws that do not line up put a section a good part of an LSB off
    lsb_current = sum(float(curve(levels[-1])) for curve in on) / (CODES - 1)
    sections = (meters - np.array([float(curve(walked[-1])) for curve in on])) / lsb_current
    for name, current, offset in zip(SECTION_NAMES, meters, sections):
        print(f"{name} at full scale: {current * 1e9:.4f} nA in the walk, {offset:+.5f} LSB from its on curve")
    print(f"largest section error at full scale: {SECTION_NAMES[int(np.argmax(np.abs(sections)))]}")
    print(f"section_error_lsb = {np.max(np.abs(sections)):.5f}")
    print(f"walk_fullscale_v = {walked[-1]:.6f}")
    print(f"worst_code = {worst}")
    print(f"static_error_lsb = {error[worst]:.5f}")
    np.savetxt(folder / "static_walk_levels.txt", np.column_stack([np.arange(CODES), levels, walked]),
               fmt=["%d", "%.9e", "%.9e"], header="code superposition walk", comments="")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as failure:
        print(f"static walk failed: {failure}", file=sys.stderr)
        sys.exit(1)
