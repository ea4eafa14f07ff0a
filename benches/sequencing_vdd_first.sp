BRACE power sequencing: VDD first, then VDDL, which later drops and returns
VDD VDD 0 PWL(0 0 10u {vdd})
VDDL VDDL 0 PWL(0 0 20u 0 30u {vddl} 50u {vddl} 51u 0 60u 0 61u {vddl})

* RST_N pulse, and the first code
VPULSE PULSE 0 PWL(0 0 80u 0 80.1u {vddl} 82u {vddl} 82.1u 0)
VDONE RESETDONE 0 PWL(0 0 80u 0 80.1u {vddl})
VCODE CODEON 0 PWL(0 0 90u 0 90.1u {vddl})
.include sequencing.inc

* as in the other long transients, the default truncation tolerance stalls the step; and with the
* trapezoidal rule the step collapsed as RST_N fell for the pulse ('timestep too small'), which Gear
* integration runs through
.option trtol=1 method=gear

.tran 10n 120u 0 200n

* the output before the first code, in LSB of 4.7 mV, and full scale after it
.meas tran vout_before_code_v max v(vout) from=0 to=90u
.meas tran vout_before_code_lsb param='vout_before_code_v/4.7e-3'
.meas tran vout_code_v find v(vout) at=119u
