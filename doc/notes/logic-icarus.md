# Gate-level simulation in Icarus

The kit's flip-flop models take their clock, data and reset through the delayed signals of `$setuphold` and `$recrem`. Icarus 12 (the Debian package in /usr/bin) leaves those signals undriven, so every flip-flop output stays unknown and the netlist bench reports 1134 unknown outputs. Icarus 13, the one first on PATH here, copies the original signals into the delayed ones and the bench passes. tests/test_logic.py therefore fails with a plain message when `iverilog -V` reports a version below 13.

The first testbench also declared RST_N with an initial value of 0. A variable initialised that way never has a falling edge, so the RTL's `negedge RST_N` processes never ran and SEL stayed unknown until the first clock. The testbench now starts RST_N unknown and drives it low 0.2 ns later, which is the edge a real power-up reset gives.
