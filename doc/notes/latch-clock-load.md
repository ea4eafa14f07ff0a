# CLK driver loaded by 19 level shifters

The first-cut latch shifted CLK in every latch. Its M2 has its gate on VDDL and its source on CLK, so each latch sinks the charge of its CLKH node into the CLK driver at the falling edge, against a cross-coupled 0.3u/3u PMOS. The latch bench drove one latch from one sg13g2_buf_1 and passed at every corner, but in brace_core one driver carries all 19.

At slow (ss, -40 C, VDD 3.0 V, VDDL 1.08 V), a transient of the settling bench on brace_core stuck after the first falling edge of CLK: the 19 M2 sources lifted the buffer's low level to 0.25 V, which left M2 with 0.83 V of gate drive, so CLKH stayed at 2.4 V. M3 could not turn on to raise CLKHN, and CLKHN, low from the high phase and held by nothing, kept M4 fully on. No latch opened, and the output stayed at zero. A one-node DC sweep of the same 19 shifters from an ideal VSWL and VBD did not find this state, because CLKHN is a floating node in it; the transient did.

Widening M2 to 4u and lengthening M3 and M4 to 8u freed it, but with the bench's CLK driver carrying 18 more latches the delay from CLK was then 29 ns at ss, -40 C, VDD 3.6 V, VDDL 1.08 V, against the 20 ns of the latch row.

Fix: one shifter for all latches, in its own cell brace_clock, buffered to them in the VDD domain as OPEN. The CLK driver now carries one M2. The latch bench drives brace_clock with 19 latches on OPEN, so the load that hid the fault is in the bench.
