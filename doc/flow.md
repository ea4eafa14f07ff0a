# brace_logic through the stock OpenROAD flow

brace_logic is placed and routed by the kit's stock flow, OpenROAD-flow-scripts for ihp-sg13g2 in $FLOW_HOME, so that the specification's flow rows are judged on a routed block rather than on a netlist. The flow starts from rtl/brace_logic.sv, synthesises it again with its own Yosys script and carries it to a routed, filled layout. `make flow` runs flow/brace_logic_flow.sh into build/flow, and the sign-off's flow bench runs the same script in its own run folder.

## What the script does

The script calls the flow's Makefile up to `finish` with flow/config.mk, in a work folder outside the sources: build/flow, $SIGNOFF_DIR under sign-off, or a folder named as its argument. Every tool writes its log there (flow.log for make, logs/ for each stage, timing_slow.log and timing_fast.log for the final timing), and the stock flow's files are only read from $FLOW_HOME. The flow's `make lvs` fails as installed and is not run.

It then reads three figures and prints them as `name = number` lines:

| Figure | Read from |
|---|---|
| route_violations | the detailed router's last count (detailedroute__route__drc_errors in logs/.../5_2_route.json) |
| setup_slack_ns | worst setup or recovery slack of the two corners |
| hold_slack_ns | worst hold or removal slack of the two corners |

The slacks come from two fresh OpenROAD sessions, one with the kit's slow Liberty (1.08 V, 125 C) and one with its fast Liberty (1.32 V, -40 C), each loading the final database, the SDC and the final SPEF. This is how sign-off times a block, one corner at a time. Each session first runs check_setup and stops if any port or register is left unconstrained or unclocked, since the missing paths would otherwise just drop out of the slack. Both corners read the flow's one extraction, made with the platform's RC rules. A step that fails, a missing result or a slack that can't be read makes the script exit non-zero, with its reason on stderr.

## Constraints

flow/brace_logic.sdc is read by the flow at every stage and by both timing sessions.

| Item | Value |
|---|---|
| Clock | CLK, 10 ns |
| Derate | early 0.95 and late 1.05, on cells and on nets |
| Input delay (CODE, TEST_EN, RST_N) | 3 ns max (30% of the period), 0 ns min |
| Output delay (SEL) | 2 ns max (20% of the period), 0 ns min |
| Drivers | sg13g2_buf_4 on every input |
| Load | 10 fF on each SEL output |

CODE and TEST_EN come from registers of the chip's logic on the same clock, so the block's ports see a launch close to the clock edge that its own registers see. We therefore count the port delays from the mean clock arrival at our registers, with `at_mean_arrival` from the sign-off's SDC helper, rather than from the CLK pin. flow/brace_logic_flow.sh finds that helper (sdc.tcl) beside the installed `signoff` command at run time and passes its path to the SDC, and stops if it is missing. Before the tree exists this is just `-clock CLK`, and post_cts.tcl reads the SDC again once the tree is built, so that timing repair sees the real reference. The chip's logic gets 30% of the period. A min delay of 0 ns means that data may change right at our registers' clock edge, so the flow puts a hold buffer on each data input.

SEL leaves its registers on the falling edge of CLK and the latches close on the next rising edge. The 2 ns output budget is what the wires to the latches and the latches' setup may take out of that half period.

RST_N is timed like the data. The chip must therefore release it from a register on CLK, and the recovery and removal checks then hold. A release at an arbitrary time would leave the first edge after it unchecked, as for any asynchronous reset without a synchroniser.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as in the project's own synthesis |
| CORNERS | slow fast | the stock flow repairs one corner unless it is given two |
| SLOW_LIB_FILES, FAST_LIB_FILES, TYP_LIB_FILES | the kit's sg13g2_stdcell Liberty from $PDK_ROOT | the kit's own views, as in the project's synthesis |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | a small block that routes easily and leaves room for the repair buffers |
| MAKE_TRACKS (flow/tracks.tcl) | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid (0.48 um sites, 3.78 um rows) |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 on Metal2 to Metal5 | given for this kit with the tracks above in the sign-off's closing notes |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the SDC is read again with the built tree |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs with both corners in one session, sign-off reads them one at a time |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells after routing |
| NUM_CORES | 2 | the machine is shared |

The flow has no random seed in any stage. Three runs from different folders gave the same final DEF byte for byte, and the same figures.

## Results

From `make flow` on 2026-12-21, on tree f08ff15 with flow/, mk/flow.mk and this page added (104 s of wall time on 2 cores, 93 s of user CPU). `signoff sim build/flow-scratch/brace.toml flow --corner typ`, with the flow bench added to a copy of signoff/brace.toml, printed the same three figures and met the three rows.

| Figure | Value |
|---|---|
| Cells after synthesis | 107 (28 flip-flops), 2435 um2 |
| Cells after routing, without fill | 206, 3231 um2 |
| Die, core | 113.0 um by 113.0 um, 76.7 um by 76.7 um (5879 um2) |
| Core utilisation | 55.0% |
| Route violations | 0 |
| Wire length | 3984 um |
| Setup slack, slow | 1.061 ns (RST_N recovery at a SEL register) |
| Hold slack, slow | 0.616 ns (RST_N removal at a CODE register) |
| Setup slack, fast | 1.614 ns (RST_N recovery at a SEL register) |
| Hold slack, fast | 0.238 ns (RST_N removal at a CODE register) |

Of the 99 cells added after synthesis, 29 buffer the ports and 9 are hold buffers on CODE and TEST_EN. Seven buffers split the large fanouts (RST_N to 28 registers, test_q to 19 multiplexers, and code_q[4]), and 7 cells form the clock tree (5 buffers and 2 balancing loads). Synthesis gives the 19 SEL registers one clock inverter, which clock tree synthesis clones next to each register (18 more), and the flow gives every tied input of the decoder gates its own tiehi or tielo cell (30 more, 32 in all). One buffer from synthesis was removed.

The worst setup slack is the reset release, which leaves the chip's logic 3 ns after the rising edge and must reach the SEL registers before the falling edge. The worst data path, from a SEL register to its port, has 2.57 ns at slow. The flow's own final report, with both corners in one session, gave 1.069 ns of setup and 0.231 ns of hold slack, within 8 ps of the figures above.

Synthesis here differs a little from `make logic` (124 cells): the flow's synthesis gives the falling-edge registers one shared clock inverter rather than one each, and its abc script upsizes some of the gates outside the kept decoder modules. The decoder's a21o, a21o, mux2 path is kept, since the flow keeps the modules marked `keep_hierarchy` as the project's script does.
