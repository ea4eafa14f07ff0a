# Runs outside CI

These runs are too long for CI. Their configurations are runs/brace-long.toml, which includes signoff/brace.toml and adds the benches below, and runs/brace-crossed.toml, which adds the crossed corners. Every figure here is from `signoff sim` on 2026-12-20, on the netlists that `make views` builds from tree cddf0e1, with the unit array from its C-only extraction wherever a deck includes brace_core. The runs of one section shared the machine with the others, so their times are wall times on a loaded machine, not CPU times.

SEQUENCING

CROSSED

ALTERNATING

LINEARITY
