# Output stage and load layout

The output stage, brace_output, is drawn as one cell so that its extraction holds the IOUT bus and the GP and GN wires of every section. It is a row 358.2 um long and 29.3 um tall: brace_clock at the left end, then 19 slices in the order of the array's section pins, S0 next to the clock and S18 at the far end, where IOUT leaves towards the load. Each slice is a latch, 18.0 by 19.9 um, above its switch pair, 9.4 um tall. The section bits come in on the top edge (SEL0 to SEL18, on the logic side) and the section lines on the bottom edge (S0 to S18, facing the array). brace_load is drawn as a cell of its own, with VOUT on the edge where the bus arrives.

![brace_output: the clock cell at the left, then the slices S0 to S18](output.png)

Each cell has one KLayout script that places the kit's PCells one at a time and draws the wiring by hand: layout/clock.py, layout/latch.py and layout/load.py for the leaves, and layout/output.py for the row, which reads the clock and the latch, draws the switch pairs, the buses and the ports, and finds the latch's pins from its labels. `make layout` runs them; `make layout-picture` draws the pictures here.

## The row

The latches and the clock share horizontal tracks that join by abutment. The switch region below the latches has tracks of its own, tied to the latches' VSS and VDD by a Metal4 strap of each in every slice.

| Net | Layer | Height (um, from the latches' bottom edge) | Where |
|---|---|---|---|
| VSS | Metal3 | 0.5 to 1.5 | latches and clock |
| VDD | Metal3 | 2.0 to 3.0 | latches and clock |
| VDD shield | Metal4 | 2.2 to 7.8 in the latches, 2.2 to 4.2 in the clock | over OPEN's risers and the bias tracks, open round each OPEN via stack |
| VDD shield | Metal5 | 0.0 to 3.1 and 4.3 to 7.6 | latches, on both sides of OPEN: towards the IOUT bus and towards CGP's bottom plate |
| OPEN | Metal5 | 3.5 to 3.9 | latches and clock |
| VDDL | Metal3 | 4.4 to 4.8 | latches and clock |
| DUMP | Metal3 | 5.3 to 5.7 | latches |
| VSWL | Metal3 | 6.2 to 6.6 | latches |
| VBD | Metal3 | 7.1 to 7.5 | latches |
| IOUT | Metal3 | -1.2 to -0.6 | switch pairs, and 2 um past the row's right end as the IOUT pin |
| VDD | Metal3 | -7.5 to -6.7 | switch pairs, over the well tie |
| VSS | Metal3 | -8.8 to -8.0 | switch pairs |

OPEN swings the full VDD at every edge of CLK, and it runs on Metal5 over a VDD shield because every riser of a gate or a bias line crosses it. On Metal3 between VDDL and DUMP it kicked the held gates of the sections that were on by 8 to 10 mV at each edge, which moved VOUT by 0.9 LSB and set the settling time. The shields took its coupling into GP and NLP from 0.24 to 0.078 fF a latch (doc/notes, layout-output-open-kick).

## Slices

The latch holds its NMOS in the band under the tracks and its PMOS above them, with the two clamp followers XM29 and XM31 each in a well of its own tied to its source (NLP, NLN). CGP and CGN sit on Metal5 and TopMetal1 over the PMOS. CGP's bottom plate is GP, and a Metal4 VDD plate under it keeps the OPEN, SEL and A wiring below from coupling into GP. GP and GN leave the latch at the bottom edge, 3.07 um apart, straight down in Metal2.

The switch pair is two pmosHV PCells with one 0.3 um finger a unit (w = m x 0.3 um, ng = m, l = 0.6 um), so that its fingers are the schematic's units. SWP stands above SWN, each with its gate bar on the side of its own gate line, and the shared source S runs in Metal1 between the two rows down to the S pin. The bars stand 0.5 um off the diffusion, and each device is placed so that a contact on its bar sits right under the latch's GP or GN pin, clear of the stubs that cross the bar (doc/notes, layout-output-gate-contacts). GP and GN therefore run straight, 2.45 and 5.55 um from the latch's edge to their contacts.

The clock cell is 14.2 by 10.45 um. Its output pair is drawn as four fingers each (4 x 1.5 um and 4 x 0.75 um) for short wiring to OPEN. LVS adds them back to the schematic's 6 um and 3 um.

## Load

![brace_load: the folded rppd on the left, the cmim at the near end](load.png)

The load is 34.3 by 95.6 um. The two rppd segments (w = 1 um, l = 91.2 um, b = 0) stand side by side 2 um apart and are joined at their far heads by a Metal1 strap (MID), so that VOUT and VSS both leave at the near end. A ptap column runs the full length on each side. The 25.8 um cmim stands at the near end beside them, its top plate on VOUT through TopMetal1 and a Metal5 island below the plate. VOUT and VSS are Metal3 pins on the left edge at the near end.

The kit's rppd model carries the body's capacitance to the substrate, half at each head. Magic also puts the bodies' capacitance on a floating node of each body, which the simulation does not see, so it is not counted twice.

## Checks

Each drawn block has a configuration of kind analog of its own, which runs the kit's KLayout DRC deck, LVS in netgen, the C-only extraction and the rows on that block alone; signoff/brace.toml lists both layouts, so every deck that includes brace_core simulates the extractions. `make layout-signoff` runs the three drawn blocks' configurations.

| Configuration | Rows | Planted fault |
|---|---|---|
| signoff/brace_output.toml | latch_delay on the extracted row, the latch bench's 16 supply pairs and corners | tests/faults/output_gates_swapped.patch: section 7's GP and GN risers swapped in layout/output.py, caught by LVS |
| signoff/brace_load.toml | load_resistance (at most 52.5 kOhm) and load_wiring (at most 30 fF besides a lone cmim) at every corner | none |

## Results

From CI 15fad73, the whole run of .ci/run on a clean clone of tree 15fad73 (2026-12-21), where both configurations ended SIGNOFF PASS with DRC, LVS, extraction and their rows, and the planted fault was caught by LVS.

Latch delay on the extracted output stage, from CLK or SEL to GP crossing GN of section 18, with every other latch on OPEN holding its bit low. both_off_ns read zero in all 16 runs.

| Corner | VDD 3.0, VDDL 1.08 | VDD 3.0, VDDL 1.32 | VDD 3.6, VDDL 1.08 | VDD 3.6, VDDL 1.32 |
|---|---|---|---|---|
| typ | 8.95 ns | 8.14 ns | 7.63 ns | 6.72 ns |
| slow | 8.67 ns | 7.59 ns | 7.38 ns | 6.13 ns |
| slow_hot | 13.08 ns | 11.80 ns | 11.11 ns | 9.66 ns |
| fast | 6.13 ns | 5.65 ns | 5.29 ns | 4.75 ns |

The worst is 13.08 ns against the limit of 20 ns, 0.83 ns more than on the schematic netlists with their wire estimates (12.25 ns, doc/latch.md).

| Load | typ | slow | slow_hot | fast | Limit |
|---|---|---|---|---|---|
| Resistance at 1.2 V | 47.00 kOhm | 51.20 kOhm | 52.49 kOhm | 41.92 kOhm | at most 52.5 kOhm |
| Capacitance at 100 kHz | 1.021 pF | 1.121 pF | 1.121 pF | 0.921 pF | |
| Besides a lone cmim | 18.37 fF | 18.37 fF | 18.37 fF | 18.37 fF | at most 30 fF |

The extraction of the output stage in that run holds 1,229 devices and 3,525 capacitors. Its wiring puts 80.0 fF on IOUT (36.5 fF of it to VSS, 20.5 fF to the 19 GP nets, 10.0 fF to VDD and 8.1 fF to the section lines), 9.7 to 14.0 fF on each GP and 7.5 to 12.0 fF on each GN against the 10 fF that the latch's schematic estimated, and 198 fF on OPEN, most of it to the shields, against the 40 fF estimated for the line.

The second Metal5 VDD strip below OPEN came after that run (doc/notes, layout-output-open-kick), and the tree with it has not been through CI in this session. On its working tree the settling bench read 350.72 ns at typ and 286.58 ns at fast, with IOUT's Cpar at 116.3 and 115.3 fF (`signoff sim signoff/brace.toml settling --corner typ,fast`), and the output stage's extraction put 0.003 fF between OPEN and IOUT and 0.040 fF between OPEN and each GP.
