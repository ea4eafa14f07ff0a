# CPU time

## The runs in CI

CI 281d2cd (2026-12-22, 8 cores, empty HOME) ended SIGNOFF PASS for all four configurations in 3,679 s (61.3 minutes): the macro's spec check took 2,940 s and its faults 149 s. It adds the reset bench, 80 runs of brace_bias alone at 0.22 minutes median (0.32 at most, 18.3 core-minutes), which started beside the alternating run, 37.9 minutes into the spec check, and ended at 43.4 minutes, before the alternating run (11.2 minutes) and the power run, now on Gear integration (18.2 minutes, started at 30.5), which set the end at 49.1 minutes. The function runs took 30.4 minutes median and 32.1 at most. Times are each run folder's first to last file. Both budgets stay missed: the whole run 61.3 minutes against 45, and the function runs 32.1 minutes against 25.

CI 15fad73, the first whole run with the drawn output stage and load (2026-12-21, 8 cores, empty HOME), took 4,486 s (74.8 minutes) and exited 2, because the settling row failed at fast (README, Results). The four configurations ran one after the other: the array's, the load's and the output stage's about 9 minutes together, the macro's spec check 3,879 s (64.7 minutes) and its faults 212 s. The function runs on the extractions took 37.8 minutes median and 38.8 at most, against 28.5 and 30.1 on the schematic output stage in CI a965992, and set the end of the spec check's first part; fullscale started 36.2 minutes in, the alternating run 47.6 and the last latch run 56.1. Both budgets are missed by more than before: the whole run 74.8 minutes against 45, and the function runs 38.8 minutes against 25. The earlier runs follow.


The whole run of .ci/run on a clean clone of tree 677ec46 (2026-12-21, idle machine, 8 cores, empty HOME) ended SIGNOFF PASS for both configurations, with every planted fault caught, in 48.9 minutes of wall time: the array's configuration about 5 minutes, the macro's spec check 2,530 s (42.2 minutes) and its three faults 105 s. Each run's time, from its folder's first and last file, and when it started, counted from the first run of the spec check:

| Bench | Circuit | Analysis | Runs in CI | Started | Time a run |
|---|---|---|---|---|---|
| function | brace_top with the logic on kit cells | 22 us transient | 4 (one a corner) | 0 min | 24.2 min median, 25.5 min at most |
| inl | brace_static and brace_load | the static run: operating point in reset, four slow ramps of IOUT (benches/static.sp) | 80 (20 samples at four corners) | 0 to 25.1 min | 0.94 min median |
| inl, with the static walk | as inl, then the walk of the 256 codes in time (benches/static_walk.sp) | as inl, then 2 ms of walk | 2 of the 80 (typ samples 1 and 2) | 0 min | 18.0 min |
| fullscale, compliance | brace_core | release, 2.5 us or a ramp up and down | 4 and 1 | 25.2 to 25.7 min | 0.67 and 0.96 min |
| settling | brace_core and brace_load, kit buffers | 8 us transient | 4 | 25.7 to 26.1 min | 5.0 min median, 5.5 at most |
| power | brace_top with the logic on kit cells | 14 us transient | 1 (typ) | 26.1 min | 12.8 min |
| testmode | as inl | the static run | 20 (typ) | 26.1 to 31.0 min | 0.95 min median |
| model | brace_core with IOUT held, brace_load, the static run, the model in Icarus | as before, with the static run in place of the walk | 2 (typ, slow) | 31.3 min | 7.4 min |
| logic, flow | as before | as before | 1 and 1 | 31.6 min | 0.16 and 1.9 min |
| alternating | brace_core and brace_load, kit buffers | 9 us transient | 1 (slow_hot) | 31.7 min | 9.4 min |
| latch | brace_clock, 19 latches and a switch pair | 900 ns transient | 16 | 31.8 to 39.4 min | 2.6 min median |

The runs add up to about 330 core-minutes, and signoff kept the eight cores busy to the end: 330 core-minutes on 8 cores is 41.3 minutes, and the spec check took 42.2. The model runs took 7.4 minutes, against 15 with the walk.

### Against the plan's budgets

