# PMOS PCells side by side left gaps in pSD

The first DRC run on the placed latch reported 15 pSD.b errors (0.31 um). Each pmosHV PCell draws its own pSD, 0.18 um past the active across the gate and 0.4 um past it along the gate. PMOS placed 0.4 um apart in the PMOS row, and the turned 3 um devices at the right end of the long-PMOS block, therefore left slivers of about 0.1 um between the implants.

We now draw one pSD rectangle over the PMOS row and one over the block. They merge with the PCells' own pSD. The row's rectangle stops short of the VDD well tie, which must stay N+.
