# brace_logic

brace_logic turns the 8-bit code into the 19 section bits that the latches pass to the switches. It is written in SystemVerilog (rtl/brace_logic.sv), synthesised by Yosys to the kit's standard cells with the typical Liberty, and converted to a SPICE subcircuit so that brace_top can run it on transistors.

## Operation

CODE and TEST_EN are taken on the rising edge of CLK. The decoder then has half a period before the falling edge loads SEL, and SEL moves only on that edge. The latches are transparent while CLK is low, so the output follows a code half a period after it was registered. RST_N clears both registers at once, without a clock, and every section dumps.

In normal operation each unary section U1 to U15 is on when CODE[7:4] is at least its index, and B0 to B3 follow CODE[3:0] directly. For code 129 (1000 0001), for example, U1 to U8 and B0 are on.

| Port | Direction | Function |
|---|---|---|
| CLK | input | sample clock |
| RST_N | input | asynchronous reset, active low |
| CODE[7:0] | input | code, taken on the rising edge |
| TEST_EN | input | test mode, taken on the rising edge |
| SEL[18:0] | output | section bits, loaded on the falling edge |

| SEL bit | Section | Weight (units) | Test-mode code |
|---|---|---|---|
| SEL[0] to SEL[3] | B0 to B3 | 1, 2, 4, 8 | 16 to 19 |
| SEL[4] to SEL[18] | U1 to U15 | 16 each | 1 to 15 |

| Register | Clock | Reset value |
|---|---|---|
| code_q[7:0], test_q | CLK rising | 0 |
| SEL[18:0] | CLK falling | 0 (all sections dump) |

## Test mode

With TEST_EN high, CODE[4:0] selects one section alone, as listed above. Code 0 and codes 20 to 31 turn every section off, and CODE[7:5] is ignored. The tester reads VOUT with every section off and with each of the 19 sections alone, and brace.testmode rebuilds the transfer from those 20 readings.

## Decoder and dummy path

The thermometer decoder has two levels. The first level turns each pair of MSBs into thresholds (CODE[7:6] >= 1, 2, 3 and the same for CODE[5:4]), and the second combines them, since CODE[7:4] >= 4m + n when the upper pair is above m, or at m with the lower pair at n or above. Each gate of both levels is the same function, y = a | (b & c), held in its own module (brace_decode_gate). The four LSBs go through two of these gates with their other inputs tied, so every section bit sees two decode gates and one select gate (brace_select_gate, the test-mode multiplexer) between the two registers.

After mapping, every gate of the decoder is an a21o and every select gate a mux2. tests/test_logic.py checks on the synthesised netlist that the normal-mode path of each of the 19 bits is a21o, a21o, mux2. The SEL register lines the bits up at the falling edge in any case, so the dummy path mainly keeps the setup slack the same for every bit.

Yosys maps the falling-edge register to the kit's rising-edge flip-flop (sg13g2_dfrbpq_1) with an inverter on its clock, one inverter per flip-flop. That gives each SEL bit the same clock delay.

## Build and results

`make logic` runs synth/brace_logic.tcl and synth/json_to_spice.py. The SPICE subcircuit has the ports VDDL VSS CLK RST_N TEST_EN CODE7 to CODE0 SEL18 to SEL0, and every cell's VDD and VSS pins are on VDDL and VSS. A deck that uses it must include the kit's sg13g2_stdcell.spice and load cornerMOSlv.lib.

| Build output | Contents |
|---|---|
| build/logic/brace_logic.v | netlist for gate-level simulation |
| build/logic/brace_logic.spice | subcircuit of kit cells |
| build/logic/brace_logic.json | Yosys netlist that the converter reads |
| build/logic/brace_logic.stat | cell count and area |

| Synthesis, typical Liberty | Figure |
|---|---|
| Cells | 124 (28 flip-flops, 29 a21o, 19 mux2, 20 inverters, 26 other gates, one tiehi, one tielo) |
| Area | 2446 um2 |
| Transistors | 1560 |

`make logic-test` runs tests/test_logic.py, which checks the netlist's structure and the converter and plants slips in the logic bench.

### Logic bench

