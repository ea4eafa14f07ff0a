BRACE static walk: the 256 codes in time on the static netlist, one section turned on or off a step
.include ../spice/brace_static.spice

* The core and the load come first, as in the static bench, so that a sample draws the same devices.
XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VOUT brace_static
XLOAD VOUT 0 brace_load
CCOMP VOUT 0 50f

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* latches transparent; reset, section bits and the step limiter
VCLK CLK 0 DC 0
.include static_walk.inc

* As in the inl walk, only the settled levels are read (doc/notes, sim-walk-tolerance). The meters'
* currents ring from point to point under the plain trapezoidal rule, so it is damped.
.option trtol=100 xmu=0.3

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.dump) i(v.xdut.vm0) i(v.xdut.vm1) i(v.xdut.vm2) i(v.xdut.vm3) i(v.xdut.vm4) i(v.xdut.vm5) i(v.xdut.vm6) i(v.xdut.vm7) i(v.xdut.vm8) i(v.xdut.vm9) i(v.xdut.vm10) i(v.xdut.vm11) i(v.xdut.vm12) i(v.xdut.vm13) i(v.xdut.vm14) i(v.xdut.vm15) i(v.xdut.vm16) i(v.xdut.vm17) i(v.xdut.vm18)
tran 2n $&walk_stop 0 $&walk_step
wrdata static_walk.txt v(vout) v(xdut.dump) i(v.xdut.vm0) i(v.xdut.vm1) i(v.xdut.vm2) i(v.xdut.vm3) i(v.xdut.vm4) i(v.xdut.vm5) i(v.xdut.vm6) i(v.xdut.vm7) i(v.xdut.vm8) i(v.xdut.vm9) i(v.xdut.vm10) i(v.xdut.vm11) i(v.xdut.vm12) i(v.xdut.vm13) i(v.xdut.vm14) i(v.xdut.vm15) i(v.xdut.vm16) i(v.xdut.vm17) i(v.xdut.vm18)
.endc
