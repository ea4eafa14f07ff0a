# BRACE datasheet

BRACE is an 8-bit segmented current-steering DAC macro on IHP SG13G2. It sets the current-limit and reference thresholds of a power-management chip. A 1 uA reference is mirrored into 255 unit sources of 100 nA, and the code steers 0 to 25.5 uA into an on-chip 47 kOhm rppd with 1 pF of cap_cmim across it. The chip therefore sees a threshold of 0 to 1.2 V at VOUT, 4.7 mV a step at the typical corner. There is no trim, and every error given here is untrimmed.

## Features

- 8 bits, segmented as 15 unary sections of 16 units (U1 to U15) and binary sections of 8, 4, 2 and 1 units (B3 to B0)
- PMOS cascoded unit sources sized by statistical saturation, with the source area set by the INL yield (doc/sizing.md)
- unit array drawn as a common centroid of four mirrored quadrants inside a ring of dummies, 167.0 um by 192.2 um (doc/array.md)
- complementary switch pair in each section that dumps the section's current to VSS while it is off
- analog supply of 3.0 to 3.6 V on sg13_hv devices, logic on a 1.08 to 1.32 V rail, -40 to 105 C
- 1 MS/s nominal and 2 MS/s rated, with a full-scale step settled to 0.5 LSB in at most 429.09 ns over the four corners
- 125.416 uW at the typical corner with the code alternating 0 and 255 at 1 MS/s
- test mode in which a tester reads 20 DC levels and rebuilds the whole transfer and its INL
- real-number model in SystemVerilog for chip-level simulation, with parameters from the transistor runs of each corner

## Block diagram

```
            VDDL                                  VDD
  CODE[7:0]   |                                    |
  TEST_EN  +--v-----------+  SEL[18:0]  +----------v--+  GP, GN x19  +--------------+
  RST_N -->| brace_logic  |------------>| brace_latch |------------->| brace_switch |--IOUT--+--> VOUT
  CLK ---->| registers,   |             | x19         |              | x19          |        |
     |     | decoder,     |             +--^-------^--+              +--^-----------+   brace_load
     |     | test mode    |                |       |                    | S[18:0]        47 kOhm rppd
     |     +--------------+         OPEN   |       | DUMP, VSWL, VBD    |                1 pF cmim
     +--> brace_clock ---------------------+       |                    |                  |
  IREF --> brace_bias -----------------------------+---- VBP, VBC --> brace_array         VSS
                                                                      255 units
```

brace_logic registers CODE and TEST_EN and decodes them into 19 section bits. Each bit goes to its own brace_latch, which shifts it to the VDD domain and drives the gates of its section's switch pair with a reduced swing (doc/latch.md). brace_clock shifts CLK for all 19 latches. brace_bias makes the source and cascode gate lines from IREF and holds every section in the dump until a reset has been seen with both supplies up (doc/bias.md).

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | | common ground |
| IREF | input | VDD | 1 uA sourced into the pin, which sits about 0.8 V above VSS |
| CLK | input | VDDL | sample clock, 1 MS/s nominal, 2 MS/s rated |
| RST_N | input | VDDL | asynchronous reset, active low. Every section dumps while it is low. After VDD comes up and after any loss of VDDL, hold it low for at least 1 us, starting at least 1 us after VDDL reaches 1.08 V. |
| CODE[7:0] | input | VDDL | input code, taken on the rising edge of CLK |
| TEST_EN | input | VDDL | test mode, taken on the rising edge of CLK. CODE[4:0] then selects one source. |
| VOUT | output | analog | the DAC current into the internal 47 kOhm and 1 pF |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDL | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 105 C |
| IREF, sourced into the pin | | 1 uA | |
| CLK rate | | 1 MS/s | 2 MS/s |
| External load on VOUT, as in the benches | | 50 fF | |

The specification's corners, which every row below is judged at:

| Corner | Process | VDD | VDDL | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| typ | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | -40 C | wcs |
| slow_hot | ss | 3.0 V | 1.08 V | 105 C | wcs |
| fast | ff | 3.6 V | 1.32 V | -40 C | bcs |

Eight crossed corners (sf, fs, ss and ff with the other ends of supply, temperature and passives) were run outside CI with each block's shortest bench, and every block met its row there (doc/runs.md, Crossed corners).

VOUT is the current into the internal rppd, so the threshold in volts moves with the resistor corner, while the current does not. Full scale read 1.1990 V at typ, 1.3057 V at slow, 1.3386 V at slow_hot and 1.0696 V at fast in the power-sequencing runs (doc/runs.md), while the fullscale row read 25.498 to 25.513 uA.

