* brace_core and brace_load with the code alternating 0 and 255 at the rated 2 MS/s for {periods}
* periods of 1 us, after a first code 0, then full scale and code 0 held 2 us each, where the post
* reads the levels the codes settle to. The including deck sets periods.
.include core_steps.inc

* CLK rises at 0.25 us and falls at 0.5 us, every 0.5 us
VCLKIN CLKIN 0 DC 0 PULSE(0 {vddl} 0.25u 1n 1n 0.249u 0.5u)
* full scale from the falling edge at 1.0 us, code 0 from the one at 1.5 us, and so on; the train
* is gated off in the low half of its last period, and the holds start on the next edge
VTRAIN TRAIN 0 DC 0 PULSE(0 {vddl} 1.0u 1n 1n 0.499u 1u)
VGATE GATE 0 PWL(0 1 {(periods + 0.8)*1u} 1 {(periods + 0.801)*1u} 0)
VHOLD HOLD 0 PWL(0 0 {(1 + periods)*1u} 0 {(1 + periods)*1u + 1n} {vddl} {(3 + periods)*1u} {vddl}
+ {(3 + periods)*1u + 1n} 0)
BSELPWL SELPWL 0 V = v(TRAIN)*v(GATE) + v(HOLD)
VRSTPWL RSTPWL 0 PWL(0 0 0.3u 0 0.301u {vddl})

.csparam alternating_stop = {(5 + periods)*1u}
