# Bias and power-up control (brace_bias)

brace_bias turns the 1 uA reference into the four bias lines of the core and decides when the sections may leave the dump. It has no amplifier and no self-biased loop, so it needs no start-up circuit: it follows IREF, and with IREF at zero the DAC is off.

## Bias lines

IREF flows into MN0, four hv NMOS of 1 um by 8 um at 0.25 uA each, so the pin sits one VGS (about 0.8 V) above VSS. Mirrors of the same device sink the branch currents below.

| Line | Branch | Current | How it is set |
|---|---|---|---|
| VBP | MN1 into the replica | 1 uA | ten units' source stack (m = 10) under their cascode, the source gates on the cascode drain, so the replica's source sees the array's VSD |
| VBC | MN2 into MC | 0.5 uA | MC is 1 um by 13 um; it tracks the source stack and holds its VSD 0.09 to 0.1 V above the 1% current-loss point at every corner |
| VSWL | MN4 through MY, MSR and MCR | 0.5 uA | MY sets a switch-source target of about VDD - 1.0 V; MSR (five unit switches) and MCR (ten latch clamps) take off the switch and clamp VSGs, so the latch's low level puts S on that target |
| VBD | MN3 into MBD | 0.25 uA | five latch standing-current devices, 50 nA each |
| VBS | MN5 into MBS | 0.25 uA | the detector's own pull-ups, 100 nA each (m = 2) |

Because VSWL is built from replicas of the switch and the clamp at their own current densities and body connections, the switch source S follows its target and moves with VDD. In a DC run of one 16-unit section with its latch, S sat 4 to 16 mV below the target at tt 27 C 3.3 V, ss 105 C and ss -40 C at 3.0 V, ff -40 C at 3.6 V and 3.0 V, and ff and ss 105 C at 3.6 V. VBP, VBC, VSWL, VBD and VBS are decoupled with cap_cmim (1.35, 0.6, 1.35, 0.34 and 0.15 pF).

## Dump flag

DUMP forces every section to the dump. It is high while RST_N is low, and while an internal flag is set. The flag is set while VDDL is missing and stays set after VDDL returns; only RST_N low with VDDL present clears it. At power-up it comes up set whichever supply rises first (a small cmim pulls it up with VDD). So after VDD comes up, and after any loss of VDDL, RST_N must be pulsed low with VDDL present before the DAC leaves zero.

The VDDL sense is a weak hv NMOS (0.3 um by 10 um) with VDDL on its gate against 100 nA, so VDDL must reach about 0.8 V to read as present, and 100 nA more while it reads missing gives about 0.1 V of hysteresis. RST_N is shifted the same way. Both pull-ups hang on VBS, because latch edges kick VBD.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VDDL, VSS | supply | analog supply, logic supply (sensed only), ground |
| IREF | input | 1 uA reference, sourced into the pin |
| RST_N | input | asynchronous reset from the logic rail, active low |
| VBP, VBC | output | source and cascode gates of the array |
| VSWL | output | gate of the latches' clamps |
| VBD | output | gate of the latches' standing-current devices |
| DUMP | output | high forces every section to the dump |
