# Output during a fast VDD ramp: the switch gates lagged VDD

The plan asks VOUT to stay under 0.5 LSB until the first code, with VDD ramps of 10 us and 1 ms. The first power-sequencing runs (`make sequencing`, before this fix, 2026-12-20) read 0.41 to 0.58 LSB at slow, slow_hot and typ, and 0.81 LSB at fast.

Two causes, found from records of VOUT, VDD, DUMP, FLAG, KEEP and every latch's GP and GN in scratch copies of the VDDL-first deck:

1. At the reset release, in the 1 ms runs, DUMP fell in a few nanoseconds and the latches' gates took a kick of charge that reached IOUT: 0.58 LSB at typ and 0.81 LSB at fast. A pull-down of DUMP limited to 1 uA (MO4N, a copy of the reference diode with its gate on IREF) spread the fall over 0.3 us and brought the typ figure to 0.036 LSB (`signoff sim runs/brace-long.toml sequencing_vddl_first --corner typ,slow,slow_hot --at ramp=1e-3`, 2026-12-20), but it was taken out again: the moving drain on IREF's gate left full scale drifting 0.04 to 0.07 uA a microsecond at the fullscale bench's reading (against 0.001 to 0.003 without it), and transients stopped with 'timestep too small' at IREF during the slow fall in the fullscale bench at typ and in five of the crossed INL walks. The capacitors below cut the kick as well.
2. With the 10 us ramp, every GP stayed near 0 V while VDD rose to about 0.6 V, because the latch's pull-ups are PMOS devices still below threshold and GP's only capacitance was to VSS. The S nodes rose with VDD, so every output switch conducted, and VOUT peaked at 0.437 LSB at typ and 0.564 LSB at slow_hot as VDD passed 0.57 to 0.65 V. A strong dump pull-up on GP (M24 at 1u/0.45u in place of 0.3u/3u) made it worse, 1.08 LSB at typ: GP then jumped by 0.6 V when the pull-up woke, and the jump coupled into IOUT through the switches' overlap.

Fix: 40 fF of MIM from GP to VDD in every latch (CGP), so GP follows VDD while the drivers are below threshold and the output switch stays off. GN gets 40 fF to VSS (CGN), so that the dump switch stays on during the ramp and the two gates keep the skew that keeps a section's current flowing (with CGP alone, both gates sat above the off level for 3.56 ns at slow_hot in the latch bench; with both, 0). With CGP alone the 10 us ramps read 0.187 to 0.218 LSB at typ and slow_hot, VDD first and VDDL first. With both capacitors and without MO4N, the 1 ms runs read 0.148 to 0.321 LSB over the four corners, the largest at fast (`signoff sim runs/brace-long.toml sequencing_vdd_first sequencing_vddl_first --corner typ,slow,slow_hot,fast --at ramp=1e-3`, 2026-12-20); the whole set is in doc/runs.md.

What the capacitors cost, from `signoff sim signoff/brace.toml latch --corner slow_hot` and the settling bench at slow_hot (2026-12-20): the worst latch delay went from 9.41 to 12.25 ns (limit 20 ns); settling at slow_hot went from 450.5 to 428.9 ns with CGP alone, and the glitch on the falling step from 11.0 to 3.5 LSB, since GP now swings more slowly.
