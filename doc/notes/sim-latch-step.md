# The latch bench's time step

The latch bench (benches/latch.sp) ran `.tran 0.1n 900n` with no largest step. ngspice then caps the step at the smaller of the print step and a fiftieth of the run, 0.1 ns, so each of the row's 16 runs took at least 9,000 time points on brace_clock and 19 latches: 2.6 minutes a run in CI on 677ec46, 42 core-minutes in all, an eighth of the spec check, for a 900 ns run (doc/cpu.md).

**Cause.** The cap was the default, not a choice: the delays are read at edges, where the PWL corners of CLK, SEL and DUMP and the truncation error already hold the step short.

**Fix.** The largest step is now 1 ns (`.tran 0.1n 900n 0 1n`). Scratch runs of 2026-12-21, typ, with the release check on the other cores:

| Run | CPU time | delay_ns at 3.0 V, 1.08 V |
|---|---|---|
| as before, 0.1 ns cap | 218 s | 8.2313 |
| 0.5 ns cap | 69 s | 8.2376 |
| 1 ns cap (kept) | 51 s | 8.2314 |

Over the four supply pairs at typ (`signoff sim signoff/brace.toml latch --corner typ`), the delays moved from 8.2313, 7.4657, 7.0459 and 6.1714 ns to 8.2314, 7.4569, 7.0401 and 6.1669 ns, by 0.009 ns at most against the row's 20 ns. dump_margin_v (2.0151 and 2.6151 V) and both_off_ns (0) did not move. The other corners were not run in scratch; CI runs them.

**All four corners.** The release run on e5dfcd1 (`signoff run signoff/brace.toml --release`, clean clone, 2026-12-21) ran the 16 runs of the row with the 1 ns step. Against the CI run on 677ec46 with the 0.1 ns cap, every delay moved by 0.015 ns or less except the two at slow with VDD 3.0 V: 8.155 to 8.217 ns at VDDL 1.08 V and 7.081 to 7.140 ns at 1.32 V (+0.061 and +0.060 ns). The other 205 figures of the spec check's table of values were the same as in that CI run. The row's worst, slow_hot at VDD 3.0 V and VDDL 1.08 V, read 12.253 ns against 12.250 ns. dump_margin_v did not move and both_off_ns stayed zero in all 16. Each run took 44 to 58 s of wall time there, against 2.6 minutes in the median in the CI run on 677ec46 on a faster machine, and the row's 16 runs 13.7 core-minutes against 41.8 (doc/cpu.md).
