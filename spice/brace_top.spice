* brace_top: logic, core and the on-chip load

.include brace_core.spice

.subckt brace_top VDD VDDL VSS IREF CLK RST_N TEST_EN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VOUT

XLOGIC VDDL VSS CLK RST_N TEST_EN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 brace_logic
XCORE VDD VDDL VSS IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VOUT brace_core
XLOAD VOUT VSS brace_load

.ends brace_top
