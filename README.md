# BRACE

BRACE is an 8-bit segmented current-steering DAC macro on IHP SG13G2 that sets the current-limit and reference thresholds of a power-management chip. It mirrors a 1 uA reference into 255 units of 100 nA and drops 0 to 25.5 uA on an on-chip 47 kOhm rppd with 1 pF across it, so the chip sees a threshold of 0 to 1.2 V (4.7 mV a step). The unit cell is sized by statistical saturation: the source area comes from the INL yield, and the margin that keeps source, cascode and switch saturated is set from the mismatch of the gate bounds rather than a fixed overdrive (doc/sizing.md).

```
 CODE[7:0] TEST_EN RST_N CLK          VDDL (1.2 V)                      VDD (3.3 V)
      |                                 |                                  |
 +----v---------------------+ SEL[18:0] +==== brace_output, drawn ===========================+
 | brace_logic (SV, cells)  |---------->| brace_latch x19 --GP/GN--> brace_switch pairs x19  |--IOUT--+--VOUT
 | register, therm decoder, |   CLK     | level shift, clamp          dump -> VSS            |        |
 | dummy binary path, test  |---------->| brace_clock --OPEN--> all 19 latches               |  brace_load, drawn
 +--------------------------+           +=======^===============================^============+  47k rppd || 1 pF cmim
                                                | VSWL VBD DUMP                 | S[18:0]
 IREF (1 uA in) -> brace_bias -- VBP, VBC ------+----------> brace_array, drawn: 255 brace_unit (CS+CAS)
```

The 255 units form 15 unary sections of 16 (U1 to U15) and binary sections of 8, 4, 2 and 1 (B3 to B0). Each section has a switch pair that steers its current to the output or dumps it to VSS, driven by a latch that level-shifts the section bit from the 1.2 V logic rail. The logic registers CODE on the rising edge of CLK and the 19 section bits on the falling edge. One clock cell (brace_clock) shifts CLK to the VDD domain for all latches, which are transparent while CLK is low.

Three blocks are drawn, and every deck that includes brace_core simulates their C-only extractions: the unit array (doc/array.md), the output stage brace_output, which is the clock cell and the 19 latch and switch slices in one row with the IOUT bus, and the load (doc/output.md). brace_bias and brace_logic's netlist are simulated from their schematics.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | | common ground |
| IREF | input | VDD domain | 1 uA sourced into the pin; the pin sits about 0.8 V above VSS |
| CLK | input | VDDL | sample clock, 1 MS/s nominal, 2 MS/s rated |
| RST_N | input | VDDL | asynchronous reset, active low; every section dumps. It must be pulsed low with VDDL present after VDD comes up and after any loss of VDDL, or the DAC stays at zero |
| CODE[7:0] | input | VDDL | input code, taken on CLK rising |
| TEST_EN | input | VDDL | test mode; CODE[4:0] then selects one source |
| VOUT | output | analog | IOUT into the internal 47 kOhm and 1 pF |

In test mode CODE[4:0] = 0 turns every source off, 1 to 15 turn on U1 to U15 alone, 16 to 19 turn on B0 to B3 alone, and 20 to 31 turn every source off. A tester reads VOUT in these 20 states and rebuilds the transfer as the all-off reading plus the steps of the sources on at each code (brace/testmode.py).

## Results

