"""Prints the wiring capacitance of each section line in the array's extracted netlist."""

import argparse
import re
from collections import defaultdict
from pathlib import Path

from brace.array import SECTION_NAMES

LINES = {f"S{k}" for k in range(len(SECTION_NAMES))}

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("netlist", nargs="?", default="build/extracted/brace_array.spice")
args = parser.parse_args()

# fF from each line to: all, other lines, VDD, VBP, VBC
found = defaultdict(lambda: defaultdict(float))
for a, b, farads in re.findall(r"^C\S* (\S+) (\S+) (\S+)", Path(args.netlist).read_text(), re.M):
    for net, other in ((a, b), (b, a)):
        if net in LINES:
            found[net]["all"] += float(farads) * 1e15
            found[net]["lines" if other in LINES else other] += float(farads) * 1e15
if not found:
    raise SystemExit(f"{args.netlist} holds no capacitance on a section line")

print("line  section  wiring fF  other lines  VDD    VBP   VBC")
for k, name in enumerate(SECTION_NAMES):
    line = found[f"S{k}"]
    print(f"S{k:<4} {name:<8} {line['all']:9.1f}  {line['lines']:11.1f}  {line['VDD']:5.1f}  {line['VBP']:4.1f}  {line['VBC']:4.1f}")
