# Glitch on the full-scale steps

On a step from 255 to 0 the output first rises above full scale for about 10 ns, and on the step from 0 to 255 it first dips below zero. The settling bench now prints each step's largest move against its direction, beyond the level it starts from, in LSB (glitch_fall_lsb and glitch_rise_lsb). The first circuit's waveform at slow_hot showed 16 LSB on the falling step, and the first run of the new bench at typ read 16.4 and 4.4 LSB (before the fold-free latch, on the schematic array). With the fold-free latch and the extracted array the falling step read 12.8 LSB in a settling run at typ; the figures at every corner are in the README.

The cause is the gates of the output switches. When the code goes to 0, every GP rises by about 2 V, from the clamp level to VDD, and each SWP couples that swing through its gate-drain overlap into IOUT. 255 unit switches of 0.3 um give about 35 fF of overlap in all, so the 1.2 pF on VOUT takes about 60 mV before the current has turned away. On the rising step the GP fall injects the other sign, but the current arrives within the same nanoseconds and hides most of it.

No fix went in. A dummy switch a section with its drain on IOUT and its gate on GN would cancel the charge, but only if GN fell exactly as GP rose, while the drivers skew those edges on purpose, and it would add about 40 fF on IOUT, which costs settling margin. A lower high level on GP would cut the swing and needs a bias line that the latch does not have. The glitch decays with the output time constant and is inside the settling figure.

Later the latch gained 40 fF from GP to VDD and from GN to VSS for the power-up (doc/notes, sequencing-gate-lag). The gate edges are slower with them, and in the CI run of 2026-12-20 (tree e3ee660) the falling step read 4.9, 4.2, 3.7 and 6.6 LSB at typ, slow, slow_hot and fast, and the rising step 4.2, 4.0, 3.2 and 5.4 LSB, with settling at 349.5, 425.3, 429.1 and 282.3 ns.