The output stage and the load are now drawn, and CI 15fad73, the whole run of .ci/run on a clean clone of tree 15fad73 (2026-12-21, 74.8 minutes), is the first with their extractions in every deck that includes brace_core. The array's, the load's and the output stage's configurations ended SIGNOFF PASS, and so did 17 of the macro's 18 rows, with its three planted faults caught: function 0.0549 LSB at typ and 0.0644 LSB at worst (slow), inl 0.19122 LSB at worst (fast, sample 3), fullscale 25.496 to 25.512 uA, compliance 0.0731 LSB, power 127.54 uW, testmode 0.00024 LSB, model 0.068 and 0.0221 LSB, static_walk 0.00115 LSB, iout_capacitance 112.6 to 114.7 fF against 130 fF, alternating_settle 425.56 ns and latch_delay 13.08 ns. Settling read 349.95, 421.81 and 427.28 ns at typ, slow and slow_hot but 2,503 ns at fast, where each CLK edge moved VOUT by up to 0.51 LSB through 0.6 fF from OPEN into the IOUT bus, so the macro's configuration ended SIGNOFF FAIL. The tree after it adds a Metal5 VDD strip in the latch that takes that coupling to 0.003 fF; `signoff sim signoff/brace.toml settling --corner typ,fast` on that working tree read 350.72 and 286.58 ns, with IOUT's Cpar at 116.3 and 115.3 fF. That tree has not been through CI in this session (doc/output.md, doc/notes, layout-output-open-kick). The table below is still CI 677ec46's, on the schematic output stage. CI 281d2cd, the whole run of .ci/run on a clean clone of tree 281d2cd (2026-12-22, 61.3 minutes), ended SIGNOFF PASS for all four configurations, with every planted fault caught. It is the first with the resized VDDL and RST_N senses of brace_bias and their four project rows, reset_set, reset_clear, vddl_sense_margin and reset_order_margin, met in all 80 runs: the VDDL sense at least 262.6 mV under the rail's 1.08 V minimum (slow) and RST_N read released at least 77.3 mV before VDDL read present (fast) (doc/bias.md, Dump flag). Its other figures: function 0.0552 LSB at typ and 0.0641 at worst (slow), inl 0.19122 LSB at worst (fast, sample 3), fullscale 25.496 to 25.512 uA, compliance 0.07284 LSB, settling 428.17 ns at worst (slow_hot), power 127.78 uW (the power deck now integrates with Gear, doc/notes, bias-vddl-sense), testmode 0.00025 LSB, model 0.06799 and 0.02098 LSB, static_walk 0.00134 LSB, iout_capacitance 117.49 fF at most, alternating_settle 428.13 ns and latch_delay 13.129 ns.

CI 677ec46 is the whole run of .ci/run on a clean clone of tree 677ec46 (2026-12-21, `signoff run signoff/brace_array.toml` and `signoff run signoff/brace.toml`, both SIGNOFF PASS, every planted fault caught, 48.9 minutes of wall time, over the 45 minutes that the plan allows: doc/cpu.md gives the reasons). Release e5dfcd1 (Release, below) read the same figure in every row but latch_delay, whose bench changed between them; that row gives the release's figures. Every deck that includes brace_core simulates the unit array from the C-only extraction of its drawn layout (doc/array.md); the other blocks are schematic netlists. The inl and testmode rows take the static transfer by superposition: each section's current into IOUT on and off and the load's current, from slow ramps of one transient a sample, solved at every code (doc/measurements.md). doc/cpu.md gives each run's time, and doc/runs.md the runs outside CI.