- Whole CI under 45 minutes: missed, 48.9 minutes. The static rows added 100 runs of about a minute and two walks of 18 minutes, about 130 core-minutes, against the plan's 50 and 12, and every run took 10 to 20% longer than the same run alone, because eight share the memory. A run of the static bench costs 45 to 61 s of CPU, against the plan's 30 to 60 s, mostly the operating point (below). The walk needs two samples, because signoff takes two at least, where the plan had one. The model bench gave back about 16 core-minutes. Three arrangements were tried: the static walk as a bench of its own, whose runs would have started after every locked row's, about 26 minutes into the spec check, for an end after 44 to 45 minutes of the spec check (a schedule of the measured run times); the walk inside the inl bench, which started it with the first runs but ended the spec check at 42.2 minutes all the same, because the work itself takes 41 minutes on eight cores; and thinner static runs (shorter ramps with the sections off, fewer corners after the release). With fewer points on the ramps the split between their slopes reached 0.00102 LSB at fast, over the 0.001 LSB allowed, and with more points the runs were no faster (16 scratch runs each, 2026-12-21), so they were not kept.
- No single run over 25 minutes: missed by one run, the function run at fast, 25.5 minutes with the machine full. The same runs took 17.8 to 23.3 minutes in the earlier CI runs below.
- A fourth attempt, after the three above: the latch row's 16 runs took 42 of the 330 core-minutes, because the latch bench stepped at ngspice's default cap of 0.1 ns. With a 1 ns cap they take a third (the release run on e5dfcd1 and CI a965992, below), but that saves little wall time: signoff starts the project's rows only after every run of the locked rows has started, so the alternating run, 9 to 13 minutes, starts about three quarters of the way through the spec check and sets its end. On 677ec46's schedule it ended at 41.1 minutes and the latch runs at 42.2, so the shorter latch runs would have given about a minute. CI a965992 took 54.8 minutes on a machine 17% slower than that morning's. Missed.

### The release run on e5dfcd1

The latch bench's largest time step is now 1 ns in place of ngspice's default of 0.1 ns (doc/notes, sim-latch-step). The release check on a clean clone of e5dfcd1 (2026-12-21; `make views`, then both configurations with `--release`, nothing else on the machine) is the first whole run with it, and ended SIGNOFF PASS for both in 63 minutes: the array's configuration about 4 minutes, the macro's spec check 3,456 s (57.6 minutes) and its faults 130 s. The machine was slower that afternoon than on the morning of CI 677ec46: every bench but the latch took 36 to 55% more core-minutes with the same deck and figures, so the wall times of the two runs do not compare directly. Each run's time, as in the table above:

| Bench | Runs | Started | Time a run | Core-minutes | Core-minutes in CI 677ec46 |
|---|---|---|---|---|---|
| function | 4 | 0 min | 32.9 min median, 34.8 at most | 131.6 | 97.1 |
| inl, with the static walk in two | 80 | 0 to 34.2 min | 1.33 min median; the two walks 23.4 min | 146.8 | 107.7 |
| fullscale, compliance | 4 and 1 | 34.4 to 34.9 min | 1.0 and 1.4 min | 5.3 | 3.7 |
| settling | 4 | 35.2 to 35.5 min | 7.8 min median, 8.5 at most | 31.5 | 20.3 |
| power | 1 | 35.5 min | 18.4 min | 18.4 | 12.8 |
| testmode | 20 | 35.5 to 43.1 min | 1.44 min median | 28.2 | 18.7 |
| model | 2 | 43.6 min | 10.5 and 11.0 min | 21.1 | 14.7 |
| logic, flow | 1 and 1 | 44.0 min | 0.25 and 2.9 min | 3.1 | 2.1 |
| alternating | 1 | 44.2 min | 13.3 min | 13.3 | 9.4 |
| latch | 16 | 44.3 to 48.0 min | 0.87 min median, 0.95 at most | 13.7 | 41.8 |

The latch runs took a third of their former core-minutes on the slower machine. Every other bench took 1.36 to 1.55 times its core-minutes in CI 677ec46, the function and inl runs 1.36, so at that morning's speed the latch row would have taken about 10 core-minutes, 32 fewer. It gives little wall time, because the alternating run started at 44.2 minutes and set the end of the spec check at 57.5, while the last latch run ended at 49.0 (Against the plan's budgets, above). On the slower machine the function runs alone took 33 to 35 minutes, over the 25-minute budget for any one run, and they set the end of the spec check's first part. Both budgets therefore stay missed (Against the plan's budgets, above). The CI run that landed tree afef85a took 4,323 s (72 minutes), by the record of the project's issues, on a machine whose speed is not known here.

### CI a965992

The whole run of .ci/run on a clean clone of tree a965992 (2026-12-21 afternoon, 8 cores, empty HOME, nothing else on the machine) ended SIGNOFF PASS for both configurations, with every planted fault caught and every figure of the spec check's table of values the same as in the release run on e5dfcd1, in 54.8 minutes of wall time (3,287 s): the array's configuration and the tests about 6 minutes, the macro's spec check 2,877 s (48.0 minutes) and its faults 112 s. Each run, as in the tables above:

