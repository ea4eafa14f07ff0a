# Dump flag lost in the static benches' DC release

The fullscale and compliance benches reached their state by one DC sweep through the reset release. At ff_hot_low_wcs, `signoff sim runs/brace-crossed.toml fullscale --corner ff_hot_low_wcs` read 0.0001 uA (2026-12-20). A print of every step showed RST_N crossing its threshold between two steps of a tenth (0.76 and 0.86 V), ngspice starting dynamic gmin stepping at the second of them, and the flag coming back set with DUMP at VDD. The flag is a true memory, and an operating point found from scratch lands it in its power-up state. Finer steps are no cure. With the cascoded bias, the first compliance deck (the release in steps of a tenth) kept the flag at slow, while the same deck with the release in steps of 1/150 lost it.

No step size makes a DC release safe, because any step that fails to converge restarts the solution. Both benches now take the operating point with RST_N low, where the flag is forced clear and has a single solution, and raise RST_N in time. They print dump_v, the highest DUMP level where they measure, and say so when it is high. The twelve fullscale runs read dump_v below 0.2 uV.
