# Bias and power-up control (brace_bias)

brace_bias turns the 1 uA reference into the four bias lines of the core and decides when the sections may leave the dump. It has no amplifier and no self-biased loop, so it needs no start-up circuit: it follows IREF, and with IREF at zero the DAC is off.

## Bias lines

IREF flows into MN0, four hv NMOS of 1 um by 8 um at 0.25 uA each, so the pin sits one VGS (about 0.8 V) above VSS. Mirrors of the same device sink the branch currents below.

| Line | Branch | Current | How it is set |
|---|---|---|---|
| VBP | MN1 and its cascode MNC1 into the replica | 1 uA | ten units' source stack (m = 10) under their cascode, the source gates on the cascode drain, so the replica's source sees the array's VSD |
| VBC | MN2 and its cascode MNC2 into MC | 0.5 uA | MC is 1 um by 13 um; it tracks the source stack and holds its VSD 0.09 to 0.1 V above the 1% current-loss point at every corner |
| VSWL | MN4 through MY, MSR and MCR | 0.5 uA | MY sets a switch-source target of about VDD - 1.0 V; MSR (five unit switches) and MCR (ten latch clamps) take off the switch and clamp VSGs, so the latch's low level puts S on that target |
| VBD | MN3 into MBD | 0.25 uA | five latch standing-current devices, 50 nA each |
| VBS | MN5 into MBS | 0.25 uA | the detector's own pull-ups, 100 nA each (m = 2) |
| VCN | MN6 into MPD, mirrored by MPB into MNB2 on MNB1 | 0.25 uA | two unit NMOS diodes in series at the mirror's own current density, on a PMOS line (VP6) of its own |

MN1 and MN2 are cascoded because their drains would otherwise sit on VBP and VBC, 1.6 to 2.5 V, while MN0's drain is the pin at one VGS. VCN is two VGS of the unit device, so the cascodes put MN1's and MN2's drains one VGS up, 3 to 8 mV above the pin over the twelve corners, whatever VBP and VBC do. MNC1 keeps at least 0.96 V across it (slow_hot), and MPB at least 1.0 V (slow). VCN has a PMOS line of its own, so that VBS carries nothing but the detector (doc/notes, bias-vcn-line). MN3, MN4 and MN5 are not cascoded, since their currents need no precision, and they are unchanged from the first circuit.

Because VSWL is built from replicas of the switch and the clamp at their own current densities and body connections, the switch source S follows its target and moves with VDD. In a DC run of one 16-unit section with its latch, S sat 4 to 16 mV below the target at tt 27 C 3.3 V, ss 105 C and ss -40 C at 3.0 V, ff -40 C at 3.6 V and 3.0 V, and ff and ss 105 C at 3.6 V. VBP, VBC, VSWL, VBD, VBS and VP6 are decoupled with cap_cmim (1.35, 0.6, 5.4, 0.34, 0.15 and 0.15 pF). VSWL had 1.35 pF until the output stage was drawn: the drawn row couples its switching wiring into VSWL, and at slow_hot the full-scale hold then kept rising instead of settling (doc/notes, layout-output-open-kick).

The branches draw 3.0 uA from VDD, 0.5 uA more than in the first circuit because of the VCN line and its stack.

## Full-scale accuracy

Full scale is 255 units at a tenth of the replica's current, so it is set by the ratio of MN1 to MN0 and by how well the replica copies a unit. In the first circuit it came out 1.8% high at typ and 2.5% high at fast. To find out why, we ran a DC operating point of brace_bias with the 255-unit array, the section lines held at VDD - 0.97 V and zero-volt sources in the drains of MN0, MN1 and the replica's cascode (ngspice 45 with the sign-off options, 2026-12-20). This deck gave the same full scale as the first fullscale bench, a DC sweep, to within 0.001 uA.

