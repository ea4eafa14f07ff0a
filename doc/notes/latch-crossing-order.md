# Crossing order of the fold-free driver

The fold-free latch has no interlock between GP and GN, so the crossing is low only if every turn-on starts before the matching turn-off. Three drafts got the order wrong. Each was found in a scratch run of the latch testbench with the time both gates sit above the off level (0.6 V below S).

## GN pulled down from the shifter node

The first draft drove GN's pull-down NMOS from A, the shifter node. Its source sits on NLN, about 1.0 V, so it only conducts once A is near 2 V, and A rises slowly through its weak pull-up. By then D had fallen and GP had started to rise, so both switches were off for 1.1 ns at typ. GN's pull-down now takes E, two inverters after A, which swings rail to rail.

## Turn-off on the same stage as the turn-on

With GP's weak pull-up on D and GN's pull-down on E, GP began to let go one inverter before GN turned on. At slow with VDD 3.6 V and VDDL 1.08 V both gates were above the off level for 0.21 ns. GP's pull-up now takes F, one stage after E, so each turn-off starts one stage after its turn-on, and the weak pull-ups went from 0.3u/1.5u to 0.3u/3u.

## Leaving the dump

When DUMP fell, GN's series pull-up on DUMP let go at once, while GP's pull-down waited for DUMPN. At sf and ff at 105 C with VDD 3.0 V both switches were off for 0.19 and 0.23 ns after the release. GN's series pull-up now takes DUMPD, one stage after DUMPN, and no run showed both switches off since.