## Timing

CODE and TEST_EN are registered on the rising edge of CLK. The decoder has half a period to settle, and the 19 section bits are loaded on the next falling edge. The latches are transparent while CLK is low, so VOUT starts to move at the falling edge, half a period after the code was taken.

```
CLK        ____/-------------\_____________/-------------\______
CODE       ==X===== n ======================X==== n + 1 ========
               ^ n taken                        ^ n + 1 taken
VOUT       ======= n - 1 ==================X\__ n ______________
                                           ^ falling edge, n moves to the switches
```

| Figure | Value | Row and run |
|---|---|---|
| CLK falling to the switch gates crossing | at most 12.25 ns (slow_hot, VDD 3.0 V, VDDL 1.08 V) | latch_delay, release |
| CLK falling to VOUT within 0.5 LSB of a full-scale step | at most 429.09 ns (slow_hot) | settling, CI |
| the same, with the code alternating 0 and 255 at 2 MS/s | at most 429.09 ns (slow_hot) | alternating_settle, CI |
| glitch against the step's direction | 5.77 to 8.69 LSB on the rising step and 2.50 to 4.19 LSB on the falling one, over the four corners | settling bench, run 'settling, drawn' (printed, no limit) |
| slack of the placed and routed logic at a 10 ns clock, ports constrained as below | setup 1.0605 ns (slow Liberty), hold 0.2380 ns (fast Liberty) | flow_setup, flow_hold, make flow |

A code is therefore settled before the next falling edge at 2 MS/s.

The placed and routed logic is timed at a 10 ns clock, far above the sample rate, with the ports constrained as registers of the chip's logic on the same clock. CODE, TEST_EN and RST_N may arrive up to 3 ns after the clock reaches our registers and may change right at that edge, and 2 ns of SEL's half period is left for the wires to the latches and their setup. Cells and nets are derated by 5% either way (doc/flow.md, Constraints). At 1 or 2 MS/s the setup margin is far larger than the slack above, while the hold slack does not depend on the rate. On transistors the benches change CODE and TEST_EN 300 ns ahead of the rising edge, through kit buffers with 1 ns edges, and no shorter setup has been run on the transistor netlist. CLK may be stopped high, because the latches then hold their gates through a keeper (doc/latch.md, How it works).

## Power-up and reset

RST_N clears both registers of the logic at once, without a clock, and every section dumps while it is low. The bias also holds a dump flag that comes up set at power-up, whichever supply rises first, and is set again whenever VDDL is lost. Only RST_N low with VDDL present clears it. RST_N must therefore be pulsed low with VDDL present after VDD comes up and after any loss of VDDL, or the DAC stays at zero. Hold RST_N low for at least 1 us, starting at least 1 us after VDDL reaches 1.08 V. VDDL is read present once it rises through 0.59 to 0.82 V and missing once it falls through 0.47 to 0.71 V, the spread over every corner of the reset runs and their mismatch samples (doc/bias.md, Dump flag), so at its 1.08 V minimum it is read present with at least 0.25 V to spare.

RST_N is asserted asynchronously, but its release is timed like the data (recovery and removal at every register), so the chip must release it from a register on CLK. A release at an arbitrary time leaves the first edge after it unchecked.

The reset runs pulse RST_N low for 1 us. With VDD first the pulse comes 1.8 us after a 0.2 us rise of VDDL has reached 1.08 V, and again 1 us after VDDL, having fallen to 0.3 V, has risen back through 1.08 V at 0.1 V/us. With VDDL first it comes 3 us after VDD is up. They run at the four corners with 20 mismatch samples each (the reset rows, doc/bias.md, Dump flag). Every pulse cleared the flag. Inside the bias the flag cleared 124 to 161 ns after RST_N fell, and VDDL was read present 10 to 49 ns before it reached 1.08 V, over those runs, the crossed corners and 20 samples at ff_hot_low_wcs and ss_cold_high (run 'reset'), so both conditions leave margin. Shorter or earlier pulses have not been run. The whole-circuit benches start in reset, with both supplies up, and release RST_N at 0.3 us. In the power-sequencing runs, which pulse RST_N for 2 us and were made before the VDDL sense was resized, VOUT stayed at or under 0.323 LSB before the first code at every corner, with VDD ramps of 10 us and 1 ms, with either supply first, and with VDD last and CLK stopped high (doc/runs.md, Power sequencing).

## Test mode and tester procedure

