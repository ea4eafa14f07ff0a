# Three attempts at the INL sweep as one DC sweep

The plan has the inl and testmode benches as one .dc sweep each, at 60 s of CPU a sample aimed and 80 s at most, so that their 100 samples run in CI. With the fold-free latch that is still out of reach, and the benches walk the codes in time (doc/notes, sim-walk-tolerance). These are the three attempts, each run on 2026-12-20 at typ on brace_core and brace_load with the sign-off options (reltol 1e-4, KLU, 1 TOhm shunts).

1. Counting order, whole codes (doc/notes, latch-core-sweep). Index -100 to 8 took 24,182 Newton iterations and 4.2 min, fell back to gmin stepping nine times, and came back from the first fallback with the dump flag set, so every later code read zero.
2. One section a step, in an order that walks the binary sections in Gray code and turns one unary section on at a time (255 single flips, the fewest possible), with itl2 raised to 2,000 so that a slow flip would not restart. In steps of one code and of a quarter, 24 codes fell back ten and eleven times, and the runs were stopped after 16 min. The first point alone took 2,600 iterations (21.6 s), the 100-point reset release 2,268 with one fallback, and three flips 5,300 with two.
3. One section in a scratch deck (brace_bias, 16 units, one brace_latch, a 16-unit brace_switch, 47 kOhm), SEL toggled eight times. The first point took 400 iterations and the flips 520 each. With ideal sources in place of GP and GN, the same gate steps cost a few iterations each, with the cascoded units or without them. With the latch but ideal 1.0 V sources in place of its clamp nodes NLP and NLN, a flip cost 53 iterations. So most of the cost is in the clamp nodes, which the 50 nA followers hold with about 1.5 uS: the first Newton step of a flip pushes the driver's current into them and they walk back slowly.

Even at 53 iterations a flip, the 255 flips cost 13,500 iterations of the whole core at about 10 ms each, 135 s, before the first point (26 s) and any restart, so the 80 s can't be met by a sweep through the latches. A faster clamp node would need several times the standing current in 38 clamps. And a DC release of the reset can't be made safe, because a step that fails restarts the solution and the bistable flag comes back set (doc/notes, bias-static-release).
