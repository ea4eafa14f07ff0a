# Cascode gate stack fed from the detector's line

The first version of the VCN stack took its 0.25 uA from a PMOS mirror (MPB) on VBS, the line of the VDDL detector's pull-ups. The full-scale figures were right, but the settling bench's DC preparation (a sweep through the reset release and then every section bit up, in hundredths) came back with the dump flag set at all seven corners tried (typ, slow, slow_hot, fast, sf_hot, fs_cold, ff_hot_low_wcs), against one of seven (fs_cold) with the first bias. These were ngspice 45 runs of that sweep alone, on the settling deck as `signoff sim` writes it, with one bias or the other swapped in (2026-12-20). The flag flipped at the step where the 19 latches flip, with no more gmin stepping than with the first bias, and every converged point before and after showed VDDL read as present. The path inside the Newton iterations was not traced.

With MPB on a line of its own (MN6 and MPD, VP6), the same seven preparations gave exactly the first bias's results, and the settling bench ran at typ and slow_hot (350.46 and 429.41 ns). VBS again serves the detector alone, as the note on the detector line intended.
