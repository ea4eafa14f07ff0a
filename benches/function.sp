BRACE function: the whole circuit with its logic through a code sequence and the test mode
.include top_drive.inc

* Truncation tolerance 3, against ngspice's 7: at 7 this run stopped at typ with 'timestep too small'
* 0.3 ns into the code change at 15.2 us, and at 1 its first 4 us took 60% more time points than at
* 7, with the same levels to 1 uV (doc/notes, sim-function-time).
.option trtol=3

.include function_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk)
tran 2n 22u 0 20n
wrdata function.txt v(vout) v(clk)
.endc
