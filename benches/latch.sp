BRACE output stage, delay from CLK and SEL through the latch to the switch gates
.include ../spice/brace_output.spice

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

* the drawn output stage: its clock cell, the 19 latches on the OPEN line and their switch pairs
* Section 18 (16 units) is the one under test; the other latches hold their section bits low.
xdut vdd vddl 0 clk dump vswl vbd sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 iout brace_output

* section currents of the array, 0.1 uA a unit
* The 50 fF on each line stands for the cascode drains and the section line.
is0 section s0 0.1u
cs0 s0 0 50f
is1 section s1 0.2u
cs1 s1 0 50f
is2 section s2 0.4u
cs2 s2 0 50f
is3 section s3 0.8u
cs3 s3 0 50f
is4 section s4 1.6u
cs4 s4 0 50f
is5 section s5 1.6u
cs5 s5 0 50f
is6 section s6 1.6u
cs6 s6 0 50f
is7 section s7 1.6u
cs7 s7 0 50f
is8 section s8 1.6u
cs8 s8 0 50f
is9 section s9 1.6u
cs9 s9 0 50f
is10 section s10 1.6u
cs10 s10 0 50f
is11 section s11 1.6u
cs11 s11 0 50f
is12 section s12 1.6u
cs12 s12 0 50f
is13 section s13 1.6u
cs13 s13 0 50f
is14 section s14 1.6u
cs14 s14 0 50f
is15 section s15 1.6u
cs15 s15 0 50f
is16 section s16 1.6u
cs16 s16 0 50f
is17 section s17 1.6u
cs17 s17 0 50f
is18 section s18 1.6u
cs18 s18 0 50f
vout iout 0 0.6

* The step may grow to 1 ns between edges; the PWL corners and the truncation error keep it fine
* on them. Left at ngspice's default, the print step of 0.1 ns, it took four times the CPU; the
* delays at typ moved by 0.009 ns at most over the four supply pairs (doc/notes, sim-latch-step).
.tran 0.1n 900n 0 1n
.save v(xdut.gp18) v(xdut.gn18) v(clk) v(sel) v(s18)

* DUMP released at 100 ns, SEL toggled at 200 and 300 ns while transparent, then toggled
* at 450 and 650 ns while CLK is high, so the flips must wait for CLK to fall at 500 and 700 ns
.meas tran sel_to_dump trig v(sel) val={vddl/2} fall=1 td=150n targ par('v(xdut.gp18)-v(xdut.gn18)') val=0 rise=1 td=150n
.meas tran sel_to_out trig v(sel) val={vddl/2} rise=1 td=250n targ par('v(xdut.gp18)-v(xdut.gn18)') val=0 fall=1 td=250n
.meas tran clk_to_dump trig v(clk) val={vddl/2} fall=1 td=450n targ par('v(xdut.gp18)-v(xdut.gn18)') val=0 rise=1 td=420n
.meas tran clk_to_out trig v(clk) val={vddl/2} fall=1 td=650n targ par('v(xdut.gp18)-v(xdut.gn18)') val=0 fall=1 td=620n

* A latch that does not flip fails a measure above. One that lets SEL through while CLK is high
* flips before the CLK edge and gets 999 ns.
.meas tran delay_ns param='min(clk_to_dump, clk_to_out) > 0 ? 1e9*max(max(sel_to_dump, sel_to_out), max(clk_to_dump, clk_to_out)) : 999'

* DUMP holds GP high and GN low with SEL high and CLK low
.meas tran dump_margin_v min par('v(xdut.gp18)-v(xdut.gn18)') from=20n to=99n

* Time with both switches off, that is with both gates above the off level, 0.6 V below S. A
* 16-unit switch with its gate there carries at most 3 nA (0.2% of the section current, ff and 105 C).
.meas tran both_off integ par('min(v(xdut.gp18), v(xdut.gn18)) > v(s18) - 0.6 ? 1 : 0') from=10n to=900n
.meas tran both_off_ns param='1e9*both_off'

.end
