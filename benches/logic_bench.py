#!/usr/bin/env python3
"""Logic bench: brace_logic around the real-number model in Icarus, on the RTL and on the kit-cell netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_bench.sv"
MODEL = [ROOT / "model" / "brace_model.sv"]
MODEL_TOP = [ROOT / "model" / "brace_analog.sv", ROOT / "model" / "brace_top.sv"]
RTL = ROOT / "rtl" / "brace_logic.sv"
NETLIST = ROOT / "build" / "logic" / "brace_logic.v"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]

# three checks a clock period and two in reset; fewer means the bench stopped early
CHECKS = 1701

COUNTS = ("checks", "failures", "reset_unknown_outputs")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def need(path, hint=""):
    if not path.is_file():
        raise BenchError(f"{path} is missing{hint}")
    return path


def check_icarus():
    # Icarus 12 leaves the delayed clock and data of the kit's flip-flops undriven
    version = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True).stdout
    major = re.search(r"version (\d+)", version)
    if major is None or int(major.group(1)) < 13:
        first = version.splitlines()[0] if version else "no version"
        raise BenchError(f"the kit's cell models need Icarus 13 or newer, found: {first}")


def logic_sources(view):
    if view == "rtl":
        return [need(RTL)]
    check_icarus()
    return [need(NETLIST, " (make logic builds it)")] + [need(path) for path in CELL_MODELS]


def run(name, logic, work):
    """Compile and run the bench around one view of the logic; its counts, read from the log."""
    work.mkdir(parents=True, exist_ok=True)
    binary = work / f"{name}.vvp"
    log = work / f"{name}.log"
    sources = [need(path) for path in MODEL] + list(logic) + [need(path) for path in MODEL_TOP] + [need(BENCH)]

    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "logic_bench", "-o", str(binary)] + [str(path) for path in sources],
        capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog stopped with code {compiled.returncode}, "
                         f"see {work / (name + '.compile.log')}")

    ran = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp stopped with code {ran.returncode}, see {log}")

    counts = {}
    for count in COUNTS:
        found = re.findall(rf"^{count} = (\d+)$", ran.stdout, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} lines of {count} in {log}")
        counts[count] = int(found[0])
    return counts


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench"))
    try:
        views = {view: logic_sources(view) for view in ("rtl", "netlist")}
        results = {view: run(view, logic, work) for view, logic in views.items()}
    except (BenchError, OSError) as problem:
        sys.exit(f"logic bench: {problem}")

    for view, counts in results.items():
        if counts["failures"] or counts["reset_unknown_outputs"]:
            found = [line for line in (work / f"{view}.log").read_text().splitlines()
                     if line.startswith(("FAIL", "UNKNOWN"))]
            print(f"logic bench: first reports in {view}.log:", *found[:5], sep="\n  ", file=sys.stderr)

    for view, counts in results.items():
        for count in COUNTS:
            print(f"{view}_{count} = {counts[count]}")
    print(f"failures = {sum(counts['failures'] for counts in results.values())}")
    print(f"reset_unknown_outputs = {sum(counts['reset_unknown_outputs'] for counts in results.values())}")

    short = [view for view, counts in results.items() if counts["checks"] != CHECKS]
    if short:
        sys.exit(f"logic bench: {', '.join(short)} made other than {CHECKS} checks")


if __name__ == "__main__":
    main()
