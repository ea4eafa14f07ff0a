# The array's configuration needs a bench row and a schematic without wire loads

The array's own configuration first held one row, the area against the plan's 40,000 um2. signoff's spec check refused it with "no binding row is measured by a bench": a configuration of kind analog must have at least one row that a deck measures. We added a weights deck (layout/weights.sp) that holds every section line 1.0 V below VDD, biases the extracted array from a 10-unit replica as brace_bias does, and prints the largest difference of a section's current from its binary weight.

LVS then refused the schematic, because it held ideal elements: the section-line loads (cparasitic) in brace_array and the unit's own CWD and CWX. The generator no longer writes the section-line loads, since the extraction carries them. The unit's loads are written by the sizing tool into xschem/brace_unit.sch, so the build strips them from a copy of the unit's netlist (build/layout/brace_unit.spice), which is what the array's schematic uses.
