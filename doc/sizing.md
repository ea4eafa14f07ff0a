# Unit cell sizing

Each of the 255 units (brace_unit) is a source of two hv PMOS in series, 0.35 um by 8 um each, under a 3 um by 2 um cascode. Each section's switch pair (brace_switch) is two 0.3 um by 0.6 um hv PMOS, sized for one unit and instantiated with m equal to the section's unit count. These sizes meet sigma(I)/I of 1.0% at every corner and keep all three devices saturated at slow_hot, with the statistical margin and the bias spread taken out of the headroom first.

The sizes are written by `python3 -m brace.sizing`, which reads the kit data in brace/hv_pmos_corners.csv and rewrites xschem/brace_unit.sch and xschem/brace_switch.sch. The schematics are generated in full, so a change goes into the tool and never into the sheets. The method follows section 2 of Albiol, González and Alarcón, "Improved Design Methodology for High-Speed High-Accuracy Current Steering D/A Converters".

| Device | Instance | W (um) | L (um) | What sets it |
|---|---|---|---|---|
| CS | MCS1, MCS2 in series | 0.35 | 8 each | least area with sigma(I)/I at or below 1.0% at every corner |
| CAS | MCAS | 3 | 2 | lowest saturation voltage at slow_hot, within 10 mV, for the least area |
| SWP, SWN | MSWP, MSWN, per unit | 0.3 | 0.6 | narrowest width, with L placing S nearest the middle of its window |

Every device has as, ad, ps and pd. End diffusions are 0.34 um long, and the diffusion shared by the two source segments is 0.38 um, half to each side. The unit carries 0.5 fF of local wiring on D and 0.3 fF on the CS-CAS node, both returned to VDD because the cell has no VSS pin. The section lines are wired in the drawn array, whose extraction carries their capacitance, and the IOUT wiring is loaded in brace_core, so brace_switch has no wire load of its own.

## Matching

