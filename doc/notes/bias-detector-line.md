# Dump flag set by its own bias line

The first brace_bias fed the pull-ups of the VDDL sense and of the RST_N shifter from VBD, the line that also biases the 38 standing-current devices in the latches. In a DC sweep of one full section (bias, one latch, 16 units, switch and load) the flag came back set as soon as the section bit crossed the latch threshold, with no gmin stepping involved: the latch's flip moved VBD within the Newton iterations, the 100 nA sense nodes followed, and MISSING pulsed. On silicon the same path exists, because every latch edge kicks VBD through the gate-drain capacitance of its standing-current devices, and a dip in VBD strengthens the pull-ups.

The pull-ups now hang on their own diode line, VBS (MN5 and MBS, 0.25 uA, with 0.15 pF of cmim to VDD). The same one-section sweep then turned the section on and off with the flag cleared throughout (76.5 mV for 16 units at typ).
