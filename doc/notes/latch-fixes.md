# Latch problems met during design

## Shared low node lifted the gate that was on

The first cut had one low node NL for both drivers. When GN fell, its charge lifted NL by about 0.8 V for a nanosecond, and GP, which was on and tied to NL through its pull-down, went up with it. Both gates sat near 1.6 V with S at 2.0 V, so both switches were nearly off for 0.7 ns at typ. We split NL into NLP and NLN, each with its own clamp and standing-current device. The gate that is on now keeps its level, and the time with both switches off is zero at every corner.

## Shifter stuck at low VDDL

With 1u input NMOS against 0.3u/1u PMOS pull-ups, the latch did not flip at ss and sf at -40 C with VDDL at 1.08 V and VDD at 3.6 V, while the typical corner was fine. At -40 C and 3.6 V a 0.3u/1u hv PMOS with its gate at 0 V carries 40 to 50 uA, more than a 1u/0.45u hv NMOS with 1.08 V on its gate (32 to 38 uA). We lengthened the pull-ups to 3u and widened the input devices to 2u. The data path now sticks with 0.4u input devices and is too slow with 0.5u, so 2u leaves a margin of about four in width.

## Crowbar current in the inverters

The inverters after CLKH, Q and QN see slow rising edges from the weak pull-ups. With 1u PMOS and 0.5u NMOS of 0.45u length they cost about 0.37 uW a latch at 1 MS/s, which we put down to crowbar current on those slow edges. Narrow devices of 0.8u length (0.5u PMOS, 0.3u NMOS) brought the latch from 1.60 to 1.23 uW in that scratch run, before the wire loads were added, with no measurable change in delay.
