# Transient stalled at the reset release

The function bench on brace_top stopped with 'timestep too small' at about 0.32 us, just after RST_N rose, and the core alone (bias, array, latches, no logic) did the same. ngspice named the node IREF each time, though IREF hardly moves there. The bias alone, or one latch with ideal bias lines, ran through. Gear integration, which the kit's notes suggest for this message, was the trigger: the core ran through with the default trapezoidal rule, and with Gear only when chgtol was cut to 1e-16. With the logic in, the trapezoidal rule still stalled until the truncation tolerance was tightened (`trtol=1`).

signoff/brace.toml now uses the trapezoidal rule for every bench, and the decks on brace_top and the sequencing decks set `.option trtol=1` themselves (later the function bench moved to trtol=3 and the power bench to the default, with PWL corners through the release: doc/notes, sim-function-time). The cost is more time points: 3 us of brace_top took 368 s (1,546 points, 3.6 iterations each, 66 ms an iteration with the logic on transistors).
