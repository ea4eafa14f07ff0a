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

* Each deck releases the reset in the transient and takes the settled output of each code from
* the end of a hold in the same run, never from a DC sweep: a DC solution that restarts with gmin
* stepping can land the dump flag in its power-up state (doc/notes, sim-settling-release).
* RST_N comes through 1 kOhm, as the plan allows for logic inputs.
RRST RSTPWL RST_N 1k

XBCLK CLK CLKIN VDDLB 0 sg13g2_buf_1
XBS0 SEL0 SELPWL VDDLB 0 sg13g2_buf_1
XBS1 SEL1 SELPWL VDDLB 0 sg13g2_buf_1
XBS2 SEL2 SELPWL VDDLB 0 sg13g2_buf_1
XBS3 SEL3 SELPWL VDDLB 0 sg13g2_buf_1
XBS4 SEL4 SELPWL VDDLB 0 sg13g2_buf_1
XBS5 SEL5 SELPWL VDDLB 0 sg13g2_buf_1
XBS6 SEL6 SELPWL VDDLB 0 sg13g2_buf_1
XBS7 SEL7 SELPWL VDDLB 0 sg13g2_buf_1
XBS8 SEL8 SELPWL VDDLB 0 sg13g2_buf_1
XBS9 SEL9 SELPWL VDDLB 0 sg13g2_buf_1
XBS10 SEL10 SELPWL VDDLB 0 sg13g2_buf_1
XBS11 SEL11 SELPWL VDDLB 0 sg13g2_buf_1
XBS12 SEL12 SELPWL VDDLB 0 sg13g2_buf_1
XBS13 SEL13 SELPWL VDDLB 0 sg13g2_buf_1
XBS14 SEL14 SELPWL VDDLB 0 sg13g2_buf_1
XBS15 SEL15 SELPWL VDDLB 0 sg13g2_buf_1
XBS16 SEL16 SELPWL VDDLB 0 sg13g2_buf_1
XBS17 SEL17 SELPWL VDDLB 0 sg13g2_buf_1
XBS18 SEL18 SELPWL VDDLB 0 sg13g2_buf_1

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VOUT brace_core
XLOAD VOUT 0 brace_load
CCOMP VOUT 0 50f

* With the default truncation tolerance the step collapsed at the reset release at fast ('timestep
* too small').
.option trtol=1
