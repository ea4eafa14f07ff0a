# Settling and alternating runs lost the dump flag in their DC preparation

The settling and alternating benches took the settled output at code 0 and at full scale from a DC sweep that started in reset and released it. In the ten-period alternating run at fast (`make alternating-long`, 2026-12-20) that sweep came back with the flag set, code 0 and full scale read the same, and the post script stopped on a half band of -3e-15 V. A record of DUMP, FLAG and RST_N over the sweep showed where: RST_N came through a kit buffer, which turned the sweep's ramp into a jump within one step of a hundredth, the solution at that step restarted with gmin stepping, and the restart set the flag. An operating point found from scratch puts the flag in its power-up state, and `.nodeset` on the flag's two nodes did not steer the restart.

First fix: RST_N through 1 kOhm, as the plan allows for logic inputs, and the sweep in steps of 1/500. At fast the sweep then released the flag and read 1.070 V at full scale. It did not hold: the CI run of that tree failed the settling row, and the same deck at slow_hot (`signoff sim signoff/brace.toml settling --corner slow_hot`, 2026-12-20) lost the flag again. A print of every step showed RESET falling and FLAG rising to VDD in the same step of the sweep, as RST_N passed 0.86 V, after a gmin-stepping restart. A `.nodeset` of FLAG low at the released state, with no release in the sweep, still came back with the flag set. As the fullscale bench had shown (doc/notes, bias-static-release), no step size makes a DC release safe.

Fix: neither bench runs a DC analysis any more. The transient releases the reset at 0.3 us from an operating point in reset, and each code is held after its step (3 us in the settling bench, 2 us after the alternating train), so the settled level is read in the same run. brace.settling.held_level reads the hold at its end and one and two clock periods before, and adds the rest of a decaying tail, geometric from the last two moves; a hold that moves more than 20 uV and not as a tail with a time constant under 10 us is an error. Both benches print dump_v, the highest DUMP level while the steps are measured, and stop when it passes 0.5 V.

The holds also show a slow tail, which a DC final includes without showing it: at slow_hot, full scale still rose 0.18 mV a microsecond 1 us after its step, decaying with about 3 us. The added tail was 0.089 LSB, and the settling figure went from 434.0 ns against the last reading to 450.5 ns against the level with its tail (2026-12-20, the run of this note). Its cause has not been traced.