| Corner | IREF pin (V) | VBP (V) | MN0 (uA) | MN1 (uA) | replica (uA) | full scale (uA) |
|---|---|---|---|---|---|---|
| typ | 0.793 | 2.118 | 0.99920 | 1.01654 | 1.01763 | 25.948 |
| slow | 0.884 | 1.772 | 0.99911 | 1.01254 | 1.01345 | 25.842 |
| slow_hot | 0.789 | 1.750 | 0.99920 | 1.01078 | 1.01168 | 25.797 |
| fast | 0.782 | 2.492 | 0.99921 | 1.02412 | 1.02539 | 26.146 |

Almost all of the error is the mirror. MN1's drain sat on VBP, 0.9 to 1.7 V above MN0's, and the 1 um by 8 um hv NMOS gains 1 to 1.5% of current a volt there, so MN1 carried 1.16% (slow_hot) to 2.49% (fast) more than MN0. The spread over the corners follows VBP, which is highest at fast (VDD 3.6 V). The other terms are small:

- The bench's 1 GOhm from the pin takes 0.79 nA of the reference (-0.08%).
- The replica carried 0.09 to 0.13% more than MN1. The difference is the 1 TOhm shunt that the sign-off options put on every node, 2 pA a node on some 520 internal gate nodes on VBP. Without the shunts the same deck gave 25.922 uA at typ instead of 25.948 uA. This is a simulation artefact and is not on the chip.
- A unit of the array carried the replica's current to 0.004%. Its source stack sat at the replica's VSD to 0.1 mV (cascode source 2.83516 V against 2.83507 V at typ), because both cascodes have VBC on their gates and the same current, and the cascode drain (S at 2.34 V against VBP at 2.12 V) moves it by 90 uV.
- The dump switches' leakage is below 1 fA, and the output's own conductance moved full scale by 4.71e-5 LSB between 0 and 1.2 V in the first circuit's compliance run.

The fix removes the cause instead of trimming a ratio. With MNC1 and MNC2 in, the same deck gives MN1/MN0 = 1.00013 at typ and 1.00019 at fast. What remains at typ is +0.04%: the bench's 1 GOhm (-0.08%), the mirror (+0.01%) and the simulator's shunts (+0.11%). No ratio is trimmed. Note that MN0 and MN1 are each one instance with m = 4, so under the kit's mismatch model each takes a single draw of W and L, while its VT draw is scaled for the four devices.

## Dump flag

DUMP forces every section to the dump. It is high while RST_N is low, and while an internal flag is set. The flag is set while VDDL is missing and stays set after VDDL returns; only RST_N low with VDDL present clears it. At power-up it comes up set whichever supply rises first (a small cmim pulls it up with VDD). So after VDD comes up, and after any loss of VDDL, RST_N must be pulsed low with VDDL present before the DAC leaves zero.

The VDDL sense is an hv NMOS (MND, 1.5 um by 5 um) with VDDL on its gate against a 100 nA pull-up, and 100 nA more while it reads missing gives the hysteresis. The first sizing, 0.3 um by 10 um, needed 0.89 to 1.07 V of gate to carry 200 nA over the twelve corners, 1.07 V at ss and -40 C (doc/notes, bias-vddl-sense). At ten times that W/L, VDDL reads present between 0.59 and 0.82 V over every corner and mismatch sample run, at least 0.25 V under the rail's 1.08 V minimum. A sense near its threshold takes microseconds to decide, and with that margin it decides while VDDL is still rising. RST_N is shifted the same way by MNR, which has twice MND's width and works against 100 nA alone, so RST_N reads released about 0.1 V before VDDL reads present. That order matters at power-up, because RST_N follows VDDL up through its pull-up to the logic rail, and if VDDL read present first the flag would clear with no pulse. Both pull-ups hang on VBS, because latch edges kick VBD.

The detector and flag nodes carry 2 fF each of estimated wiring. A current-limited pull-down of DUMP, tried against a kick into IOUT at the release, was taken out again (doc/notes, sequencing-gate-lag).

