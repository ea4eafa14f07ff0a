* brace_core: bias, unit array and output stage
* The analog levels are hand-written; only brace_array below is generated.

.include brace_array.spice
.include brace_output.spice

.subckt brace_core VDD VDDL VSS IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 IOUT

* bias, VDDL detector and dump flag
XBIAS VDD VDDL VSS IREF RST_N VBP VBC VSWL VBD DUMP brace_bias

XARRAY VDD VBP VBC S18 S17 S16 S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0 brace_array

* latches, switch pairs and the IOUT bus
XOUT VDD VDDL VSS CLK DUMP VSWL VBD SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 S18 S17 S16 S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0 IOUT brace_output

.ends brace_core
