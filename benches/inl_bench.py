"""inl bench: the static transfer of one sample by superposition (benches/static.sp and its post),
and at typ for the static_walk row's two samples the 256 codes walked in time on the same netlist
and draws, held against it code by code."""

import os
import subprocess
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

# The static_walk row reads the walk from these runs of the inl row, which it shares. signoff starts
# runs in the order of the rows, locked rows first, so the walk's 15 minutes start here beside the
# function runs instead of after every locked row.
WALKED = {("typ", "1"), ("typ", "2")}


def static(header, netlist, folder):
    """The static run and its post, whose figures are printed as the post prints them."""
    ngspice(compose(BENCHES / "static.sp", header, netlist), "static", folder)
    post = subprocess.run([sys.executable, str(BENCHES / "static_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    print(post.stdout, end="")
    if post.returncode != 0:
        raise BenchError(f"the static post failed: {post.stderr.strip() or post.stdout.strip()}")
    return stimulus.static_run(folder / "static.txt")


def walk(header, netlist, folder):
    """The 256 levels of the walk in time, and each section's meter at full scale."""
    ngspice(compose(BENCHES / "static_walk.sp", header, netlist), "walk", folder)
    table = folder / "static_walk.txt"
    wave = read_wrdata(table, "time", "v(xdut.dump)")
    dump_level(wave["time"], wave["v(xdut.dump)"], stimulus.gray_times()[0][0])
    meters = [stimulus.gray_mean(table, f"i(v.xdut.vm{k})", CODES - 1) for k in range(SECTIONS)]
    return stimulus.gray_readings(table), np.array(meters)


def compare(run, walked, meters, folder):
    """The walk against the superposition at every code, and each section at full scale against its
    on curve; draws that do not line up put a section a good part of an LSB off."""
    levels = run.levels
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    error = np.abs(walked - levels) / lsb
    worst = int(np.argmax(error))

    lsb_current = sum(float(curve(levels[-1])) for curve in run.on) / (CODES - 1)
    sections = (meters - np.array([float(curve(walked[-1])) for curve in run.on])) / lsb_current
    for name, current, offset in zip(SECTION_NAMES, meters, sections):
        print(f"{name} at full scale: {current * 1e9:.4f} nA in the walk, {offset:+.5f} LSB from its on curve")
    print(f"largest section error at full scale: {SECTION_NAMES[int(np.argmax(np.abs(sections)))]}")
    print(f"section_error_lsb = {np.max(np.abs(sections)):.5f}")
    print(f"walk_fullscale_v = {walked[-1]:.6f}")
    print(f"walk_worst_code = {worst}")
    print(f"static_error_lsb = {error[worst]:.5f}")
    np.savetxt(folder / "static_walk_levels.txt", np.column_stack([np.arange(CODES), levels, walked]),
               fmt=["%d", "%.9e", "%.9e"], header="code superposition walk", comments="")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    run = static(header, netlist, folder)
    if (os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED")) not in WALKED:
        return

    # A walk that fails leaves the static figures standing; the static_walk row then has no value
    # from this run and fails on its own.
    try:
        walked, meters = walk(header, netlist, folder)
        compare(run, walked, meters, folder)
    except (BenchError, ValueError) as failure:
        print(f"static walk failed: {failure}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as failure:
        print(f"inl bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
