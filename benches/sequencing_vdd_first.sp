BRACE power sequencing: VDD first, then VDDL, which later drops and returns
.param ramp=10u clk_high=0
VDD VDD 0 PWL(0 0 {ramp} {vdd})
VDDL VDDL 0 PWL(0 0 {ramp + 10u} 0 {ramp + 20u} {vddl} {ramp + 40u} {vddl} {ramp + 41u} 0 {ramp + 50u} 0 {ramp + 51u} {vddl})

* RST_N pulse, and the first code
VPULSE PULSE 0 PWL(0 0 {ramp + 70u} 0 {ramp + 70.1u} {vddl} {ramp + 72u} {vddl} {ramp + 72.1u} 0)
VDONE RESETDONE 0 PWL(0 0 {ramp + 70u} 0 {ramp + 70.1u} {vddl})
VCODE CODEON 0 PWL(0 0 {ramp + 80u} 0 {ramp + 80.1u} {vddl})
.include sequencing.inc

* as in the other long transients, the default truncation tolerance stalls the step; and with the
* trapezoidal rule the step collapsed as RST_N fell for the pulse ('timestep too small'), which Gear
* integration runs through. With Gear the step still collapsed at IREF at fast and slow, as RST_N
* fell or while VDD ramped, until the charge tolerance came down from 1e-14 to 1e-16 C.
.option trtol=1 method=gear chgtol=1e-16

.tran 10n {ramp + 110u} 0 200n

* the output before the first code, in LSB of 4.7 mV, and full scale after it
.meas tran vout_before_code_v max v(vout) from=0 to={ramp + 80u}
.meas tran vout_before_code_lsb param='vout_before_code_v/4.7e-3'
.meas tran vout_code_v find v(vout) at={ramp + 109u}
