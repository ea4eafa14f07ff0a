# The model bench's first runs

The first run of the model bench stopped after its 6-minute section run with `module 'numpy' has no attribute 'trapz'`. signoff runs the command with a Python whose numpy 2 has only `trapezoid`. The bench now takes `trapezoid` where it exists, and the old name otherwise.

The first yield bench took 67 s for 200 draws, because the Newton solve summed the sections' currents and conductances again at every step. The sums are now taken once a code, and 2,000 draws take about 75 s.

In the first CI run with the model (tree fde5804) the whole run took 31.5 minutes. signoff starts runs in the order of the rows, and the 7-minute alternating run, the last row, started at 21.7 minutes, after the 16 latch runs. With the alternating row ahead of the latch row it started at 7.8 minutes and CI took 27.2 minutes (doc/cpu.md).
