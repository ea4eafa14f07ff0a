# B-source decoder with .func gave a wrong unary bit

The first INL bench decoded the swept code with two `.func` helpers used inside B-source expressions. Checked alone over all 276 indices, every bit was right except `unary(15)`, which stayed 0 at code 255 and in the test state of U15, while `unary(10)` to `unary(14)` were right. The cause inside ngspice was not found.

Fix: each section bit is written out as its own B-source expression with the thresholds as numbers (benches/core_static.inc), and the decoder was checked against the map of every index in a scratch run before use.
