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
VSTEP STEP 0 PWL(0 0
+ 0.300u 0 0.302u 0.001 0.304u 0 0.306u 0.001 0.308u 0 0.310u 0.001 0.312u 0 0.314u 0.001
+ 0.316u 0 0.318u 0.001 0.320u 0 0.322u 0.001 0.324u 0 0.326u 0.001 0.328u 0 0.330u 0.001
+ 0.332u 0 0.334u 0.001 0.336u 0 0.338u 0.001 0.340u 0 0.342u 0.001 0.344u 0 0.346u 0.001
+ 0.348u 0 0.350u 0.001 0.352u 0 0.354u 0.001 0.356u 0 0.358u 0.001 0.360u 0 0.362u 0.001
+ 0.364u 0 0.366u 0.001 0.368u 0 0.370u 0.001 0.372u 0 0.374u 0.001 0.376u 0 0.378u 0.001
+ 0.380u 0 0.382u 0.001 0.384u 0 0.386u 0.001 0.388u 0 0.390u 0.001 0.392u 0 0.394u 0.001
+ 0.396u 0 0.398u 0.001 0.400u 0 0.402u 0.001 0.404u 0 0.406u 0.001 0.408u 0 0.410u 0.001
+ 0.412u 0 0.414u 0.001 0.416u 0 0.418u 0.001 0.420u 0 0.422u 0.001 0.424u 0 0.426u 0.001
+ 0.428u 0 0.430u 0.001 0.432u 0 0.434u 0.001 0.436u 0 0.438u 0.001 0.440u 0 0.442u 0.001
+ 0.444u 0 0.446u 0.001 0.448u 0 0.450u 0.001 0.452u 0 0.454u 0.001 0.456u 0 0.458u 0.001
+ 0.460u 0 0.462u 0.001 0.464u 0 0.466u 0.001 0.468u 0 0.470u 0.001 0.472u 0 0.474u 0.001
+ 0.476u 0 0.478u 0.001 0.480u 0 0.482u 0.001 0.484u 0 0.486u 0.001 0.488u 0 0.490u 0.001
+ 0.492u 0 0.494u 0.001 0.496u 0 0.498u 0.001 0.500u 0)
RSTEP STEP 0 1k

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