The reset bench (benches/reset.sp) runs two copies of brace_bias, with the instance line of brace_core and DUMP loaded by the 19 latches' input gates. One sees VDD first, VDDL 2 us later and a 1 us RST_N pulse 1.8 us after VDDL reaches 1.08 V. VDDL then falls at 0.1 V/us to 0.3 V and rises again, which reads both senses' thresholds, and a second 1 us pulse starts 1 us after VDDL passes 1.08 V. The other copy sees VDDL first and VDD after it. RST_N follows VDDL but for the pulses. The project rows reset_set, reset_clear, vddl_sense_margin and reset_order_margin hold the results at every corner over 20 mismatch samples. In `signoff sim signoff/brace.toml reset --corner typ,slow,slow_hot,fast -j 8` (2026-12-22) every flag came up set and every pulse cleared it:

| Corner | VDDL read present | VDDL read missing | RST_N read released | Margin to 1.08 V | Order margin | Flag cleared after RST_N falls |
|---|---|---|---|---|---|---|
| typ | 0.708 to 0.723 V | 0.593 to 0.605 V | 0.615 to 0.622 V | 357 to 372 mV | 89 to 105 mV | 131 to 150 ns |
| slow | 0.803 to 0.817 V | 0.694 to 0.709 V | 0.718 to 0.725 V | 263 to 278 mV | 80 to 96 mV | 124 to 146 ns |
| slow_hot | 0.688 to 0.703 V | 0.558 to 0.573 V | 0.577 to 0.584 V | 377 to 392 mV | 106 to 122 mV | 129 to 144 ns |
| fast | 0.708 to 0.723 V | 0.600 to 0.615 V | 0.626 to 0.632 V | 358 to 372 mV | 77 to 93 mV | 132 to 155 ns |

The thresholds are read on the 0.1 V/us ramps, so they include the senses' delay. At the first power-up VDDL was read present 13 to 31 ns before it reached 1.08 V, and DUMP fell 5 to 10 ns after RST_N rose. The eight crossed corners of runs/brace-crossed.toml, without mismatch (`signoff sim runs/brace-crossed.toml reset --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_high,ss_hot_bcs,ff_hot_low_wcs,ff_cold_wcs --samples 0 -j 8`, 2026-12-22), read VDDL present at 0.600 V (ff_hot_low_wcs) to 0.813 V (ss_cold_high), missing at 0.477 to 0.700 V, and RST_N released at 0.490 to 0.725 V, with order margins of 86 to 114 mV. Twenty mismatch samples at each of the two extremes (`signoff sim runs/brace-crossed.toml reset --corner ff_hot_low_wcs,ss_cold_high --samples 20 -j 8`, 2026-12-22) read VDDL present at 0.593 to 0.608 V and 0.806 to 0.821 V, RST_N released at 0.486 V at the lowest, and order margins of at least 80 mV.

Before this sizing, MND was 0.3 um by 10 um and MNR the same, and at slow 3 of 20 samples kept the flag set through the first pulse and 7 through the second (doc/notes, bias-vddl-sense).

## Testbenches

Both benches take the operating point with RST_N low, where the flag is forced clear and has a single DC solution, and then release the reset in time (RST_N rises over 100 ns from 100 ns). A DC sweep across the release is not safe: where a step fails to converge, ngspice restarts the operating point from scratch, and the flag comes back set, as it does at power-up (doc/notes, bias-static-release). Both print dump_v, the highest DUMP level where they measure, and say so when it is high.

benches/fullscale.sp holds IOUT at 1.2 V with every section bit high and the latches transparent, and averages the meter's current from 1.5 to 2.5 us. It also prints iout_drift_ua, the change from the microsecond before, which was at most 7.4e-5 uA. benches/compliance.sp holds IOUT at -0.1 V through the release, then ramps it to 1.3 V and back at 0.5 V/us. Each 10 mV level from 0 to 1.2 V is read on both slopes and the two readings are averaged, which cancels the current into the output's capacitance (about 40 nA) and the bias lines' slow drift. The figure is limited by the ramp rate: an earlier version of the deck that ramped twice as fast read 0.0018 LSB at slow, and the first compliance deck, a DC sweep that kept the flag at slow with this bias, read 4.8e-5 LSB and 25.5013 uA (ngspice 45 on that deck with the sign-off header for slow, 2026-12-20). Both set `.option trtol=1 xmu=0.4` (doc/notes, bias-bench-transient).

