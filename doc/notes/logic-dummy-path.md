# Dummy binary path folded away by synthesis

The first RTL wrote the dummy path as plain logic, and Yosys's abc turned it into wires, because B0 to B3 are just CODE[3:0] in normal mode. The mapped thermometer outputs also ranged from zero cells (U8 is CODE[7]) to three. Marking the nets `keep` did not help, since abc keeps such a net as an output but still rebuilds its loads from the logic behind it.

We now build both decoder levels from one small module, brace_decode_gate, marked `keep_hierarchy`, and the test-mode multiplexer from another, brace_select_gate. The synthesis script reads the RTL with `read_slang --keep-hierarchy`, because read_slang otherwise elaborates everything into one module and the attribute is lost. abc maps each kept module on its own, and the script flattens only after mapping (`flatten -noscopeinfo`, since plain `flatten` leaves $scopeinfo cells that the script's own check rejects). Constant inputs of the tied gates become one tiehi and one tielo cell. test_every_section_has_the_same_decode_depth in tests/test_logic.py fails if the path is folded again.
