* brace_core and brace_load with CLK low and the section bits decoded from the swept index v(CODE),
* which the including deck drives. The index starts at -1, a reset, which clears the dump flag.

.include ../spice/brace_core.spice

* supplies
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

* reference: 1 uA with the output impedance of a cascoded source
IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* the decoder that stands in for the logic; latches transparent
VCLK CLK 0 DC 0
.include static_decoder.inc

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VOUT brace_core
XLOAD VOUT 0 brace_load
CCOMP VOUT 0 50f