| Bench | Runs | Started | Time a run | Core-minutes |
|---|---|---|---|---|
| function | 4 | 0 min | 28.5 min median, 30.1 at most | 113.9 |
| inl, with the static walk in two | 80 | 0 to 29.5 min | 1.09 min median; the two walks 19.1 min | 125.4 |
| fullscale, compliance | 4 and 1 | 29.5 to 30.1 min | 0.79 and 1.12 min | 4.2 |
| settling | 4 | 30.1 to 30.4 min | 6.5 min median, 7.1 at most | 26.2 |
| power | 1 | 30.4 min | 15.9 min | 15.9 |
| testmode | 20 | 30.5 to 37.0 min | 1.24 min median | 24.5 |
| model | 2 | 37.4 min | 8.5 min | 17.0 |
| logic, flow | 1 and 1 | 37.5 min | 0.23 and 2.3 min | 2.5 |
| alternating | 1 | 37.8 min | 10.4 min | 10.4 |
| latch | 16 | 38.0 to 41.2 min | 0.78 min median, 0.85 at most | 12.4 |

The runs add up to 352 core-minutes, 44 minutes on eight cores, and the alternating run, started at 37.8 minutes, ended the spec check at 48.2. The function and inl runs took 1.17 times their core-minutes in CI 677ec46, so this machine was about 17% slower than that morning's. Against the budgets: the whole run 54.8 minutes, over 45; the function run at fast 30.1 minutes, over 25. Both stay missed.

### Earlier CI runs

Each run's time inside one whole run of .ci/run on a clean clone (2026-12-20, tree af748fc, 8 cores, idle machine, empty HOME), from the run folder's first and last file. Every ngspice run has one thread and one core while no more than eight run at once, so these times are close to each run's CPU time, with eight runs sharing the memory for most of them. The netlists are the schematic ones, with the unit array from its C-only extraction in every deck that includes brace_core.

| Bench | Circuit | Analysis | Runs in CI | Time a run |
|---|---|---|---|---|
| function | brace_top with the logic on kit cells | 22 us transient | 4 (one a corner) | 21.1 to 23.3 min |
| power | brace_top with the logic on kit cells | 14 us transient, code alternating 0 and 255 | 1 (typ) | 11.5 min |
| settling | brace_core and brace_load, kit buffers | 8 us transient: two steps, each held 3 us | 4 | 4.9 to 5.3 min |
| alternating | brace_core and brace_load, kit buffers | 9 us transient: four periods at 2 MS/s and two 2 us holds | 1 (slow_hot) | 7.4 min |
| latch | brace_clock, 19 latches and a 16-unit switch pair | 900 ns transient | 16 (4 supply pairs a corner) | 1.5 to 2.5 min |
| fullscale | brace_core | transient: operating point in reset, release, 2.5 us | 4 | 0.6 to 0.8 min |
| compliance | brace_core | transient: release and an output ramp up and down | 1 (slow) | 1.0 min |

The model, logic and flow benches were added after those two runs. The whole run of .ci/run on a clean clone of tree fde5804 (2026-12-21, idle machine, 8 cores, empty HOME) holds them all. It ended SIGNOFF PASS for the array and SIGNOFF OPEN for the macro, with only inl and testmode open and all four planted faults caught, in 31.5 minutes of wall time (spec check 1,704 s, the three faults of the macro 92 s). Each run's time, and when it started, counted from the first run of the spec check:

| Bench | Circuit | Analysis | Runs in CI | Started | Time a run |
|---|---|---|---|---|---|
| function | as above | as above | 4 | 0 min | 19.8 to 22.6 min |
| settling | as above | as above | 4 | 0.4 to 1.1 min | 4.9 to 5.5 min |
| power | as above | as above | 1 | 5.3 min | 10.7 min |
| model | brace_core with IOUT held, brace_load, then brace_core and brace_load | 13.3 us section transient, load DC and AC, the inl walk of 256 codes, the model in Icarus | 2 (typ, slow) | 5.4 and 5.5 min | 15.0 to 15.6 min |
| logic | brace_logic RTL and kit-cell netlist around the model, Icarus | 567 us of bench time, twice | 1 | | 0.1 min |
| flow | brace_logic through the stock OpenROAD flow | synthesis to routing on 2 threads, then timing at slow and fast | 1 | | 1.2 min |
| latch | as above | as above | 16 | | 1.3 to 2.3 min |
| alternating | as above | as above | 1 | 21.7 min | 6.7 min |

