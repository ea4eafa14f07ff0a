BRACE supply power: code alternating 0 and 255 at 1 MS/s
.include top_drive.inc

* ngspice's default truncation tolerance: at 3 this run stopped with 'timestep too small' 0.3 ns into
* the code change at 7.2 us; at 1 the function run took 60% more time points in its first 4 us
* (doc/notes, sim-function-time). Gear integration, because with the trapezoidal rule the step
* collapsed at IREF 0.3 ns into the code change at 3.2 us (doc/notes, bias-vddl-sense).
.option method=gear

.include power_stimulus.inc

.tran 2n 14u 0 20n

* ten periods after the reset and the first codes
.meas tran ivdd avg i(VDD) from=3u to=13u
.meas tran ivddl avg i(VDDL) from=3u to=13u
.meas tran power_uw param='-(ivdd*vdd + ivddl*vddl)*1e6'
