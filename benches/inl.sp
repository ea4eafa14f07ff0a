BRACE integral nonlinearity: the 256 codes walked in time, one each 400 ns
.include core_static.inc
.include inl_walk.inc

* Only the settled level at the end of each period is read, so the truncation error of the edges
* is let go (trtol) and the step may grow to 100 ns while the output settles. The settled levels
* agreed with a walk at the default tolerance within 0.0015 LSB (doc/notes, sim-walk-tolerance).
.option trtol=100

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.dump)
tran 2n $&walk_stop 0 100n
wrdata inl.txt v(vout) v(xdut.dump)
.endc
