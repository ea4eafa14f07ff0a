# Unit-source array layout (brace_array)

The 255 unit sources of brace_array and one spare sit on a 16 by 16 grid of identical tiles, inside a full ring of 68 dummy tiles, so the drawn array is 18 by 18 tiles, 167.0 um wide and 192.2 um tall (32,097 um2). One Magic Tcl script, layout/array.tcl, draws the unit tile and the dummy tile by hand, places them and wires the array. It is a placement and wiring script for this array alone. `make layout`, which `make views` runs, draws it into build/layout/brace_array.gds and prints each section's centroid and the array's size.

![The array: Activ, GatPoly and Metal1 to Metal4](array.png)

The picture is drawn from the built GDS by `make layout-picture` (layout/picture.py, KLayout). The section tracks (Metal3, red) run along the tile rows to the trunks (Metal4, green) over the right column of dummies, where the pins S0 to S18 are.

## Unit tile

A tile is 9.2 um wide and 10.6 um tall and holds one brace_unit exactly as the schematic has it, so LVS matches the array instance by instance. All devices are sg13_hv_pmos with their body in one n-well that covers the whole array and is tied to VDD in every tile.

| Device | W x L (um) | Drawn as | Nets |
|---|---|---|---|
| MCS1 | 0.35 x 8 | lower horizontal strip, gate length along x | S = VDD (left end), D = STACK1 |
| MCS2 | 0.35 x 8 | upper strip, under the same gate poly as MCS1 | S = STACK1, D = CS_DRAIN (left end) |
| MCAS | 3 x 2 | above the source, at the left of the tile | S = CS_DRAIN, G = VBC, D = section line |

The two source segments are folded: they lie side by side, 0.44 um apart, and their right ends are joined by diffusion, which is STACK1. One poly shape is the gate of both, and its contact row between the strips carries VBP. From the bottom, a tile holds the n-tap with the VDD rail (Metal1, 0.4 um), the source pair with the VBP rail between its strips, the cascode with the VBC rail across its gate, and above the cascode the band for the section tracks. The rails are Metal1 and run through every tile of a row.

Magic gives the whole diffusion of the stack's inner node, 0.1955 um2, to each segment's STACK1 terminal, against the schematic's 0.0665 um2 on each side. The cascode's junctions match the schematic (1.02 um2 and 6.68 um a side).

A dummy tile is the unit drawing with its Metal1 changed: the left pads, the VBP position, the cascode's source and drain rows and the VBC position are all joined to the VDD rail, and one extra contact ties the fold to the same Metal1. Every node of a dummy is then VDD, so LVS drops its three devices as shorted. Its pieces of the VBP and VBC rails stop 0.18 um short of the tile's sides, so they never touch a unit's rail. The spare, next to B0 at the centre, is a dummy tile.

## Placement

The core is split into four quadrants of 8 by 8 tiles, mirrored about both axes. Every section has one quarter of its units in each quadrant, at mirrored positions, so every centroid but B0's falls exactly on the array centre. The top right quadrant, with a = 0 next to the vertical axis and b = 0 next to the horizontal one:

| b \ a | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 7 | U2 | U5 | U9 | U6 | U13 | U10 | U14 | U1 |
| 6 | U12 | U15 | U3 | U8 | U7 | U4 | B2 | U11 |
| 5 | U4 | U3 | U7 | B3 | U11 | U12 | U8 | U15 |
| 4 | U6 | U9 | U13 | U10 | U1 | U14 | U2 | U5 |
| 3 | U8 | U7 | U11 | U12 | U15 | B3 | U4 | U3 |
| 2 | U10 | U13 | U1 | U14 | U5 | U2 | U6 | U9 |
| 1 | U14 | U1 | U5 | U2 | U9 | U6 | U10 | U13 |
| 0 | C | U11 | U15 | U4 | U3 | U8 | U12 | U7 |

Each unary section takes four tiles of a quadrant, one in each of four rows and four columns. The rows and columns are either 1, 2, 4 and 7 or 0, 3, 5 and 6, and both sets have the same mean of (a + 1/2) squared as all eight, so a quadratic gradient along x or y gives every unary section the same error. B3 takes (3, 5) and (5, 3), which balance the same way, and B2 takes (6, 6). The four centre tiles C hold B1 in the top right and bottom left quadrants, B0 in the top left and the spare in the bottom right.

The script prints the centroid of the units wired to each section line (run of `make layout`, 2026-12-20):

| Line | Section | Units | dx (um) | dy (um) | Rows with a track |
|---|---|---|---|---|---|
| S0 | B0 | 1 | -4.600 | +5.300 | 1 |
| S1 | B1 | 2 | 0 | 0 | 2 |
| S2 | B2 | 4 | 0 | 0 | 2 |
| S3 | B3 | 8 | 0 | 0 | 4 |
| S4 to S18 | U1 to U15 | 16 each | 0 | 0 | 8 each |

B0 is one unit, so its offset is half a tile in each direction. Because the report follows the wiring, a unit moved to another line shows up in it as a count of 15 and 17 and a centroid off the centre. Two units swapped between sections keep every count and the netlist, and only the placement table and the centroids tell them apart.

## Wiring

| Net | Layer | Route |
|---|---|---|
| VDD | Metal1, Metal2 | a rail on the n-tap of every tile row, joined by a 0.4 um Metal2 strap over each side column of dummies; pin on the left strap |
| VBP | Metal1, Metal2 | the rail between the source strips in each row, and a Metal2 strap in every core column with a via to each unit's rail; pin on the strap of the first core column |
| VBC | Metal1, Metal2 | the rail across the cascode gates, and a second Metal2 strap in every core column, 4.5 um from the VBP strap; pin as for VBP |
| S0 to S18 | Metal2, Metal3, Metal4 | a Metal2 riser from each unit's drain to its section's Metal3 track in that row, each track from the section's leftmost unit in the row to its own Metal4 trunk over the right column of dummies; pins on the trunks |

