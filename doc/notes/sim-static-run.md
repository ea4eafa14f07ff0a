# The static run by superposition

The inl and testmode rows take the static transfer from one transient a sample (benches/static.sp): each section's current into IOUT through its own meter with every section off and with every section on, and the load's current, from slow ramps of IOUT, solved at every code by brace.superposition. Four things went wrong on the way to the deck that is in CI. Each was found in scratch runs of `signoff sim` on 2026-12-21 with the sign-off options and the extracted array.

**A separate turn-off cost a third of the run.** The first deck took the operating point in reset with every section bit low, released the reset, ramped IOUT with the sections off, raised the section bits and ramped again. The release and the turn-on each took about 150 accepted time points at `trtol=1`, against about 110 for all four ramps, and fast sample 1 took 86 s on an idle core. Loosening the truncation tolerance after the release (trtol 3, 7 and 100 by `option` and `resume`) stopped every such run with 'timestep too small' at IREF at the turn-on. The off ramps are now taken in reset, before the release. DUMP then holds GP at VDD and GN at the clamp level, as a section bit low does, and the off currents of fast sample 1 taken both ways agreed within 0.5 pA summed over the 19 sections (5e-6 LSB). The release is then the only switching event of the run.

**The late release stopped at IREF.** With the release 20 ms into the run, after time steps of half a millisecond, slow sample 1 stopped with 'timestep too small' at IREF 100 ns after the release, as the walks once did (doc/notes, sim-walk-tolerance). A PWL corner every 10 ns for 300 ns after the release holds the step short there, and all eight runs of the next try (typ, slow, slow_hot and fast, two samples each) ran through.

**Crowded points at the turns split the slopes.** The deck compares the up and down ramps with every section on and refuses them more than 0.001 LSB apart. At fast, sample 3 read 0.0014 LSB and a try with a slower first leg below 0.25 V read up to 0.0084 LSB. In both the split sat where a ramp starts or turns: ngspice restarts with short steps there, the current carries its own small transient, and a cubic spline through points a fraction of a millivolt apart with a few pA of noise rings. Points closer than a third of the ramp's step to the one kept before them are now dropped, and the six samples at fast read 0.00037 to 0.00044 LSB.

**The operating point takes 800 to 1,500 Newton iterations.** With the deck as it is, the operating point in reset takes 836 iterations at typ, 1,383 at slow, 785 at slow_hot and 1,516 at fast (sample 1 of each, about 25 ms an iteration), half of a run or more. Without mismatch it took 260 at typ, and the circuit without the array takes 200 at fast. Skipping the first Newton pass (`noopiter`, kept), gminfactor 3, 100 and 1,000, itl1 400, nodesets on the bias lines, the reference at 0 or 0.1 uA, IOUT at 0.6 V and the transient operating point (`optran`) each saved at most a third or failed, and section bits held low until 100 ns into the run doubled it at typ (1,674). It is not mended, and it sets most of a run's time (doc/cpu.md).
