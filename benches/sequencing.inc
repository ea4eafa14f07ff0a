* brace_core and brace_load through supply sequences. Every section bit follows VDDL, as
* flip-flops that woke at 1 would, until RST_N has been pulsed low; RST_N itself follows VDDL,
* as a pull-up to the logic rail would hold it. The including deck sets the VDD ramp time (ramp)
* and whether CLK is stopped low or high (clk_high 0 or 1).

.include ../spice/brace_core.spice

* reference: it rises with VDD, as the chip's own reference would, and like the PMOS mirror that
* feeds it, it fades as IREF comes within 0.1 V of VDD; an ideal source lifted IREF to VDD at slow
* while VDD ramped through 0.77 V, and the step collapsed there ('timestep too small' at IREF)
BIREF 0 IREF I = 1u*min(max(v(VDD)/{vdd}, 0), 1)*tanh(max(v(VDD) - v(IREF), 0)/0.1)
RREF IREF 0 1G
CREF IREF 0 2p

* RST_N follows VDDL except for the pulse; the bits follow VDDL before the reset and are the
* first code (every section on) from CODE_AT
BRST RSTIN 0 V = v(VDDL)*(1 - v(PULSE)/{vddl})
BSEL SELIN 0 V = v(VDDL)*(v(RESETDONE) > 0.5*{vddl} ? v(CODEON)/{vddl} : 1)
RRST RSTIN RST_N 1k
R0 SELIN SEL0 1k
R1 SELIN SEL1 1k
R2 SELIN SEL2 1k
R3 SELIN SEL3 1k
R4 SELIN SEL4 1k
R5 SELIN SEL5 1k
R6 SELIN SEL6 1k
R7 SELIN SEL7 1k
R8 SELIN SEL8 1k
R9 SELIN SEL9 1k
R10 SELIN SEL10 1k
R11 SELIN SEL11 1k
R12 SELIN SEL12 1k
R13 SELIN SEL13 1k
R14 SELIN SEL14 1k
R15 SELIN SEL15 1k
R16 SELIN SEL16 1k
R17 SELIN SEL17 1k
R18 SELIN SEL18 1k
* CLK stopped low, or high with the logic rail until it falls to write the first code
BCLK CLKIN 0 V = {clk_high}*v(VDDL)*(1 - v(CODEON)/{vddl})
RCLK CLKIN CLK 1k

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VOUT brace_core
XLOAD VOUT 0 brace_load
CCOMP VOUT 0 50f
