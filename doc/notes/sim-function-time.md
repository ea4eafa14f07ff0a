# The function run's time

The function run (brace_top with the logic on kit cells, 22 us) took 27.7 to 30.1 minutes a corner in CI, over the plan's 25 minutes for any one run and its budget of about 20 for each function run.

## Where the time went

The time points of the CI run at typ on tree f183381 (2026-12-20, read from its function.txt) show the cost. Of its 11,824 points, about 200 to 230 fall within 20 ns of each of the 44 clock edges, at steps of about 8 ps for the first nanoseconds while the clock buffer, the flip-flops, brace_clock and the 19 latches switch; each code change at the inputs takes about 50, and the settled stretches between them only a few tens. A point costs about 0.14 s: a scratch run of the first 4 us took 3.4 Newton iterations a point at about 29 ms each, for some 1,180 transistors, 972 of them the extracted array's PSP hv PMOS. So the edges set the time, and the step there is set by the truncation tolerance, which the bench had tightened from ngspice's default of 7 to 1.

## What was tried

Scratch copies of the CI run at typ, cut at 4 us (the operating point, the reset release, codes 0, 255, 1 and 2), all on the same netlist and the sign-off options (2026-12-20):

| Variant | Accepted points | Rejected points | Time | VOUT at code 255 |
|---|---|---|---|---|
| trtol=1 (the bench as it was) | 2,233 | 643 | 346 s | 1.1986015 V |
| default trtol (7) | 1,401 | 309 | 243 s | 1.1986010 V |
| Gear, default trtol | 1,733 | 425 | 278 s | 1.1985984 V |
| trtol=1, reltol=1e-3 | 1,308 | 242 | 171 s | 1.1986093 V |
| default trtol, reltol=1e-3 | 908 | 58 | 136 s | 1.1986022 V |

About 65 s of each of the first three is the operating point (its share of the Newton iterations). Codes 0 and 1 read the same to 0.1 uV in every variant. The looser reltol was not taken: it is the sign-off setting for every bench.

Whole runs (22 us):

- Default trtol, all four corners (`signoff sim signoff/brace.toml function --corner typ,slow,slow_hot,fast -j 4`): slow, slow_hot and fast ran through in 16 to 17 minutes with the same code errors as CI to 0.0001 LSB, but typ stopped at 15.2003 us with 'timestep too small' at IREF. That instant is 0.3 ns into a code change at the inputs, where only the bench's input buffers and the flip-flops' D pins switch. A record of every node up to the stop (the same run with every node saved) showed IREF moving by under 0.5 uV over the last 80 ns and the bias lines only recovering from the clock edge 200 ns before, but DUMP and the idle clock and code lines alternating in sign from one 20 ns step to the next (34 uV on DUMP), the trapezoidal rule's ringing.
- Gear with the default trtol, at typ: ran through, 8,529 accepted points, 23.2 minutes with six other runs on the machine, code error 0.0620 LSB.
- chgtol=1e-16, which had carried the sequencing decks through the same kind of stop: 18,585 points, 40 minutes. Dropped.
- trtol=3: typ 8,333 accepted points, 21.7 minutes with six other runs on the machine, code error 0.0622 LSB, every code within 0.001 LSB of the CI run; slow, slow_hot and fast (`signoff sim signoff/brace.toml function --corner slow,slow_hot,fast -j 3`, eight runs on the eight cores) 18.6, 17.6 and 19.7 minutes, code errors 0.0593, 0.0759 and 0.0509 LSB, the CI figures.
- The power bench (brace_top, 14 us, code alternating 0 and 255, typ only), which had run at trtol=1 too: at the default tolerance it ran through (`signoff sim signoff/brace.toml power --corner typ`, 125.42 uW against 125.36 uW in CI); at trtol=3 it stopped with 'timestep too small' at IREF at 7.2003 us, again 0.3 ns into a code change.

## Fix

The function bench sets trtol=3 and the power bench keeps ngspice's default. The function run at typ on the committed deck (`signoff sim signoff/brace.toml function --corner typ`, 2026-12-20, five other runs on the machine) read 0.0622 LSB in 19.8 minutes, and the power run at the default tolerance took 10.7 minutes against 18.7 at trtol=1. Both keep the PWL corners through the release, which benches/top_drive.inc includes beside the release itself from benches/release_steps.inc, written by the same generator and constants as the walks' corners. The benches still run the same codes, test states, edges and logic on transistors; what changed is how finely the edges are integrated, and the settled levels that the function row reads did not move.

This is the same kind of per-deck setting as the others (doc/notes, sim-walk-tolerance): each stop happened at one tolerance and not at the next, at a different instant, with nothing in the circuit changed between them, and the ones at a code change came where IREF itself moved by under 0.5 uV. Its cause has not been found. The settings hold for the netlists they were run on; a change to the circuit or to the order of a deck's elements can bring such a stop back, and the CI run then fails rather than passing a row it could not judge.
