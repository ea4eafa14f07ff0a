* brace_top with its inputs through kit buffers on the bench's own logic supply

.include ../spice/brace_top.spice

* supplies; VDDLB feeds only the bench's drivers, so its power is not the DAC's
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
VDDLB VDDLB 0 {vddl}

* reference: 1 uA with the output impedance of a cascoded source
IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* clock: rising at 0.5 us, falling at 1.0 us, 1 MS/s; reset released at 0.3 us
VCLKIN CLKIN 0 DC 0 PULSE(0 {vddl} 0.5u 1n 1n 0.499u 1u)
VRSTIN RSTIN 0 PWL(0 0 0.3u 0 0.301u {vddl})

* The step collapsed at the reset release ('timestep too small'), at slow at IREF 87 ns after it as
* the bias's reset logic switched. A source with a corner every 2 ns from the release to 200 ns after
* it keeps the step short there, as in the inl walk; it drives only its own 1 kOhm.
.include release_steps.inc

XBCLK CLK CLKIN VDDLB 0 sg13g2_buf_1
XBRST RST_N RSTIN VDDLB 0 sg13g2_buf_1
XBTEST TEST_EN TESTIN VDDLB 0 sg13g2_buf_1
XBC0 CODE0 CODEIN0 VDDLB 0 sg13g2_buf_1
XBC1 CODE1 CODEIN1 VDDLB 0 sg13g2_buf_1
XBC2 CODE2 CODEIN2 VDDLB 0 sg13g2_buf_1
XBC3 CODE3 CODEIN3 VDDLB 0 sg13g2_buf_1
XBC4 CODE4 CODEIN4 VDDLB 0 sg13g2_buf_1
XBC5 CODE5 CODEIN5 VDDLB 0 sg13g2_buf_1
XBC6 CODE6 CODEIN6 VDDLB 0 sg13g2_buf_1
XBC7 CODE7 CODEIN7 VDDLB 0 sg13g2_buf_1

XDUT VDD VDDL 0 IREF CLK RST_N TEST_EN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VOUT brace_top

* comparator input of the next stage
CCOMP VOUT 0 50f
