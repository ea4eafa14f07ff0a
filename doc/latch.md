# Latch and switch driver

Every section has its own brace_latch (19 in all). It takes the section bit SEL from the logic on VDDL and the clock as OPEN from the one brace_clock cell, holds the bit in the VDD domain, and drives the gates of the section's switch pair: GP for SWP, which steers the current to IOUT, and GN for SWN, which dumps it to VSS. The latch is transparent while CLK is low (OPEN high) and holds while CLK is high. Both gates swing between VDD (off) and a low level GL of about 1.0 V, and the gate that turns its switch on always falls before the other one rises, so the section's current source always has somewhere to go.

While the latch is transparent, the path from SEL to GP and GN is a chain of stages with no loop in it: a level shifter that needs no regeneration, three inverters and two drivers. The only memory is a keeper that is switched in while CLK is high. A DC sweep of SEL therefore moves the gates monotonically, the same way up and down, which the static benches need. Without an interlock between GP and GN, the low crossing comes from skewed edges: each gate falls through a strong NMOS and rises through a weak PMOS one inverter later.

The schematics are xschem/brace_latch.sch and xschem/brace_clock.sch, and the testbench is benches/latch.sp.

## Ports

| Port | Domain | Function |
|---|---|---|
| VDD | 3.0 to 3.6 V | analog supply |
| VDDL | 1.08 to 1.32 V | logic supply, used only on the gate of M3 |
| VSS | 0 V | ground |
| OPEN | VDD | from brace_clock, high while CLK is low: the latch is transparent |
| SEL | VDDL | section bit, 1 steers the current to IOUT |
| DUMP | VDD | high forces GN low and GP high whatever CLK and SEL do |
| VSWL | about 0.5 V | gate of the two local clamps, sets GL |
| VBD | PMOS gate bias | gate of the 1u/4u standing-current devices, 50 nA each |
| GP | VDD | gate of SWP, low means current to IOUT |
| GN | VDD | gate of SWN, low means current to VSS |

## How it works

**Clock cell (brace_clock).** One cell shifts CLK for all 19 latches and is unchanged from the first cut. M1 to M4 are a cross-coupled level shifter. M2 has its gate on VDDL and its source on CLK, so it conducts while CLK is low and pulls CLKH low without an inverter on VDDL. Three inverters turn CLKH into OPEN, high while CLK is low, and drive the OPEN line along the latches. The first cut had a shifter in every latch, which stuck at ss and -40 C with all 19 on the one CLK driver (doc/notes, latch-clock-load). The static benches hold CLK low, so this shifter never flips in a DC sweep.

**Level shifter.** SEL high pulls A low through M1 (gate SEL) and M2 (gate OPEN). SEL low turns on M3, whose gate is on VDDL and whose source reaches SEL through M4, so it pulls B low. With B low, M5 pulls A up. B's only pull-up is M6, four copies of the 1u/4u bias diode (200 nA), so B depends on SEL alone and A depends on SEL and B: there is no loop. When SEL rises, A falls at once while B climbs slowly through M6, and M5 fights M1 until B is high. M5 is 0.3u/3u so that M1 wins at every corner, with the same margin as the first cut's shifter (doc/notes, latch-fixes, for the ratio at ss, -40 C, VDDL 1.08 V, VDD 3.6 V). The OPEN devices sit next to the nodes that are driven (M2 at VSS, M4 at SEL), so no stack node floats while the latch is transparent (doc/notes, latch-dc-flip-cost).

**Hold.** M7 and M8 make OPENN. M9 and M10 form a transmission gate that closes while CLK is high and feeds E, a buffered copy of A, back onto A. While CLK is high M2 and M4 are off, so SEL can move without reaching A, and B drifts up to VDD and turns M5 off. The keeper holds A statically, so a clock stopped high is safe: in scratch runs at typ, slow and fast with CLK held high for 19.6 us and SEL toggling at 1 MHz, the gates did not move and A stayed within 0.1 V of VDD. While CLK is low the gate is open and the keeper is out of the path.

**Drivers.** Three inverters follow A (D = not A, E = not D, F = not E), and two more make DUMPN and DUMPD from DUMP. Each gate falls through a 2u or 1u NMOS into its low node and rises through a 0.3u/3u PMOS, and each pull-up takes its input one inverter after the pull-down of the other gate:

| Transition | Turn-on (fast) | Turn-off (weak, one stage later) |
|---|---|---|
| SEL rises | GP falls through M21 (D) | GN rises through M28 (E) |
| SEL falls | GN falls through M25 (E) | GP rises through M23 (F) |
| DUMP rises | GN falls through M26 (DUMP) | GP rises through M24 (DUMPN) |
| DUMP falls, SEL high | GP falls through M21 and M22 (DUMPN) | GN rises through M27 and M28 (DUMPD) |