With TEST_EN high, CODE[4:0] turns on one source alone and every other section dumps. CODE[7:5] is ignored.

| CODE[4:0] | Sources on |
|---|---|
| 0 | none |
| 1 to 15 | U1 to U15 alone, 16 units each |
| 16 to 19 | B0 to B3 alone, 1, 2, 4 and 8 units |
| 20 to 31 | none |

The tester takes 20 DC readings of VOUT:

1. Pulse RST_N low with both supplies up, set TEST_EN high, and clock CODE[4:0] = 0 in. Read VOUT with every source off.
2. For each of CODE[4:0] = 1 to 19, clock the code in and read VOUT with that source alone.
3. Let VOUT settle fully before each reading. After full scale in particular, the all-off reading must wait for the tail of the 255 LSB fall, because every step is taken from it. The testmode walk (runs/brace-long.toml) read each state 400 ns after it was set and the all-off state 2 us after full scale, since 400 ns after full scale VOUT still sat 0.21 LSB above code 0 (doc/notes, sim-testmode-walk).

Each source's step is its reading less the all-off reading. Code k is rebuilt as the all-off reading plus the steps of U1 to U(k >> 4) and of the binary sections set in k & 15. For example, code 129 (1000 0001) is the all-off reading plus the steps of U1 to U8 and B0, and code 255 is the all-off reading plus all 19 steps.

INL comes from an endpoint fit of the 256 rebuilt levels. The line runs through codes 0 and 255, the LSB is their difference over 255, and INL at code k is the distance of code k from the line in LSB. brace.testmode.rebuild_levels and brace.testmode.rebuild_inl do exactly this, with brace.linearity.endpoint_fit for the fit (doc/measurements.md).

### Worked example

Sample 13 of the static run at typ, which had the largest rebuild error of its 20 samples, gives the following test-mode levels (VOUT in mV, rows 256 to 275 of build/runs/static-typ-slow/spec/inl/typ_sample_13/static_levels.txt). The bench does not step through them as a tester would. Each is the settled level of its state, solved from the same section curves as the codes (doc/measurements.md, Static transfer by superposition).

| Reading | VOUT (mV) | Step (mV) |
|---|---|---|
| all off | 0.0007 | |
| U1 | 77.0966 | 77.0959 |
| U2 | 76.9745 | 76.9738 |
| U3 | 76.7285 | 76.7278 |
| U4 | 76.8974 | 76.8967 |
| U5 | 76.8935 | 76.8929 |
| U6 | 77.1028 | 77.1022 |
| U7 | 77.0655 | 77.0649 |
| U8 | 77.0710 | 77.0704 |
| U9 to U15 | 76.5102 to 77.2037 | 76.5096 to 77.2030 |
| B0 | 4.8160 | 4.8154 |
| B1 | 9.6252 | 9.6246 |
| B2 | 19.2470 | 19.2464 |
| B3 | 38.2824 | 38.2818 |

Code 129 rebuilds to 0.0007 + 615.8246 (U1 to U8) + 4.8154 (B0) = 620.6406 mV, summed before rounding. Code 255, the all-off reading plus all 19 steps, rebuilds to 1226.3123 mV, so the LSB is 4.8091 mV and the line passes code 129 at 620.3701 mV. INL at code 129 is then (620.6406 - 620.3701) / 4.8091 = +0.05625 LSB. The static transfer of the same sample (rows 0 to 255 of the same file) is 620.6405 mV at code 129 and 1226.3144 mV at code 255, an INL of +0.05602 LSB at code 129 in its own fit. Each fit takes out the gain of its curve, so the 0.0021 mV between the two full scales does not enter. Over all 256 codes the two INL curves differ by at most 0.00025 LSB (at code 144), against the row's 0.3 LSB. The figures above come from that file through brace.testmode and brace.linearity.

Both transfers come from the same DC curves, so what separates them is the bend of the load and the dependence of the sections' currents on the output voltage. A source alone is read near 77 mV, while at a code it works into that code's level. The testmode walk, which read each code and each source's state 400 ns after the move, gave 0.01841 LSB on its worst sample (sample 14, build/runs/linearity-testmode, 2026-12-20). At that instant the bias lines were still settling from the move (doc/model.md, Results), so the static figure holds for settled readings, which is why step 3 asks for them.

The static bench holds the section bits itself and takes the test states from the sections' curves, and the testmode walk drove the bits from a decoder in the bench, so neither runs brace_logic. The logic's test-mode decoding is covered by the function row, which runs test codes 1, 16, 19 and 25 through the logic on kit cells, and by the logic_bench row, which runs all 32 test-mode states on the RTL and on the kit-cell netlist around the model and checks SEL and the output in each (doc/logic.md, Logic bench).

