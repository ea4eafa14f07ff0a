# Operating point of the whole core

The first fullscale run sat in gmin stepping for more than ten minutes. The same operating point without the latches took 348 s with ngspice's default sparse solver and 8.7 s with KLU, with the same result (25.83 uA). With the latches in, every homotopy failed and ngspice fell back to its transient operating point, because a latch is bistable and the kit's PSP models, loaded through OSDI, have no device voltage limiting. A shunt of 1 TOhm on every node (`rshunt=1e12`) lets gmin stepping finish, and `itl2=500` lets a sweep follow a latch flip instead of restarting. Both are in the [spice] options of signoff/brace.toml, with KLU.

The dump flag is a true memory, so a DC solution does not say whether it is set. A restart of the operating point (gmin stepping from scratch) leaves it set, which is its state at power-up, and the DAC then stays dumped. A full-scale sweep at slow_hot that released the reset in one step restarted there and read 69 pA; in steps of a tenth it read 25.80 uA. Later runs lost the flag in small steps too (doc/notes, bias-static-release), so no static bench releases the reset in a DC sweep any more: each takes its operating point in reset, where the flag has one solution, and releases it in time.
