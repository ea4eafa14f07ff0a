BRACE function: the whole circuit with its logic through a code sequence and the test mode
.include top_drive.inc

* With the default truncation tolerance the step collapsed at the reset release ('timestep too small').
.option trtol=1
.include function_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk)
tran 2n 22u 0 20n
wrdata function.txt v(vout) v(clk)
.endc
