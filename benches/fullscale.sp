BRACE full-scale current: every section on, IOUT held at 1.2 V by the source meter
.include ../spice/brace_core.spice

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* latches transparent; the sweep index runs a reset, its release with every section bit low,
* then every section bit high, in tenths so the sweep follows the latches rather than restart
* (a restart can leave the dump flag set)
VCLK CLK 0 DC 0
VPREP PREP 0 DC 0
BRST RSTIN 0 V = {vddl}*min(v(PREP), 1)
BSEL SELIN 0 V = {vddl}*min(max(v(PREP) - 1, 0), 1)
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

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 IOUT brace_core
VMETER IOUT 0 DC 1.2

.control
dc VPREP 0 2 0.1
let iout = i(vmeter)
let iout_fs_ua = iout[20]*1e6
print iout_fs_ua
.endc
