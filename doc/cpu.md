# CPU time

Each bench's CPU time for one run at typical, on the schematic netlists, as the user time of `signoff sim CONFIG BENCH --corner typ` on one core of this machine (2026-12-20; ngspice 45 with KLU, one thread a run). The function runs at slow, slow_hot and fast took 0.92 to 1.05 times as long as the one at typ; the other benches were not timed corner by corner.

| Bench | Circuit | Analysis | Runs in CI | CPU, one run at typ |
|---|---|---|---|---|
| function | brace_top with the logic on kit cells | 22 us transient | 4 (one a corner) | 33.4 min |
| power | brace_top with the logic on kit cells | 14 us transient, code alternating 0 and 255 | 1 | 17.5 min |
| settling | brace_core and brace_load, kit buffers | DC prep of 201 points and a 4 us transient | 4 | 213 s |
| latch | brace_clock, 19 latches and a 16-unit switch pair | 900 ns transient | 16 (4 supply pairs a corner) | 142 s (9.5 min for the 4 supply pairs) |
| fullscale | brace_core | DC sweep of 21 points | 4 | 40 s |
| compliance | brace_core | DC sweep of 141 points | 1 (slow) | 46 s |
| inl | brace_core and brace_load | 103 us transient, 256 codes | 0 (runs/brace-long.toml) | 40.1 min |
| testmode | brace_core and brace_load | 112 us transient, 276 states | 0 (runs/brace-long.toml) | 43.2 min |
| sequencing_vdd_first | brace_core and brace_load | 120 us transient | 0 (make sequencing) | 164 s |
| sequencing_vddl_first | brace_core and brace_load | 80 us transient | 0 (make sequencing) | 80 s |

## One INL sample

The plan asks for one INL sample in 60 s or less on one core, as one .dc sweep of a decoded code source with CLK low. With the first-cut latch that is out of reach. The latch's transparent path is regenerative: the data latch is a cross-coupled pair written through ratioed pull-downs, and the switch driver is an interlocked NOR latch. So the DC transfer from a section bit to the switch gates folds, and at every section flip Newton must jump from the branch that ends at the fold to the other one. Points where no section moves cost 1.5 Newton iterations of the whole core, but each flip cost about 1,500 (about 50 s), and the 256 codes in counting order flip a section 491 times; even in an order that flips one section a step it is 255 flips, over 3 hours (doc/notes, sim-dc-latch-folds).

The inl and testmode benches therefore walk the codes in time: the decoder ramps the section bits to the next code over 1 ns, and the output is read 399 ns later, after eight time constants of the load (2 us for the all-off test state, which follows full scale: doc/notes, sim-testmode-walk). A 24-code trial took 285 s, about 11.5 s a code, and the whole walk of 256 codes took 40.1 min, 9.4 s a code. That puts the rows' 80 inl runs (20 samples at four corners) and 20 testmode runs far outside CI, so both benches are in runs/brace-long.toml and their rows stand in signoff/pending. The fix at the cause is a latch with no regenerative loop while CLK is low, which keeps its memory only while CLK is high; with it, the planned .dc sweep would cost about 1.5 Newton iterations of the core a code if a flip cost no more than any other point, an estimate that no run has checked yet.

## The whole CI

The runs above add up to about 215 core-minutes a CI run: the four function runs about 134 (30.9 to 35.1 min each), the latch row's 16 runs about 38, power 17.5, the four settling runs about 14, fullscale and compliance about 4, and the build and tests about 1. On 8 cores the function runs, each on one core, set the wall time.

The first whole run of .ci/run on a clean clone of this tree (2026-12-20, 8 cores, empty HOME) took 30.8 minutes of wall time, 1,822 s of it in the spec check, and ended SIGNOFF OPEN, just over the plan's 30 minutes.