The unit-current bound for |INL| under 0.5 LSB at 99.9% yield is 1/(2 C sqrt(2^7)) with C = inv_norm(0.9995) = 3.29, which is 1.34% (the paper's eq. 1). We design for 1.0%.

The paper's eq. 2 is written for the difference of a pair, while the kit draws every device on its own (sg13g2_moshv_mismatch.lib). For one hv PMOS that is A_VT = 4.5 mV um and A_beta = 0.4% um on VT and mobility, plus 3 nm on W and on L. The tool therefore computes, for a stack of N equal segments of W by L,

    (sigma(I)/I)^2 = ((A_VT gm/Id)^2 k + A_beta^2) / (W N L) + (s_W 3 nm / W)^2 / N + (s_L 3 nm / L)^2 / N

with every device quantity simulated at 100 nA at each corner:

- gm/Id is taken from the kit's models. For a square-law device gm/Id = 2/(VGS - VT), so 2 Id/gm is what eq. 2 calls the overdrive, and it is the figure that sets the VT term in moderate inversion too. PSP at 100 nA is not square law, and VT is not well defined there, so we never use VGS - VT itself.
- k = N times the sum of w_i^2, where w_i is each segment's share of gm. A series stack in saturation leans on its drain-side segment (0.70 of gm for two segments, 0.57 for three), so the VT term is 1.15 to 1.25 times what the total area alone gives. k is 1 for one device.
- s_W and s_L are d ln I / d ln W and d ln I / d ln L of the stack. Narrow-width effects make s_W 0.67 for our 0.35 um source at fast, not 1.

For the chosen source at fast this gives 4.5 mV x 4.39 /V x sqrt(1.15 / 5.6 um2) = 0.90% from VT, 0.17% from mobility, 0.40% from the width draw and 0.03% from the length draw, 0.999% in all.

## Headroom

The worst case is slow_hot, with VDD at 3.0 V and full scale at +3% on the rppd at its wcs sheet and 105 C, VOUT,max = 1.376 V. Three saturation voltages, the statistical margin and the bias spread share the remaining 1.624 V.

The saturation voltage of a device is the VSD at which its current falls 1% below the saturation line fitted between 1.0 and 1.5 V. It is measured on a drain sweep at the VSG that gives 100 nA. PSP's own vdss describes only one segment and misses the stack, which is why we measure. For the chosen stack at slow_hot 2 Id/gm is 0.66 V, while its saturation voltage is 0.43 V. A short device whose current rises above that fitted line at low VSD has no edge by this rule and is left out (L = 0.4 um, and 0.5 to 0.6 um at high source-body voltage).

The margin is S times the largest of the four gate-bound sigmas of eq. 12, with S = 3z and z = inv_norm(0.999^(1/510)) = 4.62. The factor 3 covers the three saturation conditions of eq. 11, and z covers both bounds of all 255 units at the yield. The four bounds are taken for our PMOS cell as follows, with the variance of a VSG being A_VT^2 k/(W L) + (Id/gm)^2 ((sigma(I)/I)^2 + A_beta^2/(W L)):

| Bound | Condition | Variance | slow_hot |
|---|---|---|---|
| GP, lower | SW saturated against VOUT,max | VSG of SW, plus (VOUT,max sigma(I)/I)^2 | 17.4 mV |
| GP, upper | CAS saturated | VSG of SW plus VSG of CAS | 10.9 mV |
| VBC, upper | CS saturated | VT of the CS stack plus VSG of CAS | 2.8 mV |
| VBC, lower | CAS saturated | VSG of SW plus VSG of CAS | 10.9 mV |

sigma(I)/I is the design figure of 1.0% here. The VOUT,max term follows the paper and takes the unit's relative sigma over the full swing, which is conservative by sqrt(255) because full scale sums 255 units. The load is one resistor, whose spread is in the corners, so it adds no sigma.

| Share of the headroom at slow_hot | Volts |
|---|---|
| CS saturation | 0.428 |
| CAS saturation | 0.165 |
| SW saturation | 0.259 |
| S x largest bound sigma (13.85 x 17.4 mV) | 0.241 |
| spread of VBC and VSWL over corners | 0.500 |
| left over | 0.031 |
| total, 3.0 - 1.376 | 1.624 |

The switch takes more than the cascode because its width is held at the 0.3 um minimum, so that the 255 SWP drains add as little as possible to IOUT (about 0.16 fF each at slow_hot, 40 fF in all), and at 100 nA it sits in moderate inversion. The source is not held back by the headroom, since sigma(I)/I at fast binds first.

## The switch and the S node

The latch drives GP and GN between VDD (off) and a low level set by its clamp. We assume 1.0 V for that level at every corner. The switch then puts S one VSG above it, and that VSG includes a strong body effect, because the body is at VDD and S sits near 2 V. A 0.3 um by 0.6 um switch has VSG 0.64 V at slow_hot with its source at VDD, but 1.06 V in place.

The window for S is bounded below by SW saturation and above by CAS and CS saturation, each with one share (z sigma) of the margin:

    S_low  = VOUT,max + VSD,sat(SW) + z sigma
    S_high = VDD - VSD,sat(CS) - VSD,sat(CAS) - 2 z sigma

Its width is the bias spread plus what is left over. Among the 0.3 um switches the tool takes the length that puts S nearest the middle of the window at slow_hot, and requires S inside the window at every corner. The cascode source X is placed midway between S + VSD,sat(CAS) and VDD - VSD,sat(CS), and VBC follows from it.

## Figures for the bias design

Every corner is taken at VDD = 3.0 V, the lowest supply, with the gate low level at 1.0 V. VBP and the S window move up with VDD. The VSG of CAS and SW include their body effect at the source voltages below.

| Figure (V) | typ | slow | slow_hot | fast |
|---|---|---|---|---|
| VSG of the CS stack at 100 nA | 1.177 | 1.224 | 1.246 | 1.102 |
| VBP | 1.823 | 1.776 | 1.754 | 1.898 |
| 2 Id/gm of the CS stack | 0.548 | 0.477 | 0.664 | 0.455 |
| VSD the CS needs (saturation voltage) | 0.361 | 0.312 | 0.428 | 0.304 |
| X, the CS drain | 2.413 | 2.475 | 2.398 | 2.417 |
| VSG of CAS | 0.924 | 1.024 | 0.898 | 0.928 |
| VBC | 1.489 | 1.450 | 1.499 | 1.489 |
| saturation voltage of CAS | 0.138 | 0.116 | 0.165 | 0.115 |
| S window, low | 1.507 | 1.579 | 1.715 | 1.313 |
| S window, high | 2.351 | 2.414 | 2.246 | 2.440 |
| S with the gate at 1.0 V | 2.049 | 2.146 | 2.059 | 2.024 |
| VSG of SW at 100 nA a unit | 1.049 | 1.146 | 1.059 | 1.024 |
| saturation voltage of SW | 0.197 | 0.157 | 0.259 | 0.144 |
| VOUT,max | 1.234 | 1.342 | 1.376 | 1.098 |
| S x largest bound sigma | 0.226 | 0.237 | 0.241 | 0.212 |
| left over after the 0.50 V spread | 0.344 | 0.336 | 0.031 | 0.627 |
| sigma(I)/I (%) | 0.896 | 0.963 | 0.823 | 0.999 |

## Checks

tests/test_sizing.py holds the hand-worked cases (the 1.34% bound, z, the eq. 2 area, a single source and a two-segment stack, VOUT,max and one headroom budget), reruns the tool into a temporary folder and compares the schematics byte for byte, checks every written device against the model's range (W 0.30 to 10 um, L 0.40 to 10 um), and simulates the chosen devices at fast again to confirm that the table still matches the kit.

It also runs 200 separate instances of the netlisted brace_unit at fast with the kit's mismatch models and a fixed seed, biased from the tool's operating point, and compares the spread of their currents with the tool's figure. A sample sigma from 200 draws lies within 0.85 to 1.16 of the true one with 99.7% probability, and that is the tolerance. The run gives 0.997% against the tool's 0.999%. Runs of 400 units with two other seeds at each corner gave 0.96 to 1.01 of the tool's figure.

## Regenerating the table

`python3 -m brace.sizing --characterize` simulates every candidate in the tool's lists (sources of 1 to 6 segments, cascodes and switches at several source-body voltages) at the four corners and rewrites the table before sizing. It takes about three minutes on four threads and is needed only when the kit's models or the candidate lists change. The table is deterministic, so a rerun on the same kit gives the same file.

## Open points

- The gate low level of 1.0 V is our assumption for the latch clamp. The clamp's own mismatch is not in the bound sigmas and adds to the GP bounds.
- The figures are at VDD = 3.0 V for all four process and temperature corners. The signoff corners typ and fast run at 3.3 and 3.6 V, which only widens the windows.
- The source stack is 16 um long against the array's 11 um tile pitch, so the layout must fold the two segments side by side.
