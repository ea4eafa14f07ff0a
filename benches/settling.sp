BRACE settling: full-scale steps 0 to 255 and 255 to 0 at 1 MS/s
.include core_steps.inc

* Falling edges every 1 us from 1 us. The section bits rise with the edge at 2 us and fall with the
* one at 5 us, as the logic's falling-edge register would move them. Each code is then held 3 us,
* and its settled level is read at the end of the hold, where the post checks it no longer moves.
VCLKIN CLKIN 0 DC 0 PULSE(0 {vddl} 0.5u 1n 1n 0.499u 1u)
VSELPWL SELPWL 0 PWL(0 0 2.000u 0 2.001u {vddl} 5.000u {vddl} 5.001u 0)
VRSTPWL RSTPWL 0 PWL(0 0 0.3u 0 0.301u {vddl})

* IOUT's capacitance from an AC current into VOUT at the reset state, less a lone cmim of the
* load's size and the comparator's 50 fF
IAC 0 VOUT DC 0 AC 1
XCREF CREFTOP 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
RCREF CREFTOP 0 1G
IACREF 0 CREFTOP DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(creftop)
ac lin 1 100k 100k
let omega = 2*pi*100e3
let cpar_ff = 1e15*(imag(1/v(vout)) - imag(1/v(creftop)))/omega - 50
print cpar_ff
save v(vout) v(clk) v(xdut.vbp) v(xdut.vswl) v(xdut.dump)
tran 1n 8u 0 4n
wrdata settling.txt v(vout) v(clk) v(xdut.vbp) v(xdut.vswl) v(xdut.dump)
.endc