The sign-off bench `logic` (benches/logic_bench.py, by hand `make logic-bench`) simulates brace_logic inside brace_top, the real-number model of the macro, with the model's design values (100 nA a unit, 47 kOhm). It compiles the testbench benches/logic_bench.sv twice, with the RTL and with build/logic/brace_logic.v and the kit's cell models, runs both in $SIGNOFF_DIR (build/logic-bench by hand) and prints each run's counts and their sums.

The testbench clocks at 1 MHz. It drives all 256 codes upwards and in a scrambled order, full-scale steps, all 32 test-mode states (20 that turn one section on and 12 that turn every section off, with CODE[7:5] moving) and a reset in the high phase in the middle of a run. It makes three checks a clock period.

| Check | When | Passes when |
|---|---|---|
| SEL holds | 10 ns after the rising edge, as the next code arrives | SEL still shows the decode loaded at the last falling edge |
| SEL moves | 25 ns after the falling edge | SEL is the decode of the code registered at the rising edge |
| Output | 10 ns before the falling edge, about 18 time constants after the switches moved | IOUT is within a quarter of B0's current of the off current plus the currents of the expected sections (brace_model::section_current), and VOUT within a quarter of B0's step of brace_model::settled_vout for those sections |

In test mode the expected sections are the one source that the state selects, or none. Any known mismatch counts as a failure.

The same run is the reset test. Every register of the RTL and every flip-flop of the kit's models starts unknown, as do CODE and TEST_EN, and RST_N starts unknown and falls 0.2 ns into the run (doc/notes, logic-icarus). From 1 ns after that, every unknown SEL bit counts as an unknown output, at a check or at any change of SEL. From one latch delay later VOUT and IOUT each count as unknown while any switch of the model is unknown or when they are not finite. We look at the switches because the model takes an unknown switch for an off one, so VOUT on its own would never show an unknown SEL.

| Figure | Meaning |
|---|---|
| failures | known mismatches of both runs (row logic_bench, at most 0) |
| reset_unknown_outputs | unknown outputs after reset was asserted, both runs (row logic_reset, at most 0) |
| rtl_checks, netlist_checks | checks of each run, which must be 1701 |
| rtl_failures, netlist_failures, rtl_reset_unknown_outputs, netlist_reset_unknown_outputs | each run's own counts |

The command exits non-zero when the netlist is missing, Icarus is older than 13, a compile or a run fails, a count line is missing, or a run made other than 1701 checks, so a bench that stopped early never reads as a pass.

On 2026-12-21, on tree f08ff15 with the bench and the model not yet committed, `python3 benches/logic_bench.py` and `signoff sim` of a trial configuration with the bench gave 1701 checks on each run, 0 failures and 0 unknown outputs after reset. Both runs together took 10 s of wall time, with the model's output stepped every 10 ns in place of its default 1 ns (doc/notes, logic-bench-model).

The planted fault tests/faults/logic_threshold_copied.patch gives the CODE[5:4] >= 3 threshold of the decoder the OR input of the line above it, so it reads CODE[5:4] >= 2 and U3, U7, U11 and U15 each turn on one code early. After `make logic` the bench reports 387 failures on each run (774 in all), from both the SEL and the output checks. In `signoff run --only faults` of a trial configuration with the fault (2026-12-21), the fault's run failed row logic_bench at 774. tests/test_logic.py plants four more slips in a copy of the RTL and requires each to fail the bench. They gave these counts on the RTL on the same day.

| Slip | Failures | Unknown outputs |
|---|---|---|
| SEL register on the rising edge | 1068 | 0 |
| B0 to B3 reversed in test mode | 15 | 0 |
| thermometer one step late | 814 | 0 |
| SEL register without reset | 1 | 38 |

pytest does not judge the bench's own result, since the sign-off rows do. It also checks that the command fails without the netlist and when a count line is missing.

### SPICE run

The SPICE netlist was also run once in ngspice at typical (tt, VDDL 1.2 V, 27 C) at 10 MHz with 10 fF on each SEL output. All eight states tried (codes 0, 255, 129 and 85, and test-mode codes 16, 1 and 19) came out right, and SEL moved 0.45 ns after the 50% point of the CLK falling edge, the same on every bit. The run cost 189 s of CPU for 900 ns with a 1 ns step, about 0.1 s a time point, so a bench that runs brace_logic on transistors over many microseconds should keep its step count low.
