* brace_core and brace_load driven through kit buffers, for the settling and alternating benches.
* The including deck supplies CLKIN, SELPWL and RSTPWL as PWL or pulse sources on the logic rail.

.include ../spice/brace_core.spice

* supplies; VDDLB feeds only the bench's drivers
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
VDDLB VDDLB 0 {vddl}

IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* The settled outputs come from a short DC sweep of VPREP: a reset at -1, its release by 0, code 0
* at 0.5 and full scale at 1, reached in hundredths so the sweep follows every latch and the dump
* flag. In eighths, the kit buffer on RST_N switched within one step at fast, the solution restarted
* with gmin stepping and came back with the flag set. At its own DC value of -1 VPREP leaves the
* transient to the PWL sources.
VPREP PREP 0 DC -1
BRST RSTIN 0 V = {vddl}*min(max(2*v(PREP) + 1, 0) + v(RSTPWL)/{vddl}, 1)
BSEL SELIN 0 V = {vddl}*min(max(2*v(PREP) - 1, 0) + v(SELPWL)/{vddl}, 1)
XBRST RST_N RSTIN VDDLB 0 sg13g2_buf_1

XBCLK CLK CLKIN VDDLB 0 sg13g2_buf_1
XBS0 SEL0 SELIN VDDLB 0 sg13g2_buf_1
XBS1 SEL1 SELIN VDDLB 0 sg13g2_buf_1
XBS2 SEL2 SELIN VDDLB 0 sg13g2_buf_1
XBS3 SEL3 SELIN VDDLB 0 sg13g2_buf_1
XBS4 SEL4 SELIN VDDLB 0 sg13g2_buf_1
XBS5 SEL5 SELIN VDDLB 0 sg13g2_buf_1
XBS6 SEL6 SELIN VDDLB 0 sg13g2_buf_1
XBS7 SEL7 SELIN VDDLB 0 sg13g2_buf_1
XBS8 SEL8 SELIN VDDLB 0 sg13g2_buf_1
XBS9 SEL9 SELIN VDDLB 0 sg13g2_buf_1
XBS10 SEL10 SELIN VDDLB 0 sg13g2_buf_1
XBS11 SEL11 SELIN VDDLB 0 sg13g2_buf_1
XBS12 SEL12 SELIN VDDLB 0 sg13g2_buf_1
XBS13 SEL13 SELIN VDDLB 0 sg13g2_buf_1
XBS14 SEL14 SELIN VDDLB 0 sg13g2_buf_1
XBS15 SEL15 SELIN VDDLB 0 sg13g2_buf_1
XBS16 SEL16 SELIN VDDLB 0 sg13g2_buf_1
XBS17 SEL17 SELIN VDDLB 0 sg13g2_buf_1
XBS18 SEL18 SELIN VDDLB 0 sg13g2_buf_1

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VOUT brace_core
XLOAD VOUT 0 brace_load
CCOMP VOUT 0 50f

* With the default truncation tolerance the step collapsed at the reset release at fast ('timestep
* too small').
.option trtol=1
