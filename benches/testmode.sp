BRACE test-mode rebuild: the 256 codes and the 20 test-mode states walked in time in one run
.include core_static.inc
.include testmode_walk.inc

* as in the inl bench: only the settled levels are read (doc/notes, sim-walk-tolerance)
.option trtol=100

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.dump)
tran 2n $&walk_stop 0 100n
wrdata testmode.txt v(vout) v(xdut.dump)
.endc
