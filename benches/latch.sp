BRACE latch, its clock and switch driver, delay from CLK and SEL to the switch gates

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vbias bias 0 {vdd}
vsection section 0 {vdd}

* bias stand-ins
* VBD comes from a diode of the latch's own 1u/4u standing-current device at 50 nA. VSWL at
* 0.5 V puts the low gate level near 1.0 V at typ. It is fed through 1 MOhm into 1 pF so that
* charge kicked back by the clamps shows up on it.
ibd vbd 0 50n
xbd vbd vbd bias bias sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vswl vswl_source 0 0.5
rswl vswl_source vswl 1meg
cswl vswl 0 1p

* logic drivers
vclk clk_in 0 pwl(0 0 399n 0 400n {vddl} 499n {vddl} 500n 0 599n 0 600n {vddl} 699n {vddl} 700n 0)
vsel sel_in 0 pwl(0 {vddl} 199n {vddl} 200n 0 299n 0 300n {vddl} 449n {vddl} 450n 0 649n 0 650n {vddl})
xbclk clk clk_in logic 0 sg13g2_buf_1
xbsel sel sel_in logic 0 sg13g2_buf_1
vdump dump_in 0 pwl(0 {vdd} 99n {vdd} 100n 0 799n 0 800n {vdd})
rdump dump_in dump 1k

* the latches' clock cell, loaded as in brace_core by all 19 latches and the OPEN line
xclock vdd vddl 0 clk open brace_clock
xcopen open 0 cparasitic C=40f
xdut vdd vddl 0 open sel dump vswl vbd gp gn brace_latch

* the 18 other latches of the core, with their section bits low and their gates unloaded
xclkload1 vdd vddl 0 open 0 dump vswl vbd gpl1 gnl1 brace_latch
xclkload2 vdd vddl 0 open 0 dump vswl vbd gpl2 gnl2 brace_latch
xclkload3 vdd vddl 0 open 0 dump vswl vbd gpl3 gnl3 brace_latch
xclkload4 vdd vddl 0 open 0 dump vswl vbd gpl4 gnl4 brace_latch
xclkload5 vdd vddl 0 open 0 dump vswl vbd gpl5 gnl5 brace_latch
xclkload6 vdd vddl 0 open 0 dump vswl vbd gpl6 gnl6 brace_latch
xclkload7 vdd vddl 0 open 0 dump vswl vbd gpl7 gnl7 brace_latch
xclkload8 vdd vddl 0 open 0 dump vswl vbd gpl8 gnl8 brace_latch
xclkload9 vdd vddl 0 open 0 dump vswl vbd gpl9 gnl9 brace_latch
xclkload10 vdd vddl 0 open 0 dump vswl vbd gpl10 gnl10 brace_latch
xclkload11 vdd vddl 0 open 0 dump vswl vbd gpl11 gnl11 brace_latch
xclkload12 vdd vddl 0 open 0 dump vswl vbd gpl12 gnl12 brace_latch
xclkload13 vdd vddl 0 open 0 dump vswl vbd gpl13 gnl13 brace_latch
xclkload14 vdd vddl 0 open 0 dump vswl vbd gpl14 gnl14 brace_latch
xclkload15 vdd vddl 0 open 0 dump vswl vbd gpl15 gnl15 brace_latch
xclkload16 vdd vddl 0 open 0 dump vswl vbd gpl16 gnl16 brace_latch
xclkload17 vdd vddl 0 open 0 dump vswl vbd gpl17 gnl17 brace_latch
xclkload18 vdd vddl 0 open 0 dump vswl vbd gpl18 gnl18 brace_latch

* largest section's switch pair, fed with the section's 1.6 uA
* The 50 fF stands for the cascode drains and the section line on S.
ics section s 1.6u
cs s 0 50f
xswitch s gp gn iout 0 section brace_switch m=16
vout iout 0 0.6

* The step may grow to 1 ns between edges; the PWL corners and the truncation error keep it fine
* on them. Left at ngspice's default, the print step of 0.1 ns, it took four times the CPU; the
* delays at typ moved by 0.009 ns at most over the four supply pairs (doc/notes, sim-latch-step).
.tran 0.1n 900n 0 1n
.save v(gp) v(gn) v(clk) v(sel) v(s)

* DUMP released at 100 ns, SEL toggled at 200 and 300 ns while transparent, then toggled
* at 450 and 650 ns while CLK is high, so the flips must wait for CLK to fall at 500 and 700 ns
.meas tran sel_to_dump trig v(sel) val={vddl/2} fall=1 td=150n targ par('v(gp)-v(gn)') val=0 rise=1 td=150n
.meas tran sel_to_out trig v(sel) val={vddl/2} rise=1 td=250n targ par('v(gp)-v(gn)') val=0 fall=1 td=250n
.meas tran clk_to_dump trig v(clk) val={vddl/2} fall=1 td=450n targ par('v(gp)-v(gn)') val=0 rise=1 td=420n
.meas tran clk_to_out trig v(clk) val={vddl/2} fall=1 td=650n targ par('v(gp)-v(gn)') val=0 fall=1 td=620n

* A latch that does not flip fails a measure above. One that lets SEL through while CLK is high
* flips before the CLK edge and gets 999 ns.
.meas tran delay_ns param='min(clk_to_dump, clk_to_out) > 0 ? 1e9*max(max(sel_to_dump, sel_to_out), max(clk_to_dump, clk_to_out)) : 999'

* DUMP holds GP high and GN low with SEL high and CLK low
.meas tran dump_margin_v min par('v(gp)-v(gn)') from=20n to=99n

* Time with both switches off, that is with both gates above the off level, 0.6 V below S. A
* 16-unit switch with its gate there carries at most 3 nA (0.2% of the section current, ff and 105 C).
.meas tran both_off integ par('min(v(gp), v(gn)) > v(s) - 0.6 ? 1 : 0') from=10n to=900n
.meas tran both_off_ns param='1e9*both_off'

.end