## Model for chip-level simulation

model/brace_top.sv is a real-number model of the macro in SystemVerilog, for running the chip's logic and the DAC together in Icarus. It has the macro's CLK, RST_N, CODE[7:0] and TEST_EN ports and gives VOUT in volts and IOUT, the current into the internal load, in amperes, both as `real`. Inside it is brace_logic as it is built, as RTL or as the kit-cell netlist, around an analog part that follows the equations of doc/model.md. Each section sources its simulated current less its units' output conductance, the load is the rppd with its bend, and VOUT moves along one exponential after every change of the switches. The latches are transparent while CLK is low and pass a change to the switches one latch delay later, as on silicon, and RST_N low dumps every section.

The package must be compiled first, then the logic, the analog part and brace_top (a glob of model/*.sv puts them in the wrong order). The project's benches use Icarus 13 with -g2012:

```
iverilog -g2012 -o chip.vvp model/brace_model.sv rtl/brace_logic.sv \
  model/brace_analog.sv model/brace_top.sv CHIP_SOURCES
vvp -n chip.vvp +model_parameters=FILE
```

For the logic at gate level, build/logic/brace_logic.v (`make logic`) takes the place of rtl/brace_logic.sv, followed by sg13g2_stdcell.v and sg13g2_udp.v from the kit's sg13g2_stdcell/verilog folder. Icarus 12 leaves the kit's flip-flops unknown (doc/notes, logic-icarus). The chip's reset must give RST_N a real falling edge, for example from unknown to 0, because a variable declared with an initial 0 never has one and SEL then stays unknown until the first clock.

`+model_parameters=FILE` loads one corner. FILE has one `name value` pair a line (doc/model.md), and a missing, unknown, repeated or unreadable entry stops the run at time 0 with its name. Without the plusarg the model runs on design values (100 nA a unit, 47 kOhm, 10 ns of latch delay), which is enough to check the logic but not the levels. The model bench writes each corner's file as model_parameters.txt in its run folder, and `signoff sim runs/brace-long.toml model_parameters --corner CORNER --out FOLDER` writes it alone into FOLDER/spec/model_parameters/CORNER, from the section and load runs on the kit (about 6 minutes of one core).

VOUT and IOUT are stepped every nanosecond. A chip simulation that only reads settled levels can set `defparam INSTANCE.analog.TICK_NS = 10.0`, as the project's benches do. Each step is computed from the time since the switches moved, so the levels stay the same to the last digit while the model's part of the run takes about a fifth of the time (doc/notes, model-icarus).

The model's parameters from its bench (typ and slow, build/model-static) and from `make model-parameters` (fast), all on 2026-12-21 with the array extracted:

| Parameter | typ | slow | fast |
|---|---|---|---|
| Unit current, sum of the 19 section currents at 0.6 V over 255 (nA) | 100.083 | 100.022 | 100.070 |
| Full scale less the off current and the sum of the sections, at 0.6 V (LSB) | -0.173 | -0.100 | -0.088 |
| Output resistance at full scale (MOhm) | 79.75 | 123.3 | 126.0 |
| Load R_0 (kOhm) | 47.002 | 51.202 | 41.920 |
| C_out, load and core (fF) | 1122.6 | 1226.0 | 1008.8 |
| R_0 C_out (ns) | 52.76 | 62.78 | 42.29 |
| Latch delay, mean of turning off and on (ns) | 6.89 | 7.12 | 4.96 (3.60 off, 6.32 on) |
| Transfer against the transistors' static transfer (model row, LSB) | 0.06264 at code 176 | 0.01955 at code 112 | not run |

The model covers the static transfer without mismatch, to within the model row's figure of the transistors at the same corner, the first-order step, the latch timing, reset and test mode. Several things are not in it. The glitch against the step's direction (up to 8.69 LSB, Timing) and the bias lines' kick and drift after a step are missing, so its settling time is not the settling row's figure. It has no supply, IREF or power pins and no power-up dump flag, so a chip simulation with it can't show a missing RST_N pulse after power-up or a loss of VDDL. Mismatch enters only through the yield bench below, which draws the units' errors itself. One file holds one corner, at that corner's supplies and temperature.

## Plots

Each plot is a generated file, drawn from a run folder by the script named with it. `make plots` redraws them (mk/datasheet.mk).

![The unit array: Activ, GatPoly and Metal1 to Metal4](array.png)

The unit array as drawn, from build/layout/brace_array.gds by layout/picture.py (`make layout-picture`).

![INL and DNL over the 256 codes, 20 mismatch samples at fast](plots/inl_dnl_fast.png)

INL and DNL of the static transfer of the 20 mismatch samples at fast, the worst corner by INL, drawn by doc/plots/inl_dnl.py from build/runs/static-fast-slow_hot (`signoff sim signoff/brace.toml inl --corner fast,slow_hot --samples 20 -j 5 --out build/runs/static-fast-slow_hot`, 2026-12-21, working tree on 5178699, array extracted). The script reruns the static bench's post script on each sample's table and refuses a sample whose figures do not read exactly as the run printed them, or that the post script refuses itself (a set dump flag, or up and down ramps more than 0.001 LSB apart). The worst sample is 19, at 0.19253 LSB at code 108. The walk in time of the same seeds (build/runs/linearity-fast-slow_hot, 2026-12-20) also had sample 19 worst, at 0.19499 LSB. `make datasheet-inl` runs the 20 samples at fast alone into build/datasheet/inl, which is where `make plot-inl` looks.

![Full-scale steps at slow_hot](plots/settling_slow_hot.png)

The full-scale steps 0 to 255 and 255 to 0 at slow_hot, drawn by doc/plots/settling.py from build/datasheet/settling (`signoff sim signoff/brace.toml settling --corner slow_hot --out build/datasheet/settling`, 2026-12-21, working tree on f08ff15, array extracted). The run read 412.96 ns rising, 429.09 ns falling and glitches of 3.248 and 3.722 LSB, the same as the CI runs. The script reruns the settling bench's post script and checks its figures against the run's.

![Full-scale current against the IOUT voltage at slow](plots/compliance_slow.png)

Full-scale current against the IOUT voltage from 0 to 1.2 V at slow, drawn by doc/plots/compliance.py from build/datasheet/compliance (`make datasheet-compliance`, 2026-12-21, working tree on f08ff15, array extracted). The compliance deck holds IOUT with a meter that ramps it up and back down over 2.8 us each way and writes the meter's current. The rising slope reads about 0.45 LSB below the average of the two and the falling slope as much above it, because the ramp charges and then discharges the output's capacitance. The average takes that out. It is highest at 0 V and spans 0.072528 LSB over the range, the fs_shift_lsb that the run printed and the same as CI. Full scale was 25.496 uA at 1.2 V. The script rebuilds the figure from the table and stops if it differs from the printed one by more than 1e-5 LSB, or if the dump flag was set.

![Histogram of the model's largest |INL| over 2,000 mismatch draws at fast](plots/model_yield.png)

The model's INL yield at fast, drawn by doc/plots/model_yield.py from build/runs/model-yield (`make model-yield`, 2026-12-21). The unit's sigma(I)/I was 0.9974%, from the Monte Carlo of 200 brace_unit instances at fast (the sizing tool gives 0.9992%). Each of the 2,000 draws (seed 20261221) gives every unit its own error and reads the settled VOUT at all 256 codes. The largest |INL| averaged 0.14345 LSB, its 99.9th percentile was 0.31166 LSB and the worst draw 0.31730 LSB, so 100.00% of the draws were within 0.5 LSB. With none of 2,000 draws beyond 0.5 LSB the yield is above about 99.85% at 95% confidence. The draws therefore support the sizing's 99.9% target but do not prove it. The 20 mismatch samples on transistors at fast (`make linearity`, 2026-12-20) averaged 0.1419 LSB with a worst of 0.195 LSB, and 87.6% of the model's draws are at or below that worst. The static transfer of the same seeds (build/runs/static-fast-slow_hot) averaged 0.1407 LSB with a worst of 0.193 LSB, and the share of draws at or below that has not been recomputed. The draws hold the units' random mismatch only. Gradients, bias and switch mismatch and the wiring of the extraction are in the transistor samples alone.

## Results against the specification

The runs behind the figures:

| Run | Command | Date | Tree |
|---|---|---|---|
| CI | whole run of .ci/run on a clean clone (`signoff run signoff/brace.toml`), SIGNOFF OPEN | 2026-12-20 | af748fc, and again on c2335aa with the same figures in every row |
| CI, with the model, logic and flow rows | whole run of .ci/run on a clean clone, SIGNOFF OPEN, every row but inl and testmode met, all four planted faults caught | 2026-12-21 | fde5804 and 13e41f5, with the same figures in every row; every row that the earlier runs had read the same |
| CI, with the static rows | whole run of .ci/run on a clean clone, SIGNOFF PASS for both configurations, every row met, all four planted faults caught, 48.9 minutes | 2026-12-21 | 677ec46 |
| release | `make views`, `signoff run signoff/brace_array.toml --release` and `signoff run signoff/brace.toml --release` on a clean clone, SIGNOFF PASS for both, exit 0, every row met, all four planted faults caught; every figure the same as in the CI run on 677ec46 but the latch delays, whose bench now steps at most 1 ns (doc/notes, sim-latch-step) | 2026-12-21 | e5dfcd1 |
| linearity | `signoff sim runs/brace-long.toml inl --corner fast,slow_hot -j 3 --out build/runs/linearity-fast-slow_hot`, a part of what `make linearity` runs | 2026-12-20 | f545a18 |
| linearity, slow | `signoff sim runs/brace-long.toml inl --corner slow -j 2 --out build/runs/linearity-slow`, stopped after samples 1, 2, 5 and 6 had ended | 2026-12-20 | f545a18 |
| linearity, testmode | `signoff sim runs/brace-long.toml testmode --corner typ -j 3 --out build/runs/linearity-testmode` | 2026-12-20 | f545a18 |
| static, fast and slow_hot | `signoff sim signoff/brace.toml inl --corner fast,slow_hot --samples 20 -j 5 --out build/runs/static-fast-slow_hot` | 2026-12-21 | working tree on 5178699 |
| static, typ and slow | `signoff sim signoff/brace.toml inl --corner typ,slow --samples 20 -j 5 --out build/runs/static-typ-slow` | 2026-12-21 | working tree on 5178699 |
| model, static | `signoff sim signoff/brace.toml model --corner typ,slow -j 2 --out build/model-static` | 2026-12-21 | working tree of the static bench (doc/model.md, Results) |
| model | `signoff sim` of the model bench at typ and at slow, from a copy of signoff/brace.toml with the bench (build/model-scratch/typ and build/model-scratch/slow), against the walk | 2026-12-21 | working tree on f08ff15 |
| logic | `signoff sim` of the logic bench, from a copy of signoff/brace.toml with the bench (build/logic-scratch/run) | 2026-12-21 | working tree on f08ff15 |
| flow | `make flow` (build/flow), and `signoff sim` of the flow bench from a copy of signoff/brace.toml with the same figures | 2026-12-21 | working tree on f08ff15 |
| model yield | `make model-yield` (build/runs/model-parameters and build/runs/model-yield) | 2026-12-21 | working tree on f08ff15 |
| settling, drawn | `signoff sim signoff/brace.toml settling --corner typ,slow,slow_hot,fast -j 4 --out build/runs/settling-glitch`, with the output stage and the load extracted | 2026-12-22 | working tree of 9f4b078 |
| reset | `signoff sim signoff/brace.toml reset --corner typ,slow,slow_hot,fast -j 8`, and the crossed corners with `runs/brace-crossed.toml` (doc/bias.md, Dump flag) | 2026-12-22 | working tree of 9f4b078 |

The model, logic and flow benches were added to signoff/brace.toml after the two CI runs of 2026-12-20. The CI runs on fde5804 and 13e41f5 gave exactly the figures of the model, logic and flow runs above: 0.06275 and 0.02140 LSB for the model against the walk, 0 and 0 for the logic, and 0 violations with 1.0605 ns and 0.2380 ns for the flow. The model row now compares with the static transfer, and the inl and testmode rows moved into signoff/brace.toml on the static bench. The CI run on 677ec46 read every one of their figures as the two static runs and the model, static run above did, sample for sample, and the other rows as the earlier CI runs.

The linearity runs are the walks in time, kept as recorded history and for comparison. Their benches are now inl_walk and testmode_walk in runs/brace-long.toml (`make linearity`).

The figures come from four kinds of netlist:

| Source | What is simulated | Rows and figures |
|---|---|---|
| Array extracted | the runs named in the tables below, all made before the output stage and the load were drawn: transistors, with the unit array from the C-only extraction of its layout and every other analog block from its schematic (latch_delay's row: the schematic alone) | every figure in the tables below |
| Extracted | since CI 15fad73: transistors, with the unit array, the output stage and the load from the C-only extractions of their drawn layouts, and brace_bias from its schematic. Every deck that includes brace_core is of this kind. | function_typ, function, fullscale, settling, iout_capacitance, power, alternating_settle, latch_delay (the latch bench holds the extracted brace_output), the load's and the output stage's own rows |
| Leaves | since CI 15fad73: transistors, brace_static: brace_core's leaves with a 0 V meter in each section's leg, the array and the load extracted, the clock, latches, switches and bias from their schematics. The extractions are C-only, so the DC is the drawn blocks'. | inl, testmode, static_walk, compliance, the transistor side of the model row |
| Model | model/brace_top.sv in Icarus | the model side of the model row, the yield histogram, and the expected outputs of the logic rows |
| Logic | brace_logic as RTL and as its netlist of the kit's standard cells. The function and power rows also run the kit-cell netlist on transistors. The flow rows time the placed and routed block with the kit's slow and fast Liberty and the flow's own RC extraction. | logic_bench, logic_reset, flow_route, flow_setup, flow_hold |

The signoff tables print the rows with extracted blocks as met "on the schematic", since brace_bias is not drawn, and the run logs list the schematic blocks, which never include brace_array, brace_output or brace_load. The power-sequencing runs and the INL, settling and compliance plots below were made before the output stage and the load were drawn, on the array extracted and every other block from its schematic.

| Row | Limit | typ | slow | slow_hot | fast | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|
| function_typ | at most 0.5 LSB, typ | 0.0622 LSB | | | | logic on kit cells, array extracted | CI | met |
| function | at most 0.5 LSB | 0.0622 LSB | 0.0593 LSB | 0.0759 LSB | 0.0509 LSB | logic on kit cells, array extracted | CI | met |
| inl | at most 1.0 LSB, 20 samples | 0.18542 LSB, 20 samples | 0.18816 LSB, 20 samples | 0.17924 LSB, 20 samples | 0.19253 LSB, 20 samples | array extracted | both static runs | met |
| inl_stretch | at most 0.5 LSB, 20 samples | as inl | as inl | as inl | as inl | array extracted | as inl | stretch, gates nothing |
| fullscale | 24.735 to 26.265 uA | 25.507 uA | 25.498 uA | 25.501 uA | 25.513 uA | array extracted | CI | met |
| compliance | at most 0.25 LSB, slow | | 0.072528 LSB | | | array extracted | CI | met |
| settling | at most 500 ns | 349.50 ns | 425.33 ns | 429.09 ns | 282.27 ns | array extracted | CI | met |
| power | at most 220 uW, typ | 125.416 uW | | | | logic on kit cells, array extracted | CI | met |
| testmode | at most 0.3 LSB, 20 samples at typ | 0.00025 LSB, worst of 20 | | | | array extracted, section bits held by the bench | static, typ and slow | met |
| model | at most 0.25 LSB, typ and slow | 0.06264 LSB (code 176) | 0.01955 LSB (code 112) | | | model against the transistors' static transfer, array extracted | model, static | met |
| logic_bench | 0 failures | 0 of 1701 checks on the RTL, 0 of 1701 on the kit-cell netlist | | | | RTL and kit-cell netlist around the model | logic | met |
| logic_reset | 0 unknown outputs | 0 on the RTL, 0 on the kit-cell netlist | | | | as logic_bench | logic | met |
| flow_route | 0 violations | 0 | | | | placed and routed logic | flow | met |
| flow_setup | slack at least 0 ns | 1.0605 ns at the slow Liberty (1.6137 ns at the fast) | | | | placed and routed logic | flow | met |
| flow_hold | slack at least 0 ns | 0.2380 ns at the fast Liberty (0.6157 ns at the slow) | | | | placed and routed logic | flow | met |
| latch_delay (project row) | at most 20 ns, VDD 3.0 and 3.6 V with VDDL 1.08 and 1.32 V | 6.17 to 8.23 ns | 5.71 to 8.22 ns | 9.02 to 12.25 ns | 4.30 to 5.54 ns | schematic | release | met |
| alternating_settle (project row) | at most 500 ns, 0 and 255 alternating at 2 MS/s, slow_hot | | | 429.09 ns | | array extracted | CI | met |

The logic and flow rows have no analog corner, and signoff lists them under typ. The flow's slacks are the worst of two OpenROAD sessions, one with the kit's slow Liberty (1.08 V, 125 C) and one with its fast Liberty (1.32 V, -40 C). The worst setup path is the release of RST_N at a SEL register and the worst hold path its removal at a CODE register (doc/flow.md, Results).

The model row compares the model's settled VOUT at every code with the transistors' static transfer at the same corner, without mismatch, in LSB of the transistors' endpoint line, so a gain error counts in full. The model lies above the transistors by up to 0.063 LSB at typ (code 176). Its own bow and a full scale taken from section currents read while the bias lines still settle make up most of it (doc/model.md, Results). Against the walk of the 256 codes that the row used before, the same model read 0.06275 LSB at code 183 at typ and 0.02140 LSB at code 111 at slow.

The inl and testmode figures come from the static transfer by superposition, one static run a sample (doc/measurements.md, Static transfer by superposition). Sample 19 was the worst at every corner, at 0.18542 LSB at typ, 0.18816 LSB at slow, 0.17924 LSB at slow_hot and 0.19253 LSB at fast. The means over the 20 samples were 0.1238, 0.1355, 0.1114 and 0.1407 LSB, and the worst DNL was 0.1356, 0.1427, 0.1257 and 0.1472 LSB, each in sample 10. The up and down ramps with every section on were at most 0.00022 LSB apart at typ, slow and slow_hot and 0.00051 LSB at fast, against the 0.001 LSB that the post allows, and DUMP read 0.0000 V in every sample. The rebuild error was 0.00018 to 0.00025 LSB at typ (0.00025 in samples 13, 17 and 20, sample 13 the largest before rounding). The testmode row runs the same deck with the same seeds at typ, so its figure is the inl run's rebuild_error_lsb there.

The walks in time are kept for comparison (doc/runs.md, INL and test-mode rebuild). They read 0.19499 LSB at fast and 0.17982 LSB at slow_hot (sample 19 at both), 0.17253 LSB over 4 samples at slow, and a direct INL of 0.06326 to 0.18766 LSB over the testmode walk's 20 samples at typ, where the static run reads 0.06483 to 0.18542 LSB. Sample by sample, the static figures differ from the walk's by -0.012 to +0.006 LSB at fast and -0.015 to +0.007 LSB at slow_hot. The walk read each code 400 ns after its move, while the bias lines still settled, and without mismatch that tail is nearly all of the walk's INL (0.012 LSB at typ against 0.0002 LSB from the static transfer, doc/model.md, Results). The eight crossed corners were walked without mismatch, at 0.010 to 0.033 LSB, and have not been run on the static bench.

A project row, static_walk, holds the superposition against a walk of the 256 codes in time on the same netlist and mismatch sample, code by code, with a limit of 0.01 LSB on two samples at typ. The walk turns one section a step and holds each code 8 us, until the bias lines have settled. In the CI run on 677ec46 the two agreed within 0.00117 LSB (sample 1, at code 245) and 0.00078 LSB (sample 2), and each section's current at full scale matched its on curve within 0.00101 LSB. With a 100 MOhm bridge planted between two sections (tests/faults/sections_bridged.patch on a copy) the row read 0.199 LSB and failed (doc/runs.md, Static walk).

### Open rows

signoff/pending lists no row, and the release check on a clean clone of e5dfcd1 ended SIGNOFF PASS for both configurations (the release run above; README, Release). The inl and testmode rows stood there until the static bench came in, because they had no bench in CI. A DC sweep through the latches was out of reach after three recorded attempts (doc/notes, sim-dc-sweep-attempts), and the walk in time takes 10 to 17 minutes a sample on the extracted array, about 17 core-hours for the inl row's 80 samples. The static bench took 40 to 80 s of wall time a sample in the static runs, with five samples at a time, so both rows now run in CI. Both are met at every corner and in every sample of those runs, the inl row at 0.19253 LSB at worst against its 1.0 LSB (and the stretch goal's 0.5 LSB), and the testmode row at 0.00025 LSB against its 0.3 LSB.

The model's yield figures support the sizing's INL target at fast with 2,000 draws of the units' mismatch, but they are not the inl row, which wants 20 transistor samples at each of four corners.

## Rebuilding the plots

| Command | What it does |
|---|---|
| `make plots` | redraws every plot in doc/plots from its run folder, and fails naming the target that makes a missing folder |
| `make datasheet-runs` | runs the inl bench's 20 samples at fast (`make datasheet-inl`), the settling bench at slow_hot and the compliance bench at slow into build/datasheet, about a minute a sample, 5 minutes and 1 minute on one core each |
| `make model-yield` | runs the model's parameters at fast, the unit's Monte Carlo and the 2,000 draws into build/runs, and draws the histogram |
| `make plot-inl LINEARITY_RUN=build/runs/static-fast-slow_hot` | draws the INL plot from another run of the inl bench that holds the 20 samples at fast |

A plot script exits non-zero, with the reason, on a missing folder or table, a table that the bench's post script refuses, a set dump flag, or figures that do not read as the run printed them, so it never draws a plot from data that the run did not give.
