# BRACE

BRACE is an 8-bit segmented current-steering DAC macro on IHP SG13G2 that sets the current-limit and reference thresholds of a power-management chip. It mirrors a 1 uA reference into 255 units of 100 nA and drops 0 to 25.5 uA on an on-chip 47 kOhm rppd with 1 pF across it, so the chip sees a threshold of 0 to 1.2 V (4.7 mV a step). The unit cell is sized by statistical saturation: the source area comes from the INL yield, and the margin that keeps source, cascode and switch saturated is set from the mismatch of the gate bounds rather than a fixed overdrive (doc/sizing.md).

```
 CODE[7:0] TEST_EN RST_N CLK            VDDL (1.2 V)                VDD (3.3 V)
      |                                   |                            |
 +----v---------------------+   SEL[18:0] +-------------+  GP/GN x19  +------------------+
 | brace_logic (SV, cells)  |------------>| brace_latch |------------>| brace_switch x19 |--IOUT--+--VOUT
 | register, therm decoder, |             | x19, level  |             | pairs, dump->VSS |        |
 | dummy binary path, test  |   CLK       | shift, clamp|             +--^---------------+   brace_load
 +--------------------------+---+         +--^---^------+                | S[18:0]          47k rppd
                                |  brace_clock  |   | VSWL VBD DUMP       |                  || 1 pF cmim
                                +-> (shift) --OPEN  |                     |
 IREF (1 uA in) -> brace_bias -- VBP, VBC ---------+----------> brace_array: 255 brace_unit (CS+CAS)
```

The 255 units form 15 unary sections of 16 (U1 to U15) and binary sections of 8, 4, 2 and 1 (B3 to B0). Each section has a switch pair that steers its current to the output or dumps it to VSS, driven by a latch that level-shifts the section bit from the 1.2 V logic rail. The logic registers CODE on the rising edge of CLK and the 19 section bits on the falling edge. One clock cell (brace_clock) shifts CLK to the VDD domain for all latches, which are transparent while CLK is low.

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

Figures from the schematic netlists (no layout is drawn yet, and the model is not written), each from one `signoff sim` run of 2026-12-20 on the netlists that `make views` builds from this tree; doc/runs.md and doc/cpu.md give the commands and their CPU time. CI's `signoff run signoff/brace.toml` makes the same runs for every row that has a bench in it. Rows marked pending stand in signoff/pending with their reason.

| Row | Limit | Typical | Worst over the corners run | From | Run | Status |
|---|---|---|---|---|---|---|
| function_typ | at most 0.5 LSB, typ | 0.0014 LSB | | schematic, logic on kit cells | `signoff sim signoff/brace.toml function --corner typ` | met |
| function | at most 0.5 LSB, every corner | 0.0014 LSB | 0.0031 LSB at slow | schematic, logic on kit cells | the same at each corner | met |
| inl | at most 1.0 LSB, 20 samples at four corners, array extracted | 0.00111 LSB (DNL 0.00152 LSB), no mismatch | not run | schematic | `signoff sim runs/brace-long.toml inl --corner typ --samples 0` | pending |
| inl_stretch | at most 0.5 LSB (stretch) | as inl | not run | schematic, no mismatch | as inl | stretch, gates nothing |
| fullscale | 24.735 to 26.265 uA | 25.948 uA | 26.146 uA at fast | schematic | `signoff sim signoff/brace.toml fullscale` | met |
| compliance | at most 0.25 LSB, slow | | 4.71e-5 LSB at slow | schematic | `signoff sim signoff/brace.toml compliance --corner slow` | met |
| settling | at most 500 ns, array extracted | 351.15 ns | 430.47 ns at slow_hot | schematic | `signoff sim signoff/brace.toml settling` | met on the schematic |
| power | at most 220 uW, typ | 117.03 uW (VDD 34.75 uA, VDDL 1.96 uA) | | schematic, logic on kit cells | `signoff sim signoff/brace.toml power --corner typ` | met |
| testmode | at most 0.3 LSB, 20 samples at typ | 0.01653 LSB, no mismatch | | schematic | `signoff sim runs/brace-long.toml testmode --corner typ --samples 0` | pending |
| model | at most 0.25 LSB, typ and slow | | | model not written | | pending |
| logic_bench | 0 failures | | | bench not written | | pending |
| logic_reset | 0 unknown outputs | | | test not written | | pending |
| flow_route, flow_setup, flow_hold | 0 violations, slack at least 0 ns | | | flow not run | | pending |
| latch_delay (project row) | at most 20 ns, VDD 3.0 and 3.6 V with VDDL 1.08 and 1.32 V | 5.86 ns | 8.38 ns at slow_hot | schematic | `signoff sim signoff/brace.toml latch` | met |

The settling bench also prints the largest VBP and VSWL excursions over its two full-scale steps: 0.020 to 0.028 mV and 58.3 to 75.4 mV over the four corners. The power-sequencing runs (`make sequencing`, doc/runs.md) kept VOUT under 0.452 LSB before the first code at typ.

## Building and checking

The project needs the tools of this machine: ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog 13, and the project's sign-off command `signoff`. Python 3.11 needs numpy, scipy, pytest and matplotlib. The PDK is expected under $PDK_ROOT (default /opt/pdk).

| Command | What it does |
|---|---|
| `make` | builds every view from source (sizes, xschem netlists, the array netlist and its layout, the logic netlist, bench stimulus) and runs sign-off |
| `make check` | builds, runs the tests (`python3 -m pytest tests`) and sign-off; this is what .ci/run calls |
| `make layout`, `make layout-signoff` | draws the unit array (layout/array.tcl, Magic), or runs its own configuration (DRC, LVS, extraction, its rows and its planted fault) |
| `make linearity` | the inl and testmode rows with their own samples and corners, too long for CI (doc/cpu.md); results go in doc/runs.md |
| `make crossed` | each block's shortest bench once at the crossed corners of runs/brace-crossed.toml |
| `make sequencing` | power sequencing at every corner, with VDD ramps of 10 us and 1 ms, VDD last with CLK stopped high, and four mismatch samples |
| `make alternating-long` | ten periods of the 2 MS/s alternating run at every corner |

Sign-off is `signoff run signoff/brace_array.toml` (the drawn array on its own) and `signoff run signoff/brace.toml` (the whole macro). The last line of each is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which CI prints first. Runs too long for CI are configured in runs/ and recorded in doc/runs.md.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics brace_unit, brace_switch, brace_clock, brace_latch, brace_bias, brace_load, and the project's hv MOS symbols with junction areas |
| spice/ | brace_array (generated by brace/array.py), brace_core and brace_top |
| layout/ | the array's Magic Tcl script, its weights bench, and the scripts for its picture and section-line capacitance |
| rtl/, synth/ | brace_logic in SystemVerilog, its Yosys script and the converter to a SPICE netlist of kit cells |
| brace/ | the sizing tool and the measurements (INL, settling, test-mode rebuild) |
| benches/ | one ngspice deck a figure, and the post scripts that read their tables |
| signoff/ | the locked limits (a copy), the macro's configuration, the array's own configuration, and the pending list |
| runs/ | the configurations of the runs too long for CI, and of the crossed corners |
| doc/ | block descriptions, the array layout and its picture, the review table, CPU times, recorded runs, and notes on each design failure |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
