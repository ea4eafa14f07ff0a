# Cascode gate diode far too weak

The first VBC diode was a 0.35 um by 30 um hv PMOS at 0.5 uA, sized by eye from the unit's source. It runs at about nine times the unit's current density, so its VSG came out near 2.4 V, VBC near 0.4 V at slow_hot, and the cascode pushed the source stack into triode (VSD of the CS 0.93 V in the array, 1.25 V in the replica).

VBC now comes from a 1 um by 13 um diode at 0.5 uA, chosen by sweeping its length against the source's 1% current-loss point at five corners. It puts the source VSD 0.09 to 0.1 V above that point everywhere (0.57 V at slow_hot against 0.43 V, 0.42 V at ss and -40 C against 0.31 V), because the diode and the source track in VT and mobility.
