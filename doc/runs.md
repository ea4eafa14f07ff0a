# Runs outside CI

These runs are too long for CI. Their configuration is runs/brace-long.toml, which includes signoff/brace.toml and adds the benches below. Each was run once, on the schematic netlists built by `make views`, with `signoff sim runs/brace-long.toml BENCH --corner typ` on 2026-12-20; CPU times are the user time of that command on one core.

## Power sequencing (make sequencing)

Both decks drive brace_core and brace_load with every section bit following VDDL, as flip-flops that woke at 1 would, and RST_N following VDDL as a pull-up to the logic rail would hold it, with CLK stopped low. The reference rises with VDD. RST_N is pulsed low with VDDL present, and then the first code (every section on) is written. The figure is the largest VOUT before that code, against the plan's 0.5 LSB (4.7 mV a step).

| Run | Sequence | Largest VOUT before the first code | Where | VOUT at full scale after it | CPU |
|---|---|---|---|---|---|
| sequencing_vdd_first, typ | VDD up over 10 us, VDDL up at 20 to 30 us, VDDL down at 50 us and back at 60 to 61 us, RST_N pulse at 80 us, code at 90 us | 2.121 mV, 0.451 LSB | 1.96 us, VDD ramping through 0.65 V | 1.2196 V | 164 s |
| sequencing_vddl_first, typ | VDDL up over 10 us, VDD up at 20 to 30 us, RST_N pulse at 50 us, code at 60 us | 2.098 mV, 0.446 LSB | 21.9 us, VDD ramping through 0.6 V | 1.2196 V | 80 s |

So VOUT stayed under 0.5 LSB through both sequences, and in the first one through VDDL dropping and returning with every bit at 1: the dump flag held every section until the RST_N pulse. The largest output came while VDD itself was ramping, not from a section. Both figures are within 0.05 LSB of the limit, and neither run was made at the other corners.

With the trapezoidal rule both runs stopped with 'timestep too small' (node IREF) as RST_N fell for its pulse, at 50.04 and 80.04 us. Gear integration ran through, and so did the trapezoidal rule with chgtol cut to 1e-16 (0.450 LSB in the VDDL-first run, 134 s of analysis against 85 s), so the sequencing decks set `method=gear`.

## INL and test-mode rebuild

The inl and testmode benches walk the swept index in time, 400 ns an index (doc/cpu.md says why). One run of each at typ without mismatch:

| Run | Figure | CPU |
|---|---|---|
| inl, typ, no mismatch | inl_max_lsb 0.00111, dnl_max_lsb 0.00152, LSB 4.7828 mV | 40.1 min |
| testmode, typ, no mismatch, first walk (400 ns on every state) | rebuild_error_lsb 0.60366, direct_inl_max_lsb 0.00111: missed, as the all-off reading came 400 ns after full scale (doc/notes, sim-testmode-walk) | 43.1 min |
| testmode, typ, no mismatch, the all-off state held 2 us | rebuild_error_lsb 0.01653, direct_inl_max_lsb 0.00111 | 43.2 min |

The rows want 20 mismatch samples (and inl four corners) with the array extracted, so both stay in signoff/pending. `make linearity` runs the rows' own samples and corners, about 8.5 hours on 8 cores; it has not been run.
