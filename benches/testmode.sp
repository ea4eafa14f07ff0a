BRACE test-mode rebuild: the 256 codes and the 20 test-mode states walked in time in one run
.include core_static.inc
.include testmode_walk.inc

* With the default truncation tolerance the step collapsed at the reset release ('timestep too small').
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n $&walk_stop 0 20n
wrdata testmode.txt v(vout)
.endc
