* brace_core and brace_load with the code alternating 0 and 255 at the rated 2 MS/s for {periods}
* periods of 1 us, after a first code 0. The including deck sets periods.
.include core_steps.inc

* CLK rises at 0.25 us and falls at 0.5 us, every 0.5 us
VCLKIN CLKIN 0 DC 0 PULSE(0 {vddl} 0.25u 1n 1n 0.249u 0.5u)
* full scale from the falling edge at 1.0 us, code 0 from the one at 1.5 us, and so on
VSELPWL SELPWL 0 DC 0 PULSE(0 {vddl} 1.0u 1n 1n 0.499u 1u)
VRSTPWL RSTPWL 0 PWL(0 0 0.3u 0 0.301u {vddl})

.csparam alternating_stop = {(1 + periods)*1u}
