BRACE plan review
=================

The plan was reviewed before design by working concrete failing cases through it, and a second review added two more cases (11 and 12). Rows 13 to 15 are faults that design and simulation of the first circuit found in the plan's blocks. Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. A fix whose test has not run yet says so in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One shared VSWL node for all 19 drivers: on a full-scale step the switch gates dump up to 0.6 pC into it, both switches of every section turn off together, and the cascodes kick VBP.
     - serious
     - Each driver returns to its own local node, held by a PMOS source-follower clamp to VSS with VSWL on its gate and a 50 nA standing current; GP and GN have separate nodes (NLP, NLN). VSWL, VBP and VBC are decoupled with cap_cmim.
     - Settling bench prints the largest VBP and VSWL excursions (0.020 to 0.028 mV and 58.3 to 75.4 mV over the four corners, `signoff sim signoff/brace.toml settling`, 2026-12-20); settling and function rows. The 2 MS/s alternating run is not built yet (signoff/pending).
   * - 2
     - Unit sigma underestimated: the paper's pair formula used for single devices, no width and length draws, matching taken at the wrong overdrive.
     - serious
     - The sizing tool uses the kit's per-device A_VT and A_beta, adds the 3 nm width and length draws, and takes matching at fast and -40 C.
     - pytest hand cases and a seeded Monte Carlo of 200 units on the kit (0.997% against the tool's 0.999% at fast). The inl rows with 20 samples have no bench in the CI configuration yet (see signoff/pending).
   * - 3
     - The source needs L of 15 to 35 um, beyond the model's 10 um.
     - serious
     - The source is a stack of two separate 0.35 um by 8 um instances, the same in schematic and layout.
     - pytest check that every written device is inside the model's range. LVS of the drawn array is not built yet.
   * - 4
     - The statistical margin covered one saturation condition, the cascoded cell has three.
     - serious
     - S = 3z with z = 4.62, and the headroom budget at slow_hot rebuilt with it.
     - pytest hand case of eqs. 11 and 12; compliance row at slow; fullscale at every corner.
   * - 5
     - VDD up with VDDL missing: every level shifter falls to a random side and VOUT sits at a random code.
     - serious
     - A VDDL sense in brace_bias sets a dump flag in the VDD domain while VDDL is below about 0.8 V.
     - Power-sequencing runs (make sequencing), both orders at typ: VOUT at or under 0.451 LSB before the first code (doc/runs.md). Not run at the other corners.
   * - 6
     - Ratioed shifters sized to the corners stick at VDD 3.6 V with VDDL 1.08 V, a pair that no corner holds.
     - serious
     - Shifters sized for that pair with sf and fs skew in mind.
     - Project row latch_delay at every corner and four supply pairs, with the latch's clock cell and all 19 latches on it (worst 8.38 ns against 20 ns at slow_hot, `signoff sim signoff/brace.toml latch`, 2026-12-20).
   * - 7
     - Test mode never runs on transistors.
     - serious
     - The function bench enters test mode with CODE[4:0] = 1, 16, 19 and 25 and leaves it, on brace_top with the logic on transistors.
     - function rows; the logic's Icarus bench checks every test state on the RTL and on the kit-cell netlist.
   * - 8
     - CI time: brace_top with the logic on transistors, and faults aimed at long rows, overrun 30 minutes.
     - serious
     - Settling on brace_core and brace_load; brace_top only for function and power; each run's CPU time in doc/cpu.md.
     - doc/cpu.md. The first circuit found the INL and test-mode runs far over the plan's 60 s (case 14).
   * - 9
     - The output time constant left out the bench's 50 fF comparator load.
     - minor
     - C is 1.10 pF at wcs, 0.05 pF of load and at most 0.10 pF on IOUT.
     - Settling row at every corner (430.47 ns at slow_hot on the schematic, `signoff sim signoff/brace.toml settling`, 2026-12-20); the extracted IOUT net is not built yet.
   * - 10
     - The function bench listed 15 codes and called them 16.
     - minor
     - Code 129 added.
     - function bench.
   * - 11
     - VDDL drops and returns with VDD up and CLK stopped: the detector lets go above 0.8 V while the 19 SEL flip-flops wake in any state, so VOUT can go to full scale.
     - serious
     - The flag stays set after VDDL returns and only RST_N low with VDDL present clears it. The bias port table says so, and the sequencing run starts with every section bit at 1.
     - Sequencing run VDD first, VDDL dropping and returning with every section bit at 1 (make sequencing): VOUT stayed at or under 0.451 LSB until the first code, at typ only (doc/runs.md).
   * - 12
     - The settling bench took its final value from the waveform at 1 us, while VBP was still settling, and could pass a step that missed 0.5 LSB.
     - serious
     - The final value of each code comes from a DC solution with the same section bits, and the bench times the last entry into the band around it.
     - settling bench (settling_post.py and brace.settling), met at every corner on the schematic (430.47 ns worst, at slow_hot).
   * - 13
     - The detector's pull-ups shared VBD with the latches' standing-current devices, so latch edges could lift the sense nodes and set the dump flag.
     - serious
     - The pull-ups have their own diode line, VBS.
     - One-section DC sweep (doc/notes, bias-detector-line); settling and function rows.
   * - 14
     - The INL and test-mode benches cross a fold of the latch at every section flip, about 1,500 Newton iterations of the whole core each, so a sample takes hours against the plan's 60 s.
     - serious
     - For now the benches walk the codes in time, 400 ns a code, about 40 minutes a run (runs/brace-long.toml). The fix at the cause, a latch whose transparent path has no regenerative loop, is not built yet.
     - Not covered yet: the inl and testmode rows and the latch stand in signoff/pending; doc/cpu.md gives the cost.
   * - 15
     - Found in simulation of the first circuit: every latch shifted CLK itself, sinking its shifter's charge into the one CLK driver. At slow the 19 sources lifted the driver's low level to 0.25 V and no latch opened.
     - serious
     - One clock cell, brace_clock, shifts CLK once and buffers it to the latches in the VDD domain.
     - Latch bench with brace_clock and all 19 latches on OPEN (latch_delay row); settling and function rows at slow (doc/notes, latch-clock-load).
