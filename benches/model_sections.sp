BRACE model parameters: section currents, output conductance, output charge and latch delay of brace_core
.include ../spice/brace_core.spice
.include model_drive.inc

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 IOUT brace_core

* as in the fullscale bench: the release collapsed at the default truncation tolerance
.option trtol=1 xmu=0.4

.control
set wr_singlescale
set wr_vecnames
save i(vmeter) v(iout) v(clk) v(xdut.dump)
tran 1n $&model_end 0 10n
wrdata sections.txt i(vmeter) v(iout) v(clk) v(xdut.dump)
.endc
