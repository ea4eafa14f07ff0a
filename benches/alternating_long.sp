BRACE 2 MS/s alternating run: code 0 and 255 alternating, ten periods
.param periods = 10
.include alternating.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk) v(xdut.vbp) v(xdut.vswl) v(xdut.dump)
tran 1n $&alternating_stop 0 4n
wrdata alternating.txt v(vout) v(clk) v(xdut.vbp) v(xdut.vswl) v(xdut.dump)
.endc
