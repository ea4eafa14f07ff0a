# Logic bench around the model: a static counter and the model's time step

The first version of the logic bench stopped at time 0 with its own error, "bench decode of code 1 weighs 0 units". The check that the bench's decode weighs exactly the code in the model's units summed into an `int total = 0` declared inside the loop of an initial block. Such a variable is static, so Icarus initialised it once and the sum ran on from one code to the next. Icarus warns about it ("Static variable initialization requires explicit lifetime in this context"), and that warning is the one to look for. The sum is now a function (weight) with an automatic variable.

The next run passed but took 33 s for the RTL alone, 28 s of it in the model's output loop, which steps VOUT every nanosecond (TICK_NS = 1.0 in brace_analog). The bench reads the output only once a period, 980 ns after the switches moved, and VOUT is computed from the time since the last switch change at each step, so a coarser step changes nothing that the bench reads. The bench sets `defparam dut.analog.TICK_NS = 10.0`, and the RTL run takes 5 s. Most of what is left is the model's Newton solve for the settled level at each switch change and the bench's own call of settled_vout at each output check.
