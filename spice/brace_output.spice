* brace_output: the latches' clock and the 19 latch and switch slices, drawn as one cell

.subckt brace_output VDD VDDL VSS CLK DUMP VSWL VBD SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 S18 S17 S16 S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0 IOUT

* CLK shifted to VDD once and buffered along the row as OPEN (high while CLK is low)
XCLK VDD VDDL VSS CLK OPEN brace_clock

* one latch and one switch pair a section; the pair is sized a unit and scaled with m
XL0 VDD VDDL VSS OPEN SEL0 DUMP VSWL VBD GP0 GN0 brace_latch
XSW0 S0 GP0 GN0 IOUT VSS VDD brace_switch m=1
XL1 VDD VDDL VSS OPEN SEL1 DUMP VSWL VBD GP1 GN1 brace_latch
XSW1 S1 GP1 GN1 IOUT VSS VDD brace_switch m=2
XL2 VDD VDDL VSS OPEN SEL2 DUMP VSWL VBD GP2 GN2 brace_latch
XSW2 S2 GP2 GN2 IOUT VSS VDD brace_switch m=4
XL3 VDD VDDL VSS OPEN SEL3 DUMP VSWL VBD GP3 GN3 brace_latch
XSW3 S3 GP3 GN3 IOUT VSS VDD brace_switch m=8
XL4 VDD VDDL VSS OPEN SEL4 DUMP VSWL VBD GP4 GN4 brace_latch
XSW4 S4 GP4 GN4 IOUT VSS VDD brace_switch m=16
XL5 VDD VDDL VSS OPEN SEL5 DUMP VSWL VBD GP5 GN5 brace_latch
XSW5 S5 GP5 GN5 IOUT VSS VDD brace_switch m=16
XL6 VDD VDDL VSS OPEN SEL6 DUMP VSWL VBD GP6 GN6 brace_latch
XSW6 S6 GP6 GN6 IOUT VSS VDD brace_switch m=16
XL7 VDD VDDL VSS OPEN SEL7 DUMP VSWL VBD GP7 GN7 brace_latch
XSW7 S7 GP7 GN7 IOUT VSS VDD brace_switch m=16
XL8 VDD VDDL VSS OPEN SEL8 DUMP VSWL VBD GP8 GN8 brace_latch
XSW8 S8 GP8 GN8 IOUT VSS VDD brace_switch m=16
XL9 VDD VDDL VSS OPEN SEL9 DUMP VSWL VBD GP9 GN9 brace_latch
XSW9 S9 GP9 GN9 IOUT VSS VDD brace_switch m=16
XL10 VDD VDDL VSS OPEN SEL10 DUMP VSWL VBD GP10 GN10 brace_latch
XSW10 S10 GP10 GN10 IOUT VSS VDD brace_switch m=16
XL11 VDD VDDL VSS OPEN SEL11 DUMP VSWL VBD GP11 GN11 brace_latch
XSW11 S11 GP11 GN11 IOUT VSS VDD brace_switch m=16
XL12 VDD VDDL VSS OPEN SEL12 DUMP VSWL VBD GP12 GN12 brace_latch
XSW12 S12 GP12 GN12 IOUT VSS VDD brace_switch m=16
XL13 VDD VDDL VSS OPEN SEL13 DUMP VSWL VBD GP13 GN13 brace_latch
XSW13 S13 GP13 GN13 IOUT VSS VDD brace_switch m=16
XL14 VDD VDDL VSS OPEN SEL14 DUMP VSWL VBD GP14 GN14 brace_latch
XSW14 S14 GP14 GN14 IOUT VSS VDD brace_switch m=16
XL15 VDD VDDL VSS OPEN SEL15 DUMP VSWL VBD GP15 GN15 brace_latch
XSW15 S15 GP15 GN15 IOUT VSS VDD brace_switch m=16
XL16 VDD VDDL VSS OPEN SEL16 DUMP VSWL VBD GP16 GN16 brace_latch
XSW16 S16 GP16 GN16 IOUT VSS VDD brace_switch m=16
XL17 VDD VDDL VSS OPEN SEL17 DUMP VSWL VBD GP17 GN17 brace_latch
XSW17 S17 GP17 GN17 IOUT VSS VDD brace_switch m=16
XL18 VDD VDDL VSS OPEN SEL18 DUMP VSWL VBD GP18 GN18 brace_latch
XSW18 S18 GP18 GN18 IOUT VSS VDD brace_switch m=16

.ends brace_output
