BRACE supply power: code alternating 0 and 255 at 1 MS/s
.include top_drive.inc

* With the default truncation tolerance the step collapsed at the reset release ('timestep too small').
.option trtol=1
.include power_stimulus.inc

.tran 2n 14u 0 20n

* ten periods after the reset and the first codes
.meas tran ivdd avg i(VDD) from=3u to=13u
.meas tran ivddl avg i(VDDL) from=3u to=13u
.meas tran power_uw param='-(ivdd*vdd + ivddl*vddl)*1e6'
