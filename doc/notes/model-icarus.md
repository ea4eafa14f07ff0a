# The model's parameter reader in Icarus 13

The first reader matched each parameter name with a `case` on a string and kept the names seen in an associative array. Icarus 13 compiles neither: the associative array has no `exists` or `num`, and the string `case` stopped the run with a width mismatch of its compare (`%cmp/u operand width mismatch`). The reader now gives each name a slot, finds the slot with `==` against a small function that returns each name, and keeps a bit array of slots seen.

A `$sformatf` inside the conditional operator, as an argument of `$fatal`, crashed vvp with a segmentation fault before the message came out, so the test of a file with a missing entry saw no reason. The name is now formatted into a string first.

The package must be compiled ahead of the modules that import it. A glob of model/*.sv puts brace_analog.sv first and fails, so the benches list the three files in order.

With the model's default 1 ns output step, 256 codes of four periods each took about a minute in vvp. Only settled levels are read there, so benches/model_transfer.sv sets the step to 10 ns, which gave the same levels to the last digit (checked on the typ run's parameters) in 12 s.
