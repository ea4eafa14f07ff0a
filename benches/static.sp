BRACE static transfer: each section's current into IOUT on and off, and the load's current
.include ../spice/brace_static.spice

* The core and the load come first, so that a mismatch sample draws the same devices as in the walk
* that checks this bench; every bench device follows them.
XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 IOUT brace_static
XLOAD VOUT 0 brace_load

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* latches transparent; reset, section bits and both ramps
VCLK CLK 0 DC 0
.include static_drive.inc

* as in the fullscale bench: the release collapsed at the default truncation tolerance
.option trtol=1 xmu=0.4 noopiter

.control
set wr_singlescale
set wr_vecnames
save v(iout) v(vout) i(vload) v(xdut.dump) i(v.xdut.vm0) i(v.xdut.vm1) i(v.xdut.vm2) i(v.xdut.vm3) i(v.xdut.vm4) i(v.xdut.vm5) i(v.xdut.vm6) i(v.xdut.vm7) i(v.xdut.vm8) i(v.xdut.vm9) i(v.xdut.vm10) i(v.xdut.vm11) i(v.xdut.vm12) i(v.xdut.vm13) i(v.xdut.vm14) i(v.xdut.vm15) i(v.xdut.vm16) i(v.xdut.vm17) i(v.xdut.vm18)
tran 1n $&static_stop 0 $&static_step
wrdata static.txt v(iout) v(vout) i(vload) v(xdut.dump) i(v.xdut.vm0) i(v.xdut.vm1) i(v.xdut.vm2) i(v.xdut.vm3) i(v.xdut.vm4) i(v.xdut.vm5) i(v.xdut.vm6) i(v.xdut.vm7) i(v.xdut.vm8) i(v.xdut.vm9) i(v.xdut.vm10) i(v.xdut.vm11) i(v.xdut.vm12) i(v.xdut.vm13) i(v.xdut.vm14) i(v.xdut.vm15) i(v.xdut.vm16) i(v.xdut.vm17) i(v.xdut.vm18)
.endc