For example, when SEL goes high while CLK is low, A falls, D rises and GP drops into NLP in about 1 ns. E falls one stage later and GN starts up through M28, which is weak enough that GP is already low when GN passes the off level. Every order in the table was wrong in a draft at some corner (doc/notes, latch-crossing-order).

**DUMP.** DUMP high pulls GN down through M26 and cuts GN's pull-up at M27 (through DUMPD). DUMPN cuts GP's pull-down at M22 and pulls GP up through M24. None of this depends on A, so the dump holds whatever the shifter does. With VDD ramped to 3.3 V in 10 us, VDDL at 0 V and DUMP at VDD, a scratch run at typ held GP at 3.30 V and GN at 0.985 V. In that run brace_clock drew 14 uA from VDD: with VDDL at 0 V nothing drives CLKH, which settled at 1.5 V, so its first inverter conducts. Each latch added less than 0.1 uA.

**Power-up.** While VDD ramps from 0, the drivers' PMOS pull-ups are below threshold until VDD passes about 0.6 V, so neither gate is driven. CGP, 40 fF of MIM from GP to VDD, makes GP follow VDD then, so the output switch stays off; CGN, 40 fF from GN to VSS, keeps the dump switch on and gives the two gates equal loads, so that their skew is kept. Without them VOUT reached 0.44 to 0.56 LSB during a 10 us VDD ramp (doc/notes, sequencing-gate-lag). They slow both gate edges, which lowers the glitch on IOUT and adds about 3 ns to the delay at slow_hot.

**Local low levels.** The pull-downs of GP return to NLP and those of GN to NLN. Each node is held at VSWL + VSG by its own PMOS source follower (M29, M31, 8u/0.5u, gate on VSWL, bulk on its source in a well of its own), which takes the switch-gate charge straight to VSS. M30 and M32 (1u/4u on VBD) give each node 50 nA of standing current, so that its level is defined when no gate moves. The two nodes are kept apart because the charge of the gate that is falling would otherwise lift the gate that is already on (doc/notes, latch-fixes).

GL equals VSWL + VSG of the clamp at 50 nA. The bias therefore has to set VSWL to about 1.0 V less the values below, which is about 0.5 V at typ.

| Corner | Clamp VSG at 50 nA (V) | VSG of the 1u/4u VBD diode at 50 nA (V) |
|---|---|---|
| typ (tt, 27 C) | 0.485 | 0.737 |
| slow (ss, -40 C) | 0.641 | 0.853 |
| slow_hot (ss, 105 C) | 0.409 | 0.698 |
| fast (ff, -40 C) | 0.521 | 0.747 |
| ff, 105 C | 0.293 | 0.596 |
| sf, -40 C / 105 C | 0.551 / 0.322 | 0.773 / 0.621 |
| fs, -40 C / 105 C | 0.611 / 0.380 | 0.826 / 0.672 |

## Sizes

All devices are sg13_hv_nmos or sg13_hv_pmos with junction areas for 0.34 um of contacted diffusion, or 0.19 um where two series devices share one.

| Devices | W/L (um) | Role |
|---|---|---|
| M1, M2 | 2 / 0.45 | SEL and OPEN pull-down of A |
| M3, M4 | 0.5 / 0.45 | VDDL-gated pull-down of B to SEL, and its OPEN switch |
| M5 | 0.3 / 3 | pull-up of A, gate on B |
| M6 | 1 / 4, m=4 | 200 nA pull-up of B from VBD |
| M7, M8 | 0.5 / 0.4, 0.3 / 0.45 | OPENN |
| M9, M10 | 0.3 / 1 | keeper gate from E to A |
| M11, M12 | 0.5 / 0.8, 0.3 / 0.8 | D, long against crowbar current on A's slow rise |
| M13, M14 | 1 / 0.4, 0.5 / 0.45 | E |
| M15 to M20 | 0.5 / 0.4, 0.3 / 0.45 | F, DUMPN, DUMPD |
| M21, M22 | 2 / 0.45 | GP pull-down into NLP |
| M23, M24 | 0.3 / 3 | weak GP pull-ups |
| M25, M26 | 1 / 0.45 | GN pull-downs into NLN |
| M27 | 1 / 0.4 | DUMPD switch of GN's pull-up |
| M28 | 0.3 / 3 | weak GN pull-up |
| M29, M31 | 8 / 0.5 | clamps of NLP and NLN |
| M30, M32 | 1 / 4 | 50 nA into NLP and NLN |
| CGP, CGN | cap_cmim 5.2 / 5.2, 40 fF | GP to VDD and GN to VSS, for the power-up |