| Row | Limit | Typical | Worst over the corners run | Source | Run | Status |
|---|---|---|---|---|---|---|
| function_typ | at most 0.5 LSB, typ | 0.0622 LSB |  | extracted array, other blocks schematic, logic on kit cells | CI 677ec46 | met |
| function | at most 0.5 LSB, every corner | 0.0622 LSB | 0.0759 LSB at slow_hot (0.0593 at slow, 0.0509 at fast) | extracted array, other blocks schematic, logic on kit cells | CI 677ec46 | met |
| inl | at most 1.0 LSB, 20 samples at four corners, array extracted | 0.18542 LSB, worst of 20 | 0.19253 LSB at fast, 0.18816 LSB at slow, 0.17924 LSB at slow_hot, each the worst of 20 | extracted array, other blocks schematic | CI 677ec46 | met |
| inl_stretch | at most 0.5 LSB (stretch) | as inl | as inl | as inl | as inl | met, gates nothing |
| fullscale | 24.735 to 26.265 uA | 25.507 uA | 25.498 uA at slow, 25.513 uA at fast: at least 0.75 uA (2.9%) from each limit | extracted array, other blocks schematic | CI 677ec46 | met |
| compliance | at most 0.25 LSB, slow |  | 0.0725 LSB at slow | extracted array, other blocks schematic | CI 677ec46 | met |
| settling | at most 500 ns, array extracted | 349.5 ns | 429.1 ns at slow_hot | extracted array, other blocks schematic | CI 677ec46 | met |
| power | at most 220 uW, typ | 125.42 uW |  | extracted array, other blocks schematic, logic on kit cells | CI 677ec46 | met |
| testmode | at most 0.3 LSB, 20 samples at typ | 0.00025 LSB, worst of 20 |  | extracted array, other blocks schematic | CI 677ec46 | met |
| model | at most 0.25 LSB, typ and slow | 0.06264 LSB (code 176) | 0.01955 LSB at slow (code 112) | model, against the transistors' static transfer on the extracted array, other blocks schematic (doc/model.md) | CI 677ec46 | met |
| logic_bench | 0 failures | 0, over 1701 checks each on the RTL and on the kit-cell netlist |  | model, around the logic's RTL and kit-cell netlist in Icarus (doc/logic.md) | CI 677ec46 | met |
| logic_reset | 0 unknown outputs | 0 on the RTL and on the kit-cell netlist |  | as logic_bench | CI 677ec46 | met |
| flow_route, flow_setup, flow_hold | 0 violations, slack at least 0 ns | 0 violations; setup slack 1.061 ns, hold slack 0.238 ns, worst of the slow and fast Liberty corners |  | extracted: the placed and routed logic with the flow's own RC (doc/flow.md) | CI 677ec46 | met |
| static_walk (project row) | at most 0.01 LSB, two samples at typ | 0.00117 LSB, worse of the two samples (0.00078 in the other), at code 245 |  | extracted array, other blocks schematic, the same netlist and draws in the walk and the superposition | CI 677ec46 | met |
| latch_delay (project row) | at most 20 ns, VDD 3.0 and 3.6 V with VDDL 1.08 and 1.32 V | 6.17 to 8.23 ns | 12.25 ns at slow_hot, VDD 3.0 V, VDDL 1.08 V | schematic | release e5dfcd1 | met |
| alternating_settle (project row) | at most 500 ns, code alternating 0 and 255 at 2 MS/s, slow_hot |  | 429.1 ns at slow_hot | extracted array, other blocks schematic | CI 677ec46 | met |

In CI 677ec46 the settling bench also printed each step's glitch against its direction (3.2 to 6.6 LSB over the four corners), the largest VBP and VSWL excursions (1.5 to 2.2 mV and 58.7 to 73.5 mV) and IOUT's Cpar (105.6 to 123.2 fF). The static runs printed a split of at most 0.00051 LSB between the up and down ramps with every section on, against the 0.001 LSB they allow, and DUMP at 0.0000 V on every ramp after the release. The power-sequencing runs kept VOUT at or under 0.323 LSB before the first code at every corner, with VDD ramps of 10 us and 1 ms and with CLK stopped high (doc/runs.md). The walks in time that the inl and testmode rows used before are kept as a recorded run (`make linearity`), and doc/runs.md gives their figures beside the superposition's, sample by sample.

## Release

`signoff run signoff/brace.toml --release` signs a release only with nothing open. signoff/pending holds no row, so every row of the specification is met in CI.

