# Real-number model

The model in model/ describes the macro as a few equations in SystemVerilog, so that the logic can be verified around it in Icarus and long linearity records can be run far faster than on transistors. Its parameters are not typed in: at every corner the model bench simulates the blocks on the kit and writes them into a file that the model loads.

## Equations

Each of the 19 sections k sources its current I_k, taken with IOUT held at vref = 0.6 V, less the output conductance of its n_k units (n_k is 1, 2, 4, 8 for B0 to B3 and 16 for U1 to U15):

    I_out(V) = I_off + sum over sections on of [ I_k - n_k g_unit (V - vref) ]

The load is brace_load's resistor, whose value may bend with the voltage across it:

    R(V) = R_0 (1 + a_1 V + a_2 V^2)

The settled output is the level where the two currents agree, V = R(V) I_out(V), which the model solves by Newton's method from the linear answer. After a code change VOUT follows one exponential from its present level to that final level, with

    tau = C_out / (1/R(V) + G_on),    G_on = g_unit x (units on)

The latches are transparent while CLK is low and hold while it is high, as on silicon. A change of the latched bits reaches the switches latch_delay_ns later, and RST_N low dumps every section at once.

| File | Contents |
|---|---|
| model/brace_model.sv | package brace_model: parameters, the equations above, and the parameter file reader |
| model/brace_analog.sv | brace_analog: latches, switch delay and the output step, VOUT and IOUT as reals |
| model/brace_top.sv | brace_top: brace_logic (RTL or kit-cell netlist) around brace_analog; +model_parameters=FILE loads one corner's file, and without it the design values stand (100 nA a unit, 47 kOhm, ideal switches) |

The parameter file has one `name value` pair a line, in SI units apart from the delay in ns: current_0 to current_18 (SEL index order), off_current, vref, unit_conductance, r_load, r_linear, r_square, c_out and latch_delay_ns. A missing, unknown, repeated or unreadable entry stops the simulation with its name, so a half-written file never runs on defaults. tests/test_model.py checks the equations against closed forms and the reader against each of these faults.

## Model bench

The model row is a command bench (benches/model_bench.py) that lists brace_array, brace_switch, brace_clock, brace_latch, brace_bias and brace_load, so it simulates the same netlists as every other deck, with the array from its C-only extraction. At each corner it runs:

| Run | Circuit | What it gives |
|---|---|---|
| benches/model_sections.sp | brace_core with IOUT held by a meter, transient | I_off and each section alone at 0.6 V (400 ns a state, read as the mean of the last 100 ns); full scale at 0, 0.3, 0.6, 0.9 and 1.2 V, whose least-squares slope is the output conductance; the meter's charge on a 0.1 V step, the core's share of C_out; and the delay from the CLK falling edge to the current's midpoint, turning all sections off and then on, whose mean is latch_delay_ns |
| benches/model_load.sp | brace_load | R(V) fitted to a DC sweep of 0 to 28 uA, and the load's capacitance from its admittance at 1 MHz |
| benches/static.sp | brace_static (brace_core with a 0 V meter in each section's IOUT leg) and brace_load | the transistors' transfer without mismatch, by superposition: each section's current on and off and the load's current, read on slow ramps of the output, give VOUT at each code as the level where the load takes the sum of the sections' currents |
| benches/model_transfer.sv | brace_top model with the RTL | the model's settled VOUT at each code, clocked in at 1 MS/s and read four periods later |

The figure is the largest difference between the two transfers over the 256 codes, in LSB of the transistors' endpoint line. A gain error counts in full here, because nothing is fitted to the transistors' transfer. Superposition is exact in DC here, because the sections share nothing but IOUT, so one transient of about half a minute stands in for a walk of the 256 codes. The reset is released in time, as in every static bench, and the bench stops with an error where the dump flag is set in either transistor run. It also stops where the up and down ramps of the summed current with every section on are more than 0.001 LSB apart (ramp_split_lsb), the limit that the inl bench's post applies, because a larger split means that the ramp is too fast to read static currents from.

## Results

The typ and slow columns come from `signoff sim signoff/brace.toml model --corner typ,slow -j 2 --out build/model-static` (2026-12-21, the working tree of this change, array extracted, the other cells from their schematics). The fast column is from `make model-parameters` (the section and load runs alone), which this change leaves as it was, so it is kept from the earlier run.

| Figure | typ | slow | fast |
|---|---|---|---|
| transfer_error_lsb (limit 0.25) | 0.06264 at code 176 | 0.01955 at code 112 | not a row |
| transistors' full scale (V) | 1.198987 | 1.305722 | not run |
| transistors' LSB (mV) | 4.70191 | 5.12048 | not run |
| ramp split with every section on (LSB, at most 0.001) | 0.00042 | 0.00035 | not run |
| unit current, sum of the sections over 255 (nA) | 100.083 | 100.022 | 100.070 |
| full scale at 0.6 V less the sum of the single sections (LSB) | -0.173 | -0.100 | -0.088 |
| output resistance at full scale (MOhm) | 79.75 | 123.3 | 126.0 |
| R_0 (kOhm) | 47.002 | 51.202 | 41.920 |
| C_out (fF) | 1122.6 | 1226.0 | 1008.8 |
| tau = R_0 C_out (ns) | 52.76 | 62.78 | 42.29 |
| latch delay, off and on (ns) | 5.51 and 8.27 | 6.23 and 8.02 | 3.60 and 6.32 |

The two corners ran side by side, with other simulations on the machine, and the command took 7.2 minutes. Most of it is the section run (5.9 minutes at typ, 6.2 at slow). The static run took 31 s at typ and 38 s at slow, the load run under a second and the model in Icarus 11 to 12 s. The walk that the bench used before took 14.0 minutes at typ and 12.2 at slow when it was rerun for the comparison below, and 15.0 to 15.6 minutes a run of the whole bench in the CI runs on trees fde5804 and 13e41f5 (CPU time, The runs in CI).

To find where the change in transfer_error_lsb comes from, the old walk (benches/inl.sp, composed as the bench composed it) was rerun on the header and cells of the runs above, in build/model-walk (2026-12-21). Against the same model transfer it still gives 0.06275 LSB at code 183 at typ and 0.02140 LSB at code 111 at slow, so the whole change is on the transistors' side. The walk reads each code 400 ns after its move, while the bias is still settling from that move. At the first code of each group of 16, right after a carry into a unary section, the walk reads up to 0.009 LSB (typ) and 0.006 LSB (slow) above the static level. The excess decays over the following codes, and at the last code of each group the walk reads low, by 0.0004 LSB near code 0 up to 0.0044 LSB at full scale (typ, 0.0015 to 0.0070 LSB at slow). At typ, for example, the walk is 0.0079 LSB high at code 176, 0.0034 LSB high at 178 and 0.0008 LSB low at 183. VBP at the reading instant shows the same pattern, standing up to 10 uV (typ) above the codes around it after each move that switches several sections. The static run reads every section at a standstill, so it has no such tail. Its INL is 0.0002 LSB at both corners, against 0.012 (typ) and 0.011 (slow) from the walk, so nearly all of the walk's INL was this tail. Full scale is the last code of a group, so the walk read it 0.004 LSB (typ) and 0.007 LSB (slow) low.

At typ the worst code moves from 183, where the walk read low, to 176, where it read high, and the figure hardly changes (0.06275 to 0.06264 LSB). At slow the walk read 0.0025 LSB low at code 111, which added to the model's lead there, and the figure drops by 0.0019 LSB to 0.01955 at code 112.

At typ the model's transfer lies above the transistors' by up to 0.063 LSB at code 176 and 0.041 LSB at full scale. Two things make it up, both read from the runs above:

- The bow. The model's own INL is 0.037 LSB against the transistors' 0.0002 LSB at typ (0.026 against 0.0002 at slow). Its one output conductance is the slope of a line through full scale at 0 to 1.2 V, and the full-scale current falls mostly between 0 and 0.3 V and hardly above, so the line overstates the loss at the upper codes, where VOUT is high.
- Full scale. The single sections add up to more than full scale at 0.6 V (the superposition row of the table). Each state is read while the current is still falling back from the bias lines' kick: the mean over the last 100 ns of a unary section is about 0.4 nA above its level at the end of the state, which is still about 0.3 nA above the end of a geometric tail fitted to the readings 100 and 200 ns earlier. At typ the superposition figure is -0.173 LSB from the window means, -0.108 from the end levels and -0.063 with the fitted tails. A model built from the fitted tails was held against the walk that the bench used then and gave 0.065 LSB at code 254, so the early reading is not what limits the figure, and we keep the plain window mean. held_level refuses the full-scale states that follow a meter step, because they do not settle as one exponential.

## Yield from the model

`make model-yield` takes the parameters of the fast corner (`make model-parameters`, the section and load runs alone), measures the unit's sigma(I)/I with the Monte Carlo of 200 separate brace_unit instances on the kit (brace.sizing.unit_monte_carlo, the same run that tests/test_sizing.py checks against the sizing tool), and runs benches/model_yield.sv: 2,000 draws, each giving every unit its own normal error, each section the mean of its units' draws times its simulated current, and the settled VOUT at all 256 codes. benches/model_yield.py fits each draw's INL with brace.linearity and reports the fraction with |INL| at most 0.5 LSB, against the 99.9% that the sizing targets. The histogram is doc/plots/model_yield.png, drawn by doc/plots/model_yield.py from the run folder.

| make model-yield, 2026-12-21 | Figure |
|---|---|
| unit sigma(I)/I, Monte Carlo of 200 units at fast | 0.9974% (the sizing tool's figure 0.9992%) |
| draws, seed | 2,000, 20261221 |
| mean of the largest |INL| | 0.14345 LSB |
| 99.9th percentile, worst draw | 0.31166 LSB, 0.31730 LSB |
| draws with |INL| at most 0.5 LSB | 2,000 of 2,000 (100.00%) |

None of the 2,000 draws passed 0.5 LSB. That bounds the failing fraction below about 0.15% at 95% confidence, so the run supports the 99.9% target without proving it; the worst draw keeps 0.18 LSB in hand. The 20 transistor samples at fast (make linearity, 2026-12-20) gave a mean of 0.1419 LSB and a worst of 0.195 LSB, against the model's mean of 0.1435 LSB.

The draws cover the units' random mismatch only. Gradients across the array, the bias and switch mismatch and the extraction's wiring are not in them; the inl row's 20 samples on transistors carry those.
