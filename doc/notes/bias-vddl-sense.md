# VDDL sense too weak at slow: the DAC stayed at zero

The VDDL sense of the dump flag was MND, an hv NMOS of 0.3 um by 10 um with VDDL on its gate, against 200 nA of pull-up while it read VDDL missing. A DC sweep of lone hv NMOS devices at the twelve corners (a scratch deck under build/, 2026-12-22) gave that device 0.89 to 1.07 V of gate at 200 nA, 1.07 V at ss and -40 C. At the slow corner the rail's minimum, 1.08 V, left a few millivolts of overdrive, so under mismatch some samples never read VDDL present, and others took microseconds to do so. While the flag is set every section dumps, whatever the code.

No bench had shown it. The power-sequencing runs at slow had no mismatch, their mismatch samples ran at typ, and every static bench takes its operating point with VDDL already up, where the flag can settle with VDDL read present inside the hysteresis band.

## The bench

benches/reset.sp runs brace_bias alone through both power-up orders, a slow loss and return of VDDL and two 1 us RST_N pulses (doc/bias.md, Dump flag). On the first sizing (`signoff sim signoff/brace.toml reset --corner typ,slow,slow_hot,fast -j 8 --out build/signoff/reset-before`, 2026-12-22), at slow 3 of 20 samples kept the flag set through the first pulse, 1.8 us after VDDL reached 1.08 V, and 7 through the second, 1 us after a 0.1 V/us rise reached 1.08 V. On that rise VDDL was read present at 1.027 to 1.055 V at typ, 1.044 to 1.072 V at slow_hot and 1.003 to 1.031 V at fast, while at slow 7 samples read it present only once the rise had stopped at 1.08 V, and 13 not before the second pulse. So reset_clear failed at slow and vddl_sense_margin at every corner.

## The fix

MND and MNR (the RST_N shifter, the same device before) were widened. Widening MND alone would let VDDL read present before RST_N, which follows VDDL up at power-up, read released, and the flag would then clear with no pulse. So MNR has twice MND's width and works against half its pull-up, which puts its threshold about 0.1 V under MND's.

1. MND 3 um by 10 um, MNR 6 um by 10 um. VDDL was read present at 0.685 to 0.812 V and the order margin was 81 to 116 mV, over 20 samples at each of the four corners, of which one run at fast stopped (build/signoff/reset-a1, and below). The flag took 212 to 244 ns to clear after RST_N fell, and the two gates were 30 and 60 um2, so RST_N would have loaded the logic with about 0.3 pF.
2. MND 1.5 um by 5 um, MNR 3 um by 5 um, the same W/L on a quarter of the area. The mismatch spread rose from 2.5 to 3.5 mV (sigma of the VDDL threshold), the flag clears in 124 to 161 ns, and every row of the bench holds at every corner and crossed corner run (doc/bias.md, Dump flag). This is the design.

## The bench's own failures

The bench first ran with the sequencing decks' truncation tolerance of 1 and Gear integration, without their charge tolerance, which made it a third slower. One run at fast stopped with 'timestep too small' as RST_N fell for the second pulse. With the default truncation tolerance another stopped at MN1's cascode node during the VDD ramp. With abstol=1e-13 in place of the charge tolerance, one more stopped at the VDDL-first copy's RST_N, and at typ one flag went from VDD to 0 V in a single 4 ns time step while CLEAR and MISSING sat at 0 V, which the latch cannot do, so the run read the flag cleared at power-up. With the sequencing decks' chgtol=1e-16 all 80 runs went through, and the same 80 on the final sizing too.

## Other benches after the resize

The first CI run with the new sizing (tree 80bbfbb, 2026-12-22) failed two rows on the simulator, not the circuit. The power run at typ stopped with 'timestep too small' at IREF 0.3 ns into the code change at 3.2 us, and the static walk in both of its samples stopped at IREF at 0.53 us, 30 ns into RST_N's rise, before the walk's step limiter began at the end of that rise. Neither node is wired to MND or MNR, and the same decks ran through on the old sizing, so the new devices only moved the time steps. Short copies of the two decks (to 4 and 3 us) showed it: the power run went through with Gear integration, with trtol=1 and with chgtol=1e-16, and the walk with its step limiter starting at RST_N's rise or with chgtol=1e-16, but not with Gear.

The power deck now uses Gear integration and read 127.78 uW at typ (`signoff sim signoff/brace.toml power --corner typ --out build/runs/power-gear`; 127.88 uW with trtol=1 instead), against 127.54 uW in CI 15fad73. The static walk's limiter now starts with RST_N's rise and ends where it did, and the static_walk row read 0.00134 and 0.00119 LSB in its two samples (`signoff sim signoff/brace.toml inl --corner typ --samples 2 -j 2 --out build/runs/inl-walk-limiter`).

That CI run also ran the four reset rows at typ alone, because a row with samples and no corners runs its samples at typical only. The rows now name the four corners.