## Results

Every figure below is from `signoff sim` on 2026-12-20, on the netlists that `make views` builds from this tree. The margins are to the limits of 24.735 and 26.265 uA, in percent of 25.5 uA, and dump_v is the highest DUMP level over the window where the current is read.

| Row | Corner | Figure | dump_v (V) | Margin to the lower and upper limit |
|---|---|---|---|---|
| fullscale | typ | 25.509 uA | 8.0e-10 | 3.04%, 2.96% |
| fullscale | slow | 25.501 uA | -1.6e-11 | 3.01%, 2.99% |
| fullscale | slow_hot | 25.504 uA | 2.4e-8 | 3.01%, 2.99% |
| fullscale | fast | 25.516 uA | 4.0e-9 | 3.06%, 2.94% |
| fullscale | sf_cold | 25.513 uA | 8.4e-10 | 3.05%, 2.95% |
| fullscale | sf_hot | 25.506 uA | 9.9e-8 | 3.02%, 2.98% |
| fullscale | fs_cold | 25.514 uA | -8.9e-11 | 3.05%, 2.95% |
| fullscale | fs_hot | 25.507 uA | 3.3e-8 | 3.03%, 2.97% |
| fullscale | ss_cold_high | 25.511 uA | -6.3e-11 | 3.04%, 2.96% |
| fullscale | ss_hot_bcs | 25.504 uA | 2.4e-8 | 3.01%, 2.99% |
| fullscale | ff_hot_low_wcs | 25.509 uA | 1.6e-7 | 3.04%, 2.96% |
| fullscale | ff_cold_wcs | 25.516 uA | 4.0e-9 | 3.06%, 2.94% |
| compliance | slow | 0.00074 LSB, full scale 25.501 uA | 4.7e-10 | limit 0.25 LSB |

The figures come from one run, `signoff sim runs/brace-crossed.toml fullscale compliance --corner typ,slow,slow_hot,fast,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_high,ss_hot_bcs,ff_hot_low_wcs,ff_cold_wcs -j 2 --out build/signoff/bias`, and the compliance row's own run, `signoff sim signoff/brace.toml compliance --corner slow --out build/signoff/bias`, gave the same figure. A fullscale run takes about 28 s of CPU and a compliance run about 52 s. Compliance, which the row takes at slow only, read 0.0010 to 0.0015 LSB at the other 3.0 and 3.3 V corners and 0.0040 to 0.0081 LSB at the 3.6 V corners, still 30 times under the limit.

Those runs predate the latch's power-up capacitors and the extracted array in every deck. In the CI run of 2026-12-20 on tree cddf0e1 the fullscale row read 25.498 to 25.513 uA at the four corners, with iout_drift_ua at most 0.0026 uA, and the compliance row 0.0725 LSB at slow, a hundred times the 0.00074 LSB above and still under a third of the limit. The cause of that rise has not been traced: the bench reads each level on both slopes of a 0.5 V/us ramp, so anything that settles slowly and differently on the two slopes, such as the slow tail of the settling holds (doc/notes, sim-settling-release), is a candidate.

The cascodes raised VBC by 3 to 6 mV over the corners, because MN2 no longer carries 1.2 to 2.5% extra, so the source stack's VSD margin above its 1% loss point is that much smaller than the 0.09 to 0.1 V above.

Under mismatch, full scale spreads with a standard deviation of 1.65% at typ (seeds 1 to 30 of the kit's mismatch models on brace_bias and the array alone, section lines held, 2026-12-20). With MN0 and MN1 kept free of mismatch it was 0.61%, so about 1.5% comes from that pair, with 32 um2 of gate each. No row bounds this, since the fullscale row is taken without mismatch.

The settling bench, run on this tree with the cascoded bias (`signoff sim signoff/brace.toml settling --corner typ,slow_hot -j 2 --out build/signoff/bias`), gave 350.46 ns at typ and 429.41 ns at slow_hot, with VBP moving at most 0.031 mV.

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
