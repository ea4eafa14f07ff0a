BRACE plan review
=================

The plan was reviewed before design by working concrete failing cases through it, and a second review added two more cases (11 and 12). Rows 13 to 15 are faults that design and simulation of the first circuit found in the plan's blocks. The second step's review is in its own table below. Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. A fix whose test has not run yet says so in the last column.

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
     - Settling bench prints the largest VBP and VSWL excursions (0.020 to 0.028 mV and 58.3 to 75.4 mV over the four corners, `signoff sim signoff/brace.toml settling`, 2026-12-20); settling and function rows; the 2 MS/s alternating row (alternating_settle, in CI at slow_hot) prints the VSWL and VBP drift.
   * - 2
     - Unit sigma underestimated: the paper's pair formula used for single devices, no width and length draws, matching taken at the wrong overdrive.
     - serious
     - The sizing tool uses the kit's per-device A_VT and A_beta, adds the 3 nm width and length draws, and takes matching at fast and -40 C.
     - pytest hand cases and a seeded Monte Carlo of 200 units on the kit (0.997% against the tool's 0.999% at fast). The inl row's 20 samples at each of four corners run in CI by superposition (rows 3.1 and 3.2).
   * - 3
     - The source needs L of 15 to 35 um, beyond the model's 10 um.
     - serious
     - The source is a stack of two separate 0.35 um by 8 um instances, the same in schematic and layout.
     - pytest check that every written device is inside the model's range; LVS of the drawn array (signoff/brace_array.toml) matches its 765 devices.
   * - 4
     - The statistical margin covered one saturation condition, the cascoded cell has three.
     - serious
     - S = 3z with z = 4.62, and the headroom budget at slow_hot rebuilt with it.
     - pytest hand case of eqs. 11 and 12; compliance row at slow; fullscale at every corner.
   * - 5
     - VDD up with VDDL missing: every level shifter falls to a random side and VOUT sits at a random code.
     - serious
     - A VDDL sense in brace_bias sets a dump flag in the VDD domain while VDDL is missing.
     - Power-sequencing runs (make sequencing) at every corner (doc/runs.md, row 2.8); reset rows (row 3.9).
   * - 6
     - Ratioed shifters sized to the corners stick at VDD 3.6 V with VDDL 1.08 V, a pair that no corner holds.
     - serious
     - Shifters sized for that pair with sf and fs skew in mind.
     - Project row latch_delay at every corner and four supply pairs, with the latch's clock cell and all 19 latches on it (worst 8.38 ns against 20 ns at slow_hot, `signoff sim signoff/brace.toml latch`, 2026-12-20).
   * - 7
     - Test mode never runs on transistors.
     - serious
     - The function bench enters test mode with CODE[4:0] = 1, 16, 19 and 25 and leaves it, on brace_top with the logic on transistors.
     - function rows; the logic_bench row checks every test state on the RTL and on the kit-cell netlist, with the model's output.
   * - 8
     - CI time: brace_top with the logic on transistors, and faults aimed at long rows, overrun 30 minutes.
     - serious
     - Settling on brace_core and brace_load; brace_top only for function and power; each run's CPU time in doc/cpu.md.
     - doc/cpu.md. The first circuit found the INL and test-mode runs far over the plan's 60 s (case 14).
   * - 9
     - The output time constant left out the bench's 50 fF comparator load.
     - minor
     - C is 1.10 pF at wcs, 0.05 pF of load and at most 0.10 pF on IOUT.
     - Settling row at every corner on the extracted array; the settling bench prints IOUT's estimated Cpar (row 2.7).
   * - 10
     - The function bench listed 15 codes and called them 16.
     - minor
     - Code 129 added.
     - function bench.
   * - 11
     - VDDL drops and returns with VDD up and CLK stopped: the detector lets go as VDDL returns while the 19 SEL flip-flops wake in any state, so VOUT can go to full scale.
     - serious
     - The flag stays set after VDDL returns and only RST_N low with VDDL present clears it. The bias port table says so, and the sequencing run starts with every section bit at 1.
     - Sequencing run VDD first, VDDL dropping and returning with every section bit at 1 (make sequencing), at every corner (doc/runs.md).
   * - 12
     - The settling bench took its final value from the waveform at 1 us, while VBP was still settling, and could pass a step that missed 0.5 LSB.
     - serious
     - Each code is held 3 us after its step, and its final value is the hold's last reading plus the rest of its decaying tail, from readings one and two clock periods earlier; a hold that is not settling that way is an error. The bench times the last entry into the band around that value. (A DC solution gave the final value at first; it could restart and set the dump flag, row 2.9.)
     - settling bench (settling_post.py and brace.settling), met at every corner with the array extracted (429.09 ns worst, at slow_hot, CI of 2026-12-20) and at the eight crossed corners (426.0 ns worst).
   * - 13
     - The detector's pull-ups shared VBD with the latches' standing-current devices, so latch edges could lift the sense nodes and set the dump flag.
     - serious
     - The pull-ups have their own diode line, VBS.
     - One-section DC sweep (doc/notes, bias-detector-line); settling and function rows.
   * - 14
     - The INL and test-mode benches cross a fold of the latch at every section flip, about 1,500 Newton iterations of the whole core each, so a sample takes hours against the plan's 60 s.
     - serious
     - The latch now has no loop while transparent (row 2.1), but a DC sweep of the core is still out of reach (row 2.10). The inl and testmode rows take the static transfer by superposition, 40 to 80 s a run (rows 3.1 and 3.2), and the walks in time are a recorded run.
     - inl and testmode rows in CI; doc/cpu.md gives the cost of a run.
   * - 15
     - Found in simulation of the first circuit: every latch shifted CLK itself, sinking its shifter's charge into the one CLK driver. At slow the 19 sources lifted the driver's low level to 0.25 V and no latch opened.
     - serious
     - One clock cell, brace_clock, shifts CLK once and buffers it to the latches in the VDD domain.
     - Latch bench with brace_clock and all 19 latches on OPEN (latch_delay row); settling and function rows at slow (doc/notes, latch-clock-load).

Second step: corners, mismatch and the drawn array
--------------------------------------------------

After the first circuit, the plan was changed for a latch with no loop while transparent, the inl and testmode rows in CI, crossed corners, a 2 MS/s row and the drawn array, and reviewed again in the same way. Rows 2.1 to 2.9 are that review's findings. Rows 2.10 to 2.12 are faults that the work on them found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - The first-cut latch is regenerative while transparent, so the INL sweep folds at every section flip and a sample takes 40 minutes; the main figure has never run under mismatch.
     - serious
     - brace_latch has no loop while CLK is low: a shifter against a current-source pull-up, a keeper switched in only while CLK is high, and drivers without an interlock (doc/latch.md). A DC sweep of SEL on one latch moves the gates monotonically, the same up and down within 0.25 mV.
     - The DC sweep of the core is still out of reach (row 2.10); the inl and testmode rows run in CI by superposition with their samples (rows 3.1 and 3.2).
   * - 2.2
     - Full scale 1.8% high at typ and 0.47% under the upper limit at fast.
     - serious
     - The cause was the reference mirror: MN1's drain sat on VBP, 1 to 1.7 V above MN0's, and the 1u/8u NMOS gains 1.2 to 1.5% a volt. MN1 and MN2 are cascoded from a line at the mirror's own current density (doc/bias.md).
     - fullscale row at every corner: 25.498 to 25.513 uA at the four locked corners in CI and 25.501 to 25.513 uA at the eight crossed corners, array extracted (doc/runs.md), at least 0.75 uA from each limit.
   * - 2.3
     - At slow_hot the 255 to 0 step first rises 16 LSB above full scale for about 10 ns, and the 0 to 255 step dips below zero.
     - minor
     - The swing of the turning-off switch gate couples through the output switches' gate-drain overlap into IOUT (doc/notes, settling-glitch). No fix went in for it: one that cancels the charge costs IOUT capacitance and so settling margin. The latch's power-up capacitors (row 2.8) slow the gate edges, and the glitch fell to 3.2 to 6.6 LSB.
     - The settling bench prints glitch_rise_lsb and glitch_fall_lsb at every corner, with no limit.
   * - 2.4
     - A swap of two units between sections keeps the netlist and escapes LVS and the inl row.
     - serious
     - The planted layout fault puts one U1 unit on the U2 line (15 and 17 units); the layout script prints each section's centroid.
     - [[fault]] in signoff/brace_array.toml, caught by LVS; centroid report of make layout.
   * - 2.5
     - CI over its budget with the function run at 33 minutes a corner, the INL samples at 120 s and the 2 MS/s run at every corner.
     - serious
     - The 2 MS/s row runs at one corner with four periods; ten periods at every corner are a recorded run. The inl and testmode rows stay outside CI (row 2.10). The function bench integrates the clock edges at trtol=3 in place of 1, and the power bench at ngspice's default of 7, which took the function run from 27.7 to 30.1 minutes down to 17.6 to 21.7 minutes with the same levels (doc/notes, sim-function-time).
     - doc/cpu.md and the CI wall time of each landing.
   * - 2.6
     - An interlock switched in only while CLK is high never acts, so both switches could be off together for a few ns.
     - minor
     - The crossing comes from skewed edges: each gate falls through a strong NMOS and rises through a weak PMOS one inverter later.
     - The latch bench prints both_off_ns, the time both gates sit above 0.6 V below S: zero at the four locked and eight crossed corners and all four supply pairs.
   * - 2.7
     - Only the array is drawn, so Cpar on IOUT can't be checked on an extracted net.
     - minor
     - Cpar stays the schematic's estimate, printed by the settling deck.
     - The settling bench prints cpar_ff: IOUT's capacitance less the load's cmim and the comparator, at the reset state, where the junctions on IOUT are widest.
   * - 2.8
     - Power sequencing ran at typ only, with a 10 us ramp, and reached 0.451 LSB.
     - serious
     - Run at every corner, the output during a 10 us VDD ramp reached 0.44 to 0.56 LSB and the release kick 0.58 to 0.81 LSB, because the switch gates lagged VDD while the drivers were below threshold. Every latch now has 40 fF from GP to VDD and from GN to VSS (doc/notes, sequencing-gate-lag).
     - make sequencing at every corner with ramps of 10 us and 1 ms, VDD last with CLK stopped high, and four mismatch samples: every run under 0.5 LSB, the largest 0.323 LSB at fast (doc/runs.md, Power sequencing).
   * - 2.9
     - A DC sweep through the reset release can restart and leave the bistable dump flag set.
     - serious
     - No bench sweeps through the release any more. The fullscale and compliance benches take the operating point in reset and release it in time; the settling and alternating benches read each settled level at the end of a hold in their transient; the inl and testmode walks release it over 200 ns with the time step held short; every one of these benches prints the DUMP level where it measures.
     - fullscale at ff, 105 C, VDD 3.0 V, VDDL 1.08 V with wcs passives (the case of the review) read 25.509 uA with DUMP at 0.16 uV; dump_v and dump_max_v in every static bench.
   * - 2.10
     - Found in this step: with the fold-free latch, a DC sweep of the core still falls back to gmin stepping at most section flips and comes back with the dump flag set. Most of a flip's 520 Newton iterations go to the latch's 50 nA clamp nodes, and even 53 a flip over 255 flips is above 80 s a sample.
     - serious
     - No fix without several times the clamps' standing current. The benches walk the codes in time with a loose truncation tolerance, about 9 minutes a sample on the extracted array, outside CI (doc/notes, sim-dc-sweep-attempts and sim-walk-tolerance).
     - Three recorded attempts (doc/notes, sim-dc-sweep-attempts); make linearity, of which 64 walks are recorded (20 inl samples at fast and at slow_hot, 4 at slow, testmode's 20 at typ: doc/runs.md). The rows now run in CI by superposition (rows 3.1 and 3.2).
   * - 2.11
     - Found in this step: transients stop with 'timestep too small' at IREF once a time point fails, for example at the bias's reset logic 8 ns after the release in the walk on the extracted array, and at 13.2 us in the function bench without trtol=1.
     - serious
     - The walks, and the function and power benches since the function run at slow stopped 87 ns after the release in CI, hold the time step short through the release with PWL corners every 2 ns, for 200 ns after it (the walks' 60 ns left two slow samples and the crossed sf_cold walk stopped 79 ns after the release). The function bench also tightens the truncation tolerance to 3, where at ngspice's 7 its run at typ stopped at a code change; the power bench stopped at 3 and runs at 7 (doc/notes, sim-function-time).
     - Every transient row in CI; doc/notes, sim-walk-tolerance.
   * - 2.12
     - Found in this step: the drawn section lines carry 14 to 321 fF, 75 to 90% of it to the other lines, against an estimate of 15 to 29 fF, and VBP moves 1.5 to 1.9 mV on a full-scale step against 0.03 mV on the schematic.
     - minor
     - None needed for the rows: settling stays inside 500 ns on the extraction.
     - settling and alternating rows on the extracted array; doc/array.md.
   * - 2.13
     - Found in this step: the settling and alternating benches still took their final values from a DC sweep through the reset release, which at slow_hot restarted and set the dump flag, so the CI run failed the settling row.
     - serious
     - Both benches read each settled level at the end of a hold in their own transient, with the rest of its decaying tail added (row 12, doc/notes, sim-settling-release).
     - settling and alternating rows in CI; the crossed settling runs (doc/runs.md).
   * - 2.14
     - Found in this step: a junction gmin of 1e-11, set to get transients through the bias's reset logic, sent the operating point at sf_hot to source stepping, from which the bias lines drifted for microseconds and the crossed settling run read 2.3 us; a 1 uA limit on the DUMP pull-down, from IREF, left full scale drifting and stalled transients at IREF.
     - serious
     - Both taken out: the default gmin stands, and DUMP falls through its switch alone; the sequencing decks set a charge tolerance of 1e-16 in place of the gmin.
     - fullscale (iout_drift_ua printed) and settling rows; the crossed and sequencing runs (doc/runs.md).

Third step: the specification closed by superposition
-----------------------------------------------------

The third review measured the DC sweep of codes on the extracted core again (300 to 700 Newton iterations a code, with ideal gate drivers too) and moved the static transfer to superposition: each section's current into IOUT on and off, and the load's current, from slow ramps of IOUT, solved at every code. Rows 3.1 to 3.3 are its findings on that change; rows 3.4 and 3.5 belong to the drawn output stage and came with it. Rows 3.6 and 3.7 were found while building the superposition, row 3.8 while drawing the output stage, and row 3.9 after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - A nodeset does not release the dump flag. Every .dc starts cold with RST_N high and falls back to gmin stepping, which drops the nodeset, so the flag can come back set and both sweeps read zero.
     - serious
     - No .dc of the core. The static run (benches/static.sp) takes its operating point in reset, ramps IOUT there with every section held at the dump, releases the reset in time and ramps again with every section on, all in one transient. Its post fails by name when DUMP is above 0.5 V on the ramps after the release.
     - inl (80 runs) and testmode (20 runs) rows in CI, each run printing dump_max_v.
   * - 3.2
     - CPU: each .dc restarts from a cold operating point, so two sweeps cost 60 to 80 s a sample and CI 38 to 50 minutes.
     - serious
     - One operating point and one transient a sample, with one switching event, the release. Each ramp takes 10 ms, and the post refuses a run whose up and down readings with every section on are more than 0.001 LSB apart (0.00018 to 0.00051 LSB in the recorded runs).
     - doc/cpu.md, one sample at each corner and the CI wall time; ramp_split_lsb in every run.
   * - 3.3
     - The cross-check compares two decks whose mismatch draws do not line up, so it fails on bookkeeping instead of coupling.
     - serious
     - One netlist, brace_static, is generated from brace_core and brace_output by brace.static: brace_core's leaves in brace_core's order, with a meter in each section's leg, and tests/test_static.py holds it to the two line by line. The drawn output stage does not enter it, so the static benches keep the leaves' netlist with its meters. The static bench and the static walk instantiate it first and the load second, with every bench device after them. The walk prints each section's current at full scale against its on curve.
     - static_walk row (two samples at typ, section_error_lsb printed); the bridged-sections test bug made the row fail (doc/runs.md, Static walk).
   * - 3.4
     - Once brace_output is drawn, every deck that includes brace_core simulates its extraction, so a fault planted in the brace_switch, brace_latch or brace_clock schematic reaches only LVS, and the switch-length fault aimed at compliance stops moving its row.
     - serious
     - The compliance deck simulates brace_core's leaves through brace_static, as the static benches do; the extraction is C-only, so its DC is the same, and the switch-length fault in the switch's schematic still moves the row. The drawn stage has a planted layout fault of its own, one section's GP and GN risers swapped in layout/output.py.
     - [[fault]] entries in CI: switch_drawn_long (spec:compliance) in signoff/brace.toml and output_gates_swapped (lvs) in signoff/brace_output.toml.
   * - 3.5
     - The IOUT capacitance budget was already exceeded: the settling bench's estimate was 105.6 to 123.2 fF against the plan's 100 fF, and the new 100 fF for the output stage left out the load's 30 fF.
     - minor
     - The budget is restated from the measurement: at most 130 fF on IOUT besides the cmim and the comparator, with the load's body and wiring, because each 10 fF costs about 3.3 ns of settling at slow_hot. The settling deck prints it from the extractions of the output stage and the load.
     - iout_capacitance project row (settling.cpar_ff, at most 130 fF at every corner) in CI.
   * - 3.6
     - Found in this step: every section that moves kicks VBC and VBP, which settle in 2 to 3 us, more so at high VOUT. A walk read 400 ns after each move is up to 0.009 LSB off after a carry at typ, and a walk that turns one section a step was up to 0.019 LSB off near full scale after B3 moved.
     - minor
     - The static walk holds every code 8 us. The settling bench already takes its final values from 3 us holds with the rest of the tail added. The steps of about 0.05 LSB at the multiples of 16 in the walks' INL plot at fast are each sample's own section mismatch, not this tail: the superposition reads them too (doc/notes, sim-walk-tail).
     - static_walk row; settling row (hold_tail_lsb printed).
   * - 3.7
     - Found in this step: the static run's reset release, after time steps of half a millisecond, stopped with 'timestep too small' at IREF at slow, and a separate turn-off of the sections cost a third of the run.
     - serious
     - PWL corners every 10 ns for 300 ns after the release; the off ramps are taken in reset, where the gates sit where a section bit low puts them, and agreed with a turn-off by SEL within 0.5 pA summed over the 19 sections (doc/notes, sim-static-run).
     - inl and testmode rows with their 100 runs in CI.
   * - 3.8
     - Found in this step: on the first drawn output stage every edge of CLK moved VOUT by 0.8 to 1.0 LSB for about 100 ns, so the settling bench read 2,521 ns at typ. OPEN, which swings the full VDD, coupled 0.24 fF into GP and NLP of each latch, whose held level only a 50 nA follower holds, and S and the section lines followed GP. OPEN also kicked DUMP through the adjacent track.
     - serious
     - A Metal4 VDD plate under CGP's bottom plate, OPEN moved to Metal5 over a Metal4 VDD shield that also covers the bias tracks, in the latch and in the clock cell, with VDDL taking its place next to DUMP, and a Metal5 VDD strip between OPEN and CGP's plate. OPEN's coupling into GP and NLP fell from 0.24 to 0.078 fF a latch, and the settling bench read 359.8 ns at typ. At slow_hot the full-scale hold then still rose without settling, because the step kicked VSWL through the row's wiring: VSWL's cmim in brace_bias went from 1.35 to 5.4 pF. CI 15fad73 then failed settling at fast only (2,503 ns), where OPEN on Metal5 reached the IOUT bus with 0.6 fF: a second Metal5 VDD strip below OPEN took that to 0.003 fF (doc/notes, layout-output-open-kick).
     - settling, alternating_settle and iout_capacitance rows on the extractions in CI; CI 15fad73 failed the settling row at fast, and the tree after the second strip passed CI when it landed.
   * - 3.9
     - At slow under mismatch VDDL read present only near 1.08 V, so RST_N pulses often left the DAC at zero.
     - serious
     - MND and MNR widened, MNR twice MND (doc/notes, bias-vddl-sense).
     - reset rows in CI, 20 samples a corner.
