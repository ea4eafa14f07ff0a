# Body effect on the switch moves the S node

The switch body is at VDD while its source S sits near 2 V, and the hv PMOS has a strong body effect. A 0.3 um by 2 um switch needs VSG 0.80 V at slow_hot with its source at VDD, but 1.26 V with 1 V between source and body. With the gate at the latch's 1.0 V low level, such a switch would put S at 2.26 V at slow_hot, at the top of its window, where the cascode has no room left.

The tool therefore characterises the cascode and switch candidates at several source-body voltages (0.3 to 1.2 V and 0.6 to 2.2 V) and solves S = 1.0 V + VSG(VDD - S) at every corner before it places the window. A shorter switch (0.6 um) brings S to 2.06 V at slow_hot, near the middle of the window, while the width stays at the 0.3 um minimum for the sake of IOUT.