signoff starts the runs in the order of the rows, and the alternating row came last, after the 16 latch runs, so it began only when the function runs had freed their cores and set the end of the spec check at 28.4 minutes. The project's rows are now ordered with the alternating row ahead of the latch row, so that it starts beside the function runs and the short latch runs fill the gaps. The next whole run of .ci/run on a clean clone, of tree 13e41f5 with that order (2026-12-21, idle machine, 8 cores, empty HOME), gave the same figure in every row and the same verdicts, with every planted fault caught, in 27.2 minutes of wall time (spec check 1,442 s, the macro's three faults 74 s). The alternating run started at 7.8 minutes and ended at 15.6, and the function run at fast, 22.2 minutes, set the end of the spec check. The model runs took 15.1 and 15.6 minutes, the flow 1.6 and the logic bench 0.1. A further whole run on tree 72994e0 (the model bench's dump check now shared with the other posts, 2026-12-21, idle machine) gave the same figure in every row and the same verdicts in 23.8 minutes (spec check 1,217 s, faults 78 s).

### Against the plan's budgets, before the static rows

- No single run over 25 minutes: met, the longest the function run at fast, 23.3 minutes. The plan's budget of about 20 core-minutes for each function run: 21.1 to 23.3 minutes in that CI run, 17.8 to 20.2 minutes in the second CI run below, and 17.6 to 19.8 minutes for the same runs with five to seven runs on the machine (doc/notes, sim-function-time).
- Whole CI under 45 minutes, aiming at 30: met in every run, 22.8 and 26.3 minutes before the model, logic and flow benches 31.5 minutes with them on fde5804, where the order of the runs above missed the aim of 30, and 27.2 minutes on 13e41f5 with the alternating row moved.
- The model, logic bench and flow were budgeted at about 15 core-minutes together. They took about 32 (two model runs of 15 minutes, the logic bench and the flow), because the model bench walks the 256 codes in time, as the inl bench does, where the plan had one DC sweep (doc/notes, sim-dc-sweep-attempts).

A second whole run of .ci/run on a clean clone of tree c2335aa (2026-12-20, idle machine, 8 cores; the decks simulate the same netlists, with the release corners now written by the generator) gave the same figures for every row, SIGNOFF PASS for the array and SIGNOFF OPEN for the macro, in 22.8 minutes of wall time (spec check 1,218 s), with the function runs at 17.8 to 20.2 minutes and power at 10.3 minutes. Both runs had the machine to themselves and the same netlists; what made the first one slower was not looked into. A function run in CI took 17.8 to 23.3 minutes over the two.

## One INL sample

The plan asks for one INL sample in 60 s or less on one core, 80 s at most. A DC sweep of the codes is out of reach (doc/notes, sim-dc-sweep-attempts), and the walk in time took 9.4 minutes at typ on an idle machine. The inl and testmode rows now take the static transfer by superposition, one transient a sample (benches/static.sp): the operating point in reset, two ramps of IOUT with every section held at the dump, the release, and two ramps with every section on. Sample 1 at each corner, run alone in ngspice from its run folder with seven other simulations on the machine (2026-12-21, `/usr/bin/time ngspice -b run.sp` on the decks of build/runs/static-typ-slow and build/runs/static-fast-slow_hot):

| Corner | CPU time | Newton iterations of the operating point |
|---|---|---|
| typ | 45.5 s | 836 |
| slow | 53.9 s | 1,383 |
| slow_hot | 44.7 s | 785 |
| fast | 61.1 s | 1,516 |

Every corner is within the 80 s, and all but fast within the 60 s aimed at. An iteration of the whole core costs about 25 ms, so the operating point in reset takes 20 to 38 s of a run, the transient 15 to 18 s (the release and its corners about 170 time points, the four ramps about 110) and loading the kit's models 6 to 10 s. The operating points were counted in separate runs of the same decks with `op` in place of the transient; attempts to shorten them are in doc/notes, sim-static-run. Inside the sign-off runs of 2026-12-21 that recorded the figures (doc/runs.md, Walks against the static transfer), with five to seven simulations at once, a run took 39 to 80 s from its deck to its log, 54 s in the median.

## The static walk's place in CI

The static_walk row walks the 256 codes in time on the static netlist, holding each code 8 us, and compares the walk with the superposition of the same sample. A walk took 15 minutes with seven other simulations on the machine (2026-12-21), and signoff takes two samples for a row at least. signoff starts the runs in the order of the rows, the locked rows first. As a bench of its own, the walk would have started after the 118 runs of the locked rows, about 26 minutes into the spec check, and ended it after about 45 minutes. The walk therefore runs inside the inl bench, in the inl row's first two samples at typ, which the static_walk row shares (benches/inl_bench.py). Those two runs start with the function runs, and the walk no longer sets the end of the spec check. A walk that fails leaves that run's inl figures standing, and the static_walk row then fails for want of a figure.

## Runs outside CI

| Run | Circuit | Time a run |
|---|---|---|
| inl_walk (make linearity) | brace_core and brace_load, extracted array | about 9.4 min of CPU at typ on an idle machine; 10.4 to 17.3 min at fast and slow_hot with eight walks on the machine |
| testmode_walk (make linearity) | brace_core and brace_load, extracted array | 11.6 to 15.8 min at typ with eight walks on the machine |
| sequencing_vdd_first, sequencing_vddl_first (make sequencing) | brace_core and brace_load | see doc/runs.md |
| alternating_long (make alternating-long) | brace_core and brace_load, extracted array | see doc/runs.md |
