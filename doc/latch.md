# Latch and switch driver

Every section has its own brace_latch (19 in all). It takes the section bit SEL from the logic on VDDL and the clock as OPEN from the one brace_clock cell, holds the bit in the VDD domain, and drives the gates of the section's switch pair: GP for SWP, which steers the current to IOUT, and GN for SWN, which dumps it to VSS. The latch is transparent while CLK is low (OPEN high) and holds while CLK is high. Both gates swing between VDD (off) and a low level GL of about 1.0 V, and the gate that turns its switch on always falls before the other one rises, so the section's current source always has somewhere to go.

The schematics are xschem/brace_latch.sch and xschem/brace_clock.sch, and the testbench is benches/latch.sp.

## Ports

| Port | Domain | Function |
|---|---|---|
| VDD | 3.0 to 3.6 V | analog supply |
| VDDL | 1.08 to 1.32 V | logic supply, used only on the gate of M10 |
| VSS | 0 V | ground |
| OPEN | VDD | from brace_clock, high while CLK is low: the latch is transparent |
| SEL | VDDL | section bit, 1 steers the current to IOUT |
| DUMP | VDD | high forces GN low and GP high whatever CLK and SEL do |
| VSWL | about 0.5 V | gate of the two local clamps, sets GL |
| VBD | PMOS gate bias | gate of the two 50 nA standing-current devices |
| GP | VDD | gate of SWP, low means current to IOUT |
| GN | VDD | gate of SWN, low means current to VSS |

## How it works

**Clock cell (brace_clock).** One cell shifts CLK for all 19 latches. M1 to M4 are a cross-coupled level shifter. M1 pulls CLKHN low while CLK is high. M2 has its gate on VDDL and its source on CLK, so it conducts while CLK is low and pulls CLKH low. This gives the complement of CLK without an inverter on VDDL, at the cost of sinking CLKH's charge into the CLK driver. Three inverters (M5/M6, M7/M8, M9/M10) turn CLKH into OPEN, which is high while CLK is low, and drive the OPEN line: the 38 gates of M7 and M9 of the latches, about 0.15 pF with the line. OPEN is taken from CLKH because CLKH falls quickly when CLK falls (M2 pulls it down), while CLKHN rises only through the weak M3. The first cut had a shifter in every latch, so the one CLK driver carried 19 M2 sources; that stuck at ss and -40 C (doc/notes, latch-clock-load).

**Data latch.** Q and QN are a cross-coupled pair with weak PMOS pull-ups (M11, M12) and weak NMOS keepers (M13, M14). While OPEN is high, SEL high pulls QN low through M7 and M8, and SEL low pulls Q low through M9 and M10. M10 uses the same trick as M2 of brace_clock, with its gate on VDDL and its source on SEL. While CLK is high both stacks are off and the keepers hold the state, so a clock stopped in either phase is safe. M10 sinks its current into the SEL driver, which serves this latch alone.

**Ratio.** The input devices only ever see VDDL on their gates, while the PMOS they fight sees all of VDD. The hard case is ss at -40 C with VDDL at 1.08 V and VDD at 3.6 V. We keep the pull-ups at 0.3u/3u and the input devices at 2u/0.45u. At that case the data path sticks with 0.4u input devices and takes 29 ns with 0.5u, so 2u gives about four times the width that is needed. The kit's sf and fs skews were run at -40 C and 105 C at all four supply pairs and were no worse than ss.

**Driver.** ONP is the inverse of QN and ONN the inverse of Q. The two gates form a NOR latch:

- GP = not (GN or (ONP and DUMPN))
- GN = not (ONN or GP or DUMP)

GN can only rise once GP is low, and GP only once GN is low. The interlock devices M24 and M31 hold the rising gate down until the other gate is below about one threshold above its low node. The gate that turns on is driven from the latch node that falls, which is fast, and the gate that turns off waits for the node that rises through the weak PMOS, so the crossing is low by construction. For example, when SEL goes high while CLK is low, QN falls, ONP rises and GP drops into NLP within about 1 ns. Then Q rises through M12, ONN falls, and GN rises since GP is already down. For a few ns both switches conduct, and no run showed a moment when neither did.

**DUMP.** DUMP high pulls GN down through M32 and cuts its pull-up at M27. GP is then pulled up through M23, but only once GN is low (M21), so entering the dump crosses low as well. When VDDL is missing the shifters float, but DUMP still holds GP at VDD and GN at GL. This was checked in a scratch run with VDD ramped to 3.3 V and VDDL at 0 V.