Release e5dfcd1 is that check on a clean clone of tree e5dfcd1 with ../shared beside it (2026-12-21): `make views`, then `signoff run signoff/brace_array.toml --release` and `signoff run signoff/brace.toml --release`. Both ended SIGNOFF PASS, exit 0: the array's configuration with its DRC, LVS, extraction, the three items of its spec check and its planted fault, and the macro's with the 17 items of its spec check passed (the stretch row inl_stretch, which gates nothing, met too) and its three planted faults caught (spec check 3,456 s, faults 130 s, 63 minutes in all). Every row read the figure of CI 677ec46 in the table above, except latch_delay, whose bench now steps at most 1 ns (doc/notes, sim-latch-step): 12.253 ns at worst against 12.250 ns. CI a965992, the whole run of .ci/run on a clean clone of tree a965992, the same code as the release, ended SIGNOFF PASS for both configurations with every figure of the release, in 54.8 minutes of wall time (doc/cpu.md).

## Building and checking

The project needs the tools of this machine: ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog 13, OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with OpenROAD, and the project's sign-off command `signoff`. Python 3.11 needs numpy, scipy, pytest and matplotlib. The PDK is expected under $PDK_ROOT (default /opt/pdk).

| Command | What it does |
|---|---|
| `make` | builds every view from source (sizes, xschem netlists, the array netlist and its layout, the logic netlist, bench stimulus) and runs sign-off |
| `make check` | builds, runs the tests (`python3 -m pytest tests`) and sign-off; this is what .ci/run calls |
| `make layout`, `make layout-signoff` | draws the unit array (layout/array.tcl, Magic), the output stage and the load (layout/clock.py, latch.py, output.py and load.py, KLayout with the kit's PCells), or runs their own configurations (DRC, LVS, extraction, their rows and planted faults) |
| `make linearity` | the inl and testmode rows' walks of the codes in time (inl_walk, testmode_walk), with the rows' own samples and corners, 10 to 17 minutes a run; results go in doc/runs.md |
| `make crossed` | each block's shortest bench once at the crossed corners of runs/brace-crossed.toml |
| `make sequencing` | power sequencing at every corner, with VDD ramps of 10 us and 1 ms, VDD last with CLK stopped high, and four mismatch samples |
| `make alternating-long` | ten periods of the 2 MS/s alternating run at every corner |
| `make model-yield` | the model's INL yield over 2,000 mismatch draws at fast, with the unit's sigma from its Monte Carlo on the kit (doc/model.md) |
| `make flow` | brace_logic through the kit's stock OpenROAD flow into build/flow, with its route violations and worst slacks (doc/flow.md) |
| `make logic-bench` | the logic's bench around the model, on the RTL and on the kit-cell netlist (doc/logic.md) |
| `make plots` | redraws the datasheet's plots in doc/plots from their run folders (mk/datasheet.mk) |

Sign-off is `signoff run signoff/brace_array.toml` (the drawn array on its own) and `signoff run signoff/brace.toml` (the whole macro). The last line of each is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which CI prints first. Runs too long for CI are configured in runs/ and recorded in doc/runs.md.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics brace_unit, brace_switch, brace_clock, brace_latch, brace_bias, brace_load, and the project's hv MOS symbols with junction areas |
| spice/ | brace_array (generated by brace/array.py), brace_core and brace_top |
| layout/ | the array's Magic Tcl script, its weights bench, and the scripts for its picture and section-line capacitance |
| rtl/, synth/ | brace_logic in SystemVerilog, its Yosys script and the converter to a SPICE netlist of kit cells |
| model/ | the real-number model of brace_top in SystemVerilog |
| flow/ | the stock OpenROAD flow's design configuration, SDC and hooks, and the script that runs it |
| brace/ | the sizing tool, the measurements (INL, settling, test-mode rebuild) and the model's parameter extraction |
| benches/ | one ngspice deck a figure, the post scripts that read their tables, and the command benches of the model and the logic |
| signoff/ | the locked limits (a copy), the macro's configuration, the array's own configuration, and the pending list |
| runs/ | the configurations of the runs too long for CI, and of the crossed corners |
| doc/ | the datasheet and its plots (doc/plots), block descriptions, the array layout and its picture, the review table, CPU times, recorded runs, and notes on each design failure |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