Estimated wiring: 10 fF on each of GP and GN for the route to the switch, and 2 fF on OPEN, A, B, D, E, NLP and NLN.

## Standing current and power

From a scratch transient of one latch at typ (VDD 3.3 V, VDDL 1.2 V) with a 16-unit switch pair as load, its own VDD source and the clock cell on another, 2026-12-20:

| State | Current from VDD |
|---|---|
| CLK low, section on (SEL high) | 0.10 uA |
| CLK low, section off (SEL low) | 0.30 uA |
| CLK high, either state | 0.10 uA |
| 1 MS/s, SEL toggled every cycle | 0.375 uA on average (1.24 uW) |

The 0.10 uA is the two clamp currents. A section that is off while CLK is low adds the 200 nA of M6, which flows from VDD through B, M3 and M4 into the SEL driver. The rest at 1 MS/s is switching: the gate charge, and M5 fighting M1 until B has risen. All 19 latches toggling every cycle would take about 24 uW. A similar scratch run of the first cut gave 1.37 uW a latch.

The power row on brace_top (code alternating 0 and 255 at 1 MS/s) read 125.36 uW in the CI run of 2026-12-20 (tree e3ee660; 125.42 uW in the CI run on tree af748fc, with the bench at ngspice's default truncation tolerance), against 120.05 uW before CGP and CGN, 117.03 uW for the first cut and a limit of 220 uW. Each of the 19 latches now swings 40 fF more on each gate, about 0.3 uW a latch with the code alternating at 1 MS/s.

## What the neighbours see

| Item | Value |
|---|---|
| VBD | six 1u/4u copies of brace_bias's diode a latch (M6 with m=4, M30 and M32), 114 gates over the 19 latches against 38 in the first cut. The clamps draw 100 nA a latch at all times, M6 200 nA more while CLK is low and SEL is low. |
| VSWL | about 0.5 V at typ for GL near 1.0 V. Each latch kicks at most about 10 fC into it at an edge. |
| OPEN | 1.8 um2 of gate a latch (M2, M4, M7, M8, M10), as in the first cut, so brace_clock is unchanged. |
| SEL | M1's gate, and while CLK is low and SEL is low the 200 nA of M6 through M3 and M4. |
| GP, GN load | a 16-unit brace_switch takes about 13 fC on a full gate swing at typ. |

## Results

Delay from the 50% point of CLK falling, or of SEL while CLK is low, to GP crossing GN, the worst of the four edges in the testbench, through brace_clock with all 19 latches on OPEN. From the whole CI run of 2026-12-20 (`signoff run signoff/brace.toml`, tree e3ee660, schematic netlists), with CGP and CGN:

| Corner | VDD 3.0, VDDL 1.08 | VDD 3.0, VDDL 1.32 | VDD 3.6, VDDL 1.08 | VDD 3.6, VDDL 1.32 |
|---|---|---|---|---|
| typ | 8.23 ns | 7.47 ns | 7.05 ns | 6.17 ns |
| slow | 8.16 ns | 7.08 ns | 6.94 ns | 5.72 ns |
| slow_hot | 12.25 ns | 11.00 ns | 10.44 ns | 9.02 ns |
| fast | 5.55 ns | 5.10 ns | 4.80 ns | 4.29 ns |

The limit is 20 ns. Before CGP and CGN the worst was 9.41 ns at slow_hot. both_off_ns was zero in every run of `signoff sim signoff/brace.toml latch --corner slow_hot` with both capacitors (2026-12-20); with CGP alone it read 3.56 ns, which is why CGN is there. Each run took 1.7 to 2.1 min in CI. The bench's largest time step is now 1 ns in place of ngspice's default of 0.1 ns (doc/notes, sim-latch-step). In the release run on e5dfcd1 (2026-12-21) every delay read within 0.015 ns of the CI run on 677ec46, which had the 0.1 ns cap, except the two at slow with VDD 3.0 V (8.22 and 7.14 ns against 8.16 and 7.08 ns); the worst was 12.25 ns at slow_hot as before, both_off_ns was zero in all 16 runs, and each run took 44 to 58 s.

The latch is now drawn, in the output stage's row (doc/output.md), and the latch bench holds the extracted brace_output: its clock cell and all 19 latches on OPEN, with section 18 under test and the other sections' bits held low. In CI 15fad73 the worst delay there was 13.08 ns at slow_hot with VDD 3.0 V and VDDL 1.08 V, 0.83 ns more than on the schematic netlists in the table above, and both_off_ns read zero in all 16 runs. The table above is kept as the schematic's figures.

The crossed corners of runs/brace-crossed.toml, from `signoff sim runs/brace-crossed.toml fullscale latch settling inl --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_high,ss_hot_bcs,ff_hot_low_wcs,ff_cold_wcs --samples 0 -j 3` (2026-12-20, tree cddf0e1, with CGP and CGN). The row's supply pairs replace each corner's own VDD and VDDL, so ss_cold_high repeats slow.

| Corner | VDD 3.0, VDDL 1.08 | VDD 3.0, VDDL 1.32 | VDD 3.6, VDDL 1.08 | VDD 3.6, VDDL 1.32 |
|---|---|---|---|---|
| sf_cold (sf, -40 C) | 6.77 ns | 5.92 ns | 5.90 ns | 4.93 ns |
| sf_hot (sf, 105 C) | 10.47 ns | 9.46 ns | 9.02 ns | 7.87 ns |
| fs_cold (fs, -40 C) | 6.49 ns | 5.96 ns | 5.54 ns | 4.91 ns |
| fs_hot (fs, 105 C) | 10.28 ns | 9.57 ns | 8.69 ns | 7.89 ns |
| ss_cold_high (ss, -40 C, wcs) | 8.16 ns | 7.08 ns | 6.94 ns | 5.72 ns |
| ss_hot_bcs (ss, 105 C, bcs) | 11.30 ns | 10.11 ns | 9.69 ns | 8.34 ns |
| ff_hot_low_wcs (ff, 105 C, wcs) | 9.62 ns | 9.01 ns | 8.18 ns | 7.48 ns |
| ff_cold_wcs (ff, -40 C, wcs) | 6.00 ns | 5.53 ns | 5.16 ns | 4.63 ns |

both_off_ns was zero in all 32 runs, and the largest delay 11.30 ns at ss_hot_bcs.

In the whole core, the settling row of the same CI run gave 349.5 ns at typ and 429.1 ns at slow_hot with CGP and CGN, against 351.15 and 430.47 ns with the first cut, and VSWL moved by at most 65.7 and 58.7 mV.

## DC sweep

A .dc sweep of SEL on one latch with OPEN high, the 16-unit switch as load, from 0 to VDDL and back in 5 mV steps, gave the same GP, GN, A and B both ways to within 0.25 mV (the solver's tolerance), with GP falling and GN rising monotonically. The gates switch at SEL of 0.51 V at typ (VDD 3.3 V, VDDL 1.2 V), 0.33 V at slow (3.6 V, 1.08 V) and 0.62 V at fast (3.0 V, 1.32 V). These were scratch decks run on 2026-12-20 with the models and options that `signoff sim` writes.

On brace_core the sweep is still slow, and the latch is not the reason. A scratch deck of brace_core and brace_load with benches/core_static.inc and benches/static_sweep.inc, swept as benches/inl.sp sweeps (`dc VSWEEP -100 255 1`), fell back to gmin stepping at nearly every code where a section flips, and the first restart came back with the dump flag set, so VOUT read zero from code 1 on:

| Run (2026-12-20) | Newton iterations | gmin stepping | CPU (user) |
|---|---|---|---|
| typ, VSWEEP -100 to 8 | 24,182 | 10 times, the first point included | 4.2 min |
| fast, VSWEEP -100 to 8 | 25,597 | 10 times, the first point included | 4.2 min |
| typ, VSWEEP -100 to 255 | | | stopped unfinished after 90 min |

The whole sweep at fast was not run. The same sweep with ideal gates in place of the latch fails the same way, while with ideal current sources in place of the unit array (and an ideal bias) 22 codes took 923 iterations in all. The cost is in the units' cascode node, and the failed restarts set the dump flag (doc/notes, latch-core-sweep). The target of 60 s a sweep is therefore not met, and the change it needs is outside the latch.

## Testbench

benches/latch.sp loads the latch with the switch pair of the largest section (brace_switch with m=16), fed with 1.6 uA into S, which carries 50 fF for the cascode drains and the section line. CLK drives brace_clock, whose OPEN carries the latch under test, 18 more latches and 40 fF of line, as in brace_core. CLK and SEL come through sg13g2_buf_1 cells on VDDL, and DUMP through 1 kOhm. DUMP is released at 100 ns. SEL toggles at 200 and 300 ns while CLK is low, and again at 450 and 650 ns while CLK is high, so those flips must wait for CLK to fall at 500 and 700 ns. DUMP is raised again at 800 ns.

| Figure | Meaning |
|---|---|
| delay_ns | worst of the four delays above. A latch that does not flip fails a measure, so the run fails. One that lets SEL through while CLK is high gets 999. |
| dump_margin_v | smallest GP minus GN while DUMP is high with SEL high and CLK low, positive when the dump holds |
| both_off_ns | time with both gates above the off level, 0.6 V below S. A 16-unit switch with its gate there carries at most 3 nA, 0.2% of the section current, at ff and 105 C. |
