BRACE integral nonlinearity: the 256 codes walked in time, one each 400 ns
.include core_static.inc
.include inl_walk.inc

* With the default truncation tolerance the step collapsed at the reset release ('timestep too small').
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 2n $&walk_stop 0 20n
wrdata inl.txt v(vout)
.endc
