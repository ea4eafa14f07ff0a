# The code walk with a loose truncation tolerance

The inl and testmode benches walk the codes in time (doc/notes, sim-dc-sweep-attempts) and read only the level that each code settles to, 1 ns before the next move. How the edges in between are integrated does not matter, so the decks let the truncation error go (`trtol=100`, against the default 7) and let the step grow to 100 ns while the output settles. On 16 codes at typ (2026-12-20, scratch decks of the inl bench on the schematic array), the settled levels agreed with a walk at the default tolerance within 0.0014 LSB, with 41% of its time points. With `trtol=1000` the trapezoidal rule still rang 0.06 LSB at code 0 when it was read, and Gear integration at `trtol=100` left 0.003 LSB everywhere.

The reset release needed more care. With the release ramped in one move, the walk reached the end of it in four steps, the dump flag came back set, and every code read zero (dump_max_v 3.3 V). The first move now takes 200 ns in twenty PWL corners, so the step stays short while RST_N rises. On the extracted array the walk then stopped with 'timestep too small' 8.6 ns after the release, at every tolerance from 30 up, with Gear as well, with itl4 raised to 100, without KLU and with the shunts removed. A record of every node up to that point showed the bias's reset logic switching there (RL falling through the inverter into RELEASED). Once that time point had failed, ngspice cut the step to 1e-19 s without ever converging again, and named IREF each time. With `trtol=10` it ran through, at twice the time points. Corners every 2 ns for 60 ns after the release keep the step short there too, and the walk then ran through at `trtol=100`. So did the walk without those corners when the junction gmin was raised from 1e-12 to 1e-11 (10 pA at 1 V), which moved its 16 levels by under 0.001 LSB against the walk at `trtol=10`, and the settling bench at slow, which had stopped the same way 267 ns after its release. The sign-off options set that gmin for a while and then dropped it: at sf_hot the operating point of the settling bench then needed source stepping, and from it VBP drifted by 1.7 mV over 2 us with nothing moving, so that full scale still crept 0.6 LSB during its hold and the settling figure read 2.3 us; with the default gmin the same deck held VBP within 0.01 mV before the release, read full scale 10 mV lower and settled in 357.4 ns (scratch copies of the run of `make crossed`, 2026-12-20). The walk keeps its corners. Later, with 60 ns of corners, the crossed walk at sf_cold and two of the first six mismatch samples at slow (samples 3 and 4 of make linearity) stopped the same way at 0.679 us, 79 ns after the release, once the corners had ended. The corners now run for 200 ns after the release, as in the function bench, and with them the sf_cold walk (`signoff sim runs/brace-crossed.toml inl --corner sf_cold --samples 0`) read 0.01104 LSB and scratch copies of the two slow samples read 0.14931 and 0.11255 LSB (2026-12-20).

The function bench showed the same kind of stop at 13.2 us (a code change) when its `trtol=1` was dropped, so that bench keeps it. With the latch's power-up capacitors and the extracted array, the function bench at slow then stopped 87 ns after the reset release in a CI run (2026-12-20, tree e3ee660), at IREF, with `trtol=1`. A scratch copy of that run, cut at 1.5 us, stopped the same way with `itl4=100` and with 10 pF on IREF, and ran through with Gear integration (145 s), with `chgtol=1e-16` (219 s) and with a source of PWL corners every 2 ns from the release to 200 ns after it (159 s). The bench takes the corners, which leave the rest of the run as it was; in the next CI run all four corners ran through and function at typ read the same 0.0622 LSB. With the corners in, the function bench later loosened `trtol=1` to 3 and the power bench to the default (doc/notes, sim-function-time).
