# INL sweep through the latch folds

The INL and test-mode benches hold CLK low and step the code in one .dc sweep. With the first-cut latch a sample did not finish in hours. Sweep points where no section changes cost 1.5 Newton iterations of the whole core, but every section flip cost about 1,500 (about 50 s), even with the section bit ramped in 0.12 V steps. Both the level shifter (cross-coupled, with keepers) and the interlocked NOR driver are regenerative while the latch is transparent, so the DC transfer from SEL to the switch gates folds, and Newton must jump from the branch that ends at the fold to the other one. The kit's models have no voltage limiting through OSDI, and ngspice's `nodedamping` acts only on operating points with steps over 10 V, so nothing damps that jump. A code walk in transient instead cost about 12 s a code.

Two faults in the bench made it worse and are fixed. The decoder's bits took `floor()` of a B-source node, which holds a whole number only to the solver's round-off, so a bit could flip between Newton iterations. Every comparison now keeps half a step away from the whole numbers. And the reset was released in one step, which restarted the operating point and could leave the dump flag set.

The latch now has no regenerative loop while transparent and keeps its memory only while CLK is high (doc/latch.md), so the fold is gone. A sweep of the whole core still costs hundreds of iterations a flip, for other reasons (doc/notes, sim-dc-sweep-attempts), and the INL and test-mode benches still walk the codes in time, outside CI.