**Local low levels.** The pull-downs of GP return to NLP and those of GN to NLN. Each node is held at VSWL + VSG by its own PMOS source follower (M33, M35, 8u/0.5u, gate on VSWL, bulk on its source in a well of its own), which takes the switch-gate charge straight to VSS. M34 and M36 (1u/4u on VBD) give each node 50 nA of standing current, so that its level is defined when no gate moves. The two nodes are kept apart because the spike from the gate that is falling would otherwise lift the gate that is already on (see "Latch problems met during design").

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

## What the neighbours see

| Item | Value |
|---|---|
| VBD | brace_bias mirrors from a diode-connected 1u/4u hv PMOS carrying 50 nA. Each latch has two copies, so the standing current is 100 nA a latch and 1.9 uA over the 19. |
| VSWL | about 0.5 V at typ for GL near 1.0 V. Each latch kicks at most about 10 fC into it at an edge (10 mV on the bench's 1 pF). |
| CLK | the one M2 of brace_clock sinks CLKH's charge, about 30 fC, into the CLK driver at the falling edge; M1 adds a 2u/0.45u gate. |
| SEL | each SEL driver sinks the same charge from Q when SEL falls while CLK is low. |
| GP, GN load | a 16-unit brace_switch takes about 13 fC on a full gate swing at typ. |

## Results

Delay from the 50% point of CLK falling, or of SEL while CLK is low, to GP crossing GN, the worst of the four edges in the testbench, through brace_clock with all 19 latches on OPEN. From `signoff sim signoff/brace.toml latch` on the schematic netlists, 2026-12-20, every corner with the at-list of both VDD and both VDDL values:

| Corner | VDD 3.0, VDDL 1.08 | VDD 3.0, VDDL 1.32 | VDD 3.6, VDDL 1.08 | VDD 3.6, VDDL 1.32 |
|---|---|---|---|---|
| typ | 5.86 ns | 5.41 ns | 5.35 ns | 4.44 ns |
| slow | 5.71 ns | 4.68 ns | 5.38 ns | 3.95 ns |
| slow_hot | 8.38 ns | 7.52 ns | 7.68 ns | 6.16 ns |
| fast | 4.10 ns | 3.90 ns | 3.76 ns | 3.23 ns |

The limit is 20 ns. dump_margin_v was 1.86 V or more and offgap_ns zero in every run. Earlier scratch runs of the first-cut bench (a shifter in every latch, one latch on the CLK driver) with a heavier stand-in load (two 16u/0.5u hv PMOS) at the sf and fs skews, and at ff and 105 C, stayed below 7.2 ns, and were within 0.1 ns of the table at the four corners. With that load, ten mismatch samples at slow moved the delay by 0.08 ns (one sigma), and S rose by at most 0.11 V above its settled value after an edge. The time with both gates within 0.3 V of S (offgap_ns) was zero in every run with either load.

Power at typ and 1 MS/s, with SEL toggling every cycle and a 16-unit brace_switch as load, was 1.37 uW a latch in the first cut, of which 0.33 uW was the standing current and 0.41 uW the clock shifter. This comes from a scratch transient of 10 cycles, not from a signoff row, and was not repeated for the shared clock cell; the power row on brace_top covers the whole.

## Testbench

benches/latch.sp loads the latch with the switch pair of the largest section (brace_switch with m=16), fed with 1.6 uA into S, which carries 50 fF for the cascode drains and the section line. CLK drives brace_clock, whose OPEN carries the latch under test, 18 more latches and 40 fF of line, as in brace_core. CLK and SEL come through sg13g2_buf_1 cells on VDDL, and DUMP through 1 kOhm. DUMP is released at 100 ns. SEL toggles at 200 and 300 ns while CLK is low, and again at 450 and 650 ns while CLK is high, so those flips must wait for CLK to fall at 500 and 700 ns. DUMP is raised again at 800 ns.

| Figure | Meaning |
|---|---|
| delay_ns | worst of the four delays above. A latch that does not flip fails a measure, so the run fails. One that lets SEL through while CLK is high gets 999. |
| dump_margin_v | smallest GP minus GN while DUMP is high with SEL high and CLK low, positive when the dump holds |
| offgap_ns | time with both gates within 0.3 V of S, that is with both switches off |

A run takes about 2.8 min of CPU time (44 min for the 16 runs of the row, 2026-12-20), most of it in the 18 load latches.