A row holds the tracks of up to nine sections, at 0.55 um pitch, all above the cascodes and clear of the VBP gates and rails. The two rows next to the centre hold nine, the others eight. The trunks are 0.42 um apart in the order S0 to S18 from the left, and each spans only the rows that its section uses.

## Checks

`signoff run signoff/brace_array.toml` (2026-12-20) passes DRC in the kit's KLayout deck, matches the 765 devices and 22 ports in LVS, writes the C-only extraction and meets both of the array's rows. The configuration uses the locked corners by name and value, and the schematic is spice/brace_array.spice with brace_unit from the unit's netlist less its estimated wire loads (build/layout/brace_unit.spice), since ideal elements fail LVS and the extraction carries the wiring.

| Row | Figure | Limit | Result |
|---|---|---|---|
| array_area | brace_array.area_um2 | at most 40,000 um2, the plan's budget | 32,097 um2 |
| array_weights | weights.weight_error_lsb | at most 0.05 LSB | 8.7e-13 LSB at worst (fast), with an LSB of 100.00 nA at every corner |

The weights deck (layout/weights.sp) biases the extracted array from a 10-unit replica and a VBC diode as brace_bias does, holds every section line 1.0 V below VDD, where the switch sources sit, and prints the largest difference of a section's current from its binary weight. It runs without mismatch, so it checks the extracted connectivity and weights at every corner rather than matching.

The planted fault tests/faults/array_unit_on_wrong_line.patch wires one U1 unit to the U2 track, so S4 has 15 units and S5 has 17. It is caught by LVS: "in the layout, port S5 also has 1 sg13_hv_pmos source/drain; in the layout, port S4 lacks 1 sg13_hv_pmos source/drain".

CPU time of each step, as the user time on this machine on 2026-12-20:

| Step | Command | CPU |
|---|---|---|
| draw | `make layout` (Magic) | 0.8 s |
| DRC | `signoff run signoff/brace_array.toml --only drc` | 19.6 s (8.7 s wall) |
| LVS | `signoff run signoff/brace_array.toml --only lvs` | 3.6 s |
| extraction | `signoff run signoff/brace_array.toml --only pex` | 3.6 s |
| extraction alone | `signoff extract signoff/brace_array.toml brace_array` | 3.8 s |
| weights, one corner | `signoff sim signoff/brace_array.toml weights --corner typ` | 9.6 s |
| planted fault | `signoff run signoff/brace_array.toml --only faults` | 9.5 s |
| whole configuration | `signoff run signoff/brace_array.toml` | 138 s (67 s wall) |

## Section-line capacitance

`make layout-caps` runs the extraction and layout/line_caps.py, which sums the wiring capacitors on each line of build/extracted/brace_array.spice (run of 2026-12-20). Junction capacitance is in the devices, not here.

| Line | Section | Wiring (fF) | To other lines | To VDD | To VBP | To VBC |
|---|---|---|---|---|---|---|
| S0 | B0 | 13.3 | 10.3 | 1.4 | 0.6 | 0.9 |
| S1 | B1 | 36.6 | 32.1 | 2.3 | 0.8 | 1.3 |
| S2 | B2 | 78.9 | 64.4 | 7.2 | 2.3 | 3.4 |
| S3 | B3 | 135.3 | 116.5 | 9.1 | 3.5 | 6.0 |
| S4 | U1 | 216.9 | 177.3 | 18.8 | 6.8 | 11.7 |
| S5 | U2 | 307.7 | 286.3 | 10.5 | 3.2 | 7.3 |
| S6 | U3 | 301.1 | 279.2 | 10.9 | 3.2 | 7.2 |
| S7 | U4 | 304.5 | 283.5 | 10.7 | 3.0 | 6.9 |
| S8 | U5 | 310.1 | 288.3 | 11.3 | 3.1 | 6.9 |
| S9 | U6 | 243.7 | 218.4 | 13.7 | 3.5 | 7.4 |
| S10 | U7 | 248.9 | 223.6 | 13.6 | 3.5 | 7.4 |
| S11 | U8 | 252.2 | 226.4 | 13.7 | 3.7 | 7.7 |
| S12 | U9 | 246.3 | 218.8 | 14.8 | 4.0 | 7.8 |
| S13 | U10 | 318.3 | 294.4 | 12.4 | 3.6 | 7.6 |
| S14 | U11 | 304.8 | 278.5 | 13.6 | 4.1 | 7.9 |
| S15 | U12 | 312.2 | 286.7 | 13.0 | 4.1 | 8.0 |
| S16 | U13 | 320.7 | 293.5 | 13.8 | 4.4 | 8.1 |
| S17 | U14 | 233.4 | 186.1 | 26.1 | 8.5 | 10.0 |
| S18 | U15 | 203.6 | 154.6 | 25.0 | 9.3 | 10.2 |

A unary line is about 1.1 mm of track in eight rows, so most of its capacitance is to the neighbouring tracks. The schematic's estimate had been 15.3 to 28.5 fF a line to VDD, plus 0.5 fF a unit. The lines sit behind the switches, so their capacitance is printed and not bounded; the tracks at the edge of a row's band (S4, S17, S18) see more of VDD and the bias rails than the inner ones.

## Rebuilding

| Command | What it does |
|---|---|
| `make layout` | draws build/layout/brace_array.gds and the unit's netlist for LVS |
| `make layout-signoff` | `signoff run signoff/brace_array.toml`: DRC, LVS, extraction, rows and the planted fault |
| `make layout-caps` | extraction and the section-line capacitance table |
| `make layout-picture` | redraws doc/array.png |
