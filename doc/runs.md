# Runs outside CI

These runs are too long for CI. Their configurations are runs/brace-long.toml, which includes signoff/brace.toml and adds the benches below, and runs/brace-crossed.toml, which adds the crossed corners. Every figure here is from `signoff sim` on 2026-12-20, on the netlists that `make views` builds from tree cddf0e1 (the INL and model sections name their own tree and date, with the same circuits), with the unit array from its C-only extraction wherever a deck includes brace_core. The runs shared a loaded machine; the INL section gives its walks' times with the load they ran under, and doc/cpu.md the CPU times.

## Power sequencing (make sequencing)

Both decks drive brace_core and brace_load with every section bit following VDDL, as flip-flops that woke at 1 would, and RST_N following VDDL as a pull-up to the logic rail would hold it. The reference rises with VDD and, like the PMOS mirror that would feed it, fades as IREF comes within 0.1 V of VDD. sequencing_vdd_first ramps VDD first, then VDDL, drops VDDL for 10 us and brings it back; sequencing_vddl_first ramps VDDL first and VDD after it. RST_N is then pulsed low with VDDL present, and the first code (every section on) is written. The figure is the largest VOUT before that code, against the plan's 0.5 LSB (4.7 mV a step), and full scale after it shows the DAC left the dump.

`signoff sim runs/brace-long.toml sequencing_vdd_first sequencing_vddl_first --corner typ,slow,slow_hot,fast --samples 0 -j 3 --at ramp=1e-5,1e-3`:

| Deck | Corner | VDD ramp 10 us | VDD ramp 1 ms | Full scale after the code |
|---|---|---|---|---|
| sequencing_vdd_first | typ | 0.220 LSB | 0.220 LSB | 1.1990 V |
| sequencing_vdd_first | slow | 0.207 LSB | 0.148 LSB | 1.3057 V |
| sequencing_vdd_first | slow_hot | 0.187 LSB | 0.154 LSB | 1.3386 V |
| sequencing_vdd_first | fast | 0.321 LSB | 0.321 LSB | 1.0696 V |
| sequencing_vddl_first | typ | 0.220 LSB | 0.220 LSB | 1.1990 V |
| sequencing_vddl_first | slow | 0.203 LSB | 0.148 LSB | 1.3057 V |
| sequencing_vddl_first | slow_hot | 0.185 LSB | 0.154 LSB | 1.3386 V |
| sequencing_vddl_first | fast | 0.321 LSB | 0.321 LSB | 1.0696 V |

VDD last with CLK stopped high until the code is written (`signoff sim runs/brace-long.toml sequencing_vddl_first --corner typ,slow,slow_hot,fast --samples 0 --at clk_high=1`, VDD ramp 10 us): 0.222 LSB at typ (full scale 1.1990 V after the code); 0.206 LSB at slow (full scale 1.3057 V after the code); 0.200 LSB at slow_hot (full scale 1.3386 V after the code); 0.323 LSB at fast (full scale 1.0696 V after the code).

Four mismatch samples of each deck at typ with the 10 us ramp (`signoff sim runs/brace-long.toml sequencing_vdd_first sequencing_vddl_first --corner typ -j 2 --at ramp=1e-5`, the configuration's seed, so both decks draw the same four arrays): sequencing_vdd_first 0.219 LSB, 0.220 LSB, 0.220 LSB, 0.221 LSB (full scale 1.2136, 1.2088, 1.1915, 1.1900 V); sequencing_vddl_first 0.219 LSB, 0.220 LSB, 0.220 LSB, 0.221 LSB (full scale 1.2136, 1.2088, 1.1915, 1.1900 V).

Every run met the plan's 0.5 LSB, the largest at fast (0.32 LSB). At typ and fast the 10 us and the 1 ms ramps read the same, so the largest output there comes from the reset release rather than the ramp. Before the latch's power-up capacitors the same runs read up to 0.56 LSB during the 10 us ramp and 0.81 LSB at the release (doc/notes, sequencing-gate-lag). The decks use Gear integration with a charge tolerance of 1e-16: with the default, or with the trapezoidal rule, several runs stopped with 'timestep too small' at IREF as RST_N fell or while VDD ramped.


## Crossed corners (make crossed)

Each block's shortest bench once at the crossings that the specification's ranges allow, with runs/brace-crossed.toml: fullscale (bias and array), latch (brace_clock and the latches, at the row's four supply pairs), settling (the core and the load) and inl (the core, one walk without mismatch). `signoff sim runs/brace-crossed.toml fullscale latch settling inl --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_high,ss_hot_bcs,ff_hot_low_wcs,ff_cold_wcs --samples 0 -j 3`; the settling runs at ss_hot_bcs and ff_hot_low_wcs and the inl walks ran again with `--corner` naming them alone, as the first ones ran out of their time limit on the loaded machine (`signoff sim runs/brace-crossed.toml settling --corner ss_hot_bcs,ff_hot_low_wcs --samples 0 -j 2` and `signoff sim runs/brace-crossed.toml inl --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_high,ss_hot_bcs,ff_hot_low_wcs,ff_cold_wcs --samples 0 -j 5`).

| Corner | fullscale | latch delay, worst of 4 supply pairs | both_off_ns | settling | glitch rise / fall | inl without mismatch (DNL) |
|---|---|---|---|---|---|---|
| sf_cold | 25.510 uA | 6.77 ns | 0 | 350.6 ns | 4.54 / 4.77 LSB | stopped at 0.679 us; 0.01104 LSB (0.00991) with the longer release corners |
| sf_hot | 25.504 uA | 10.47 ns | 0 | 357.4 ns | 3.48 / 4.19 LSB | 0.02009 LSB (0.01987) |
| fs_cold | 25.511 uA | 6.49 ns | 0 | 351.6 ns | 4.78 / 5.61 LSB | 0.01201 LSB (0.01085) |
| fs_hot | 25.504 uA | 10.28 ns | 0 | 357.8 ns | 3.79 / 5.00 LSB | 0.02218 LSB (0.02150) |
| ss_cold_high | 25.507 uA | 8.16 ns | 0 | 426.0 ns | 4.07 / 4.19 LSB | 0.01147 LSB (0.01035) |
| ss_hot_bcs | 25.501 uA | 11.30 ns | 0 | 295.7 ns | 4.71 / 6.38 LSB | 0.01494 LSB (0.01426) |
| ff_hot_low_wcs | 25.507 uA | 9.62 ns | 0 | 426.0 ns | 2.84 / 3.38 LSB | 0.03277 LSB (0.03427) |
| ff_cold_wcs | 25.513 uA | 6.00 ns | 0 | 423.7 ns | 3.72 / 3.83 LSB | 0.01042 LSB (0.00958) |

Every block worked at every crossed corner and met its row where it has one: full scale 25.501 to 25.513 uA, at least 0.75 uA (2.9%) from each limit; the latch at most 11.30 ns (ss_hot_bcs, VDD 3.0 V, VDDL 1.08 V) with both_off_ns zero in all 32 runs (doc/latch.md has each pair); settling 295.7 to 426.0 ns. The inl walks read 0.010 to 0.033 LSB without mismatch. The walk at sf_cold stopped with 'timestep too small' at IREF 0.68 us into the run, 79 ns after the reset release, which is the simulator's failure rather than the circuit's (the settling and fullscale runs at sf_cold pass the same release). With the walk's corners through the release extended from 60 to 200 ns after it (INL section below), it ran through: `signoff sim runs/brace-crossed.toml inl --corner sf_cold --samples 0` read 0.01104 LSB (DNL 0.00991 LSB, dump_max_v 0) in 10.2 minutes.

Two earlier crossed runs of this step failed and were mended: with a junction gmin of 1e-11 in the sign-off options, the settling run at sf_hot read 2,331.7 ns, from an operating point that drifted (doc/design_review.rst, row 2.14); and with the DUMP pull-down limited to 1 uA, the fullscale run at fs_cold and five of the inl walks stopped at IREF. The figures above are from the mended tree.


## 2 MS/s alternating run, ten periods (make alternating-long)

brace_core and brace_load with the code alternating 0 and 255 at 2 MS/s for ten periods, then full scale and code 0 held 2 us each for the settled levels. `signoff sim runs/brace-long.toml alternating_long --corner typ,slow,slow_hot,fast -j 2`; typ and slow ran again with `--corner typ,slow`, as the first ones ran out of their 60-minute limit on the loaded machine.

| Corner | last step settled | last rise / last fall | VBP drift, last period, peak | VSWL drift, last period, peak | hold tail |
|---|---|---|---|---|---|
| typ | 349.49 ns | 329.87 / 349.49 ns | -0.106, -0.000, 1.849 mV | -0.347, -0.004, 65.735 mV | 0.0000 LSB |
| slow | 415.47 ns | 410.17 / 415.47 ns | -0.094, -0.000, 1.483 mV | -0.407, -0.003, 73.486 mV | 0.0090 LSB |
| slow_hot | 429.10 ns | 396.37 / 429.10 ns | -0.160, -0.001, 2.193 mV | -0.813, -0.001, 58.755 mV | 0.0094 LSB |
| fast | 282.13 ns | 273.37 / 282.13 ns | -0.075, -0.001, 1.554 mV | -0.119, -0.015, 73.183 mV | 0.0204 LSB |

The worst corner is slow_hot, where the CI row runs four periods: its last step there read 429.09 ns in CI, the same as in ten periods, so four periods show the drift. VSWL and VBP moved by 0.015 mV or less over the last period (the middle figure of each drift column) against 0.08 to 0.8 mV over all ten, so the drift has stopped growing by the tenth period.


## INL and test-mode rebuild (make linearity)

These walks were the inl and testmode rows' benches until the rows moved to the static transfer by superposition (next section). runs/brace-long.toml keeps them as inl_walk and testmode_walk, and the commands below ran them under their former names, inl and testmode. The walks take 10.4 to 17.3 minutes each on the extracted array with eight walks sharing the machine. `make linearity` runs the rows' own samples and corners, 80 inl walks and 20 testmode walks; these runs made 64 of them, on the netlists of tree f545a18, whose circuits and walk decks are those of cddf0e1 (2026-12-20):

- `signoff sim runs/brace-long.toml inl --corner fast,slow_hot -j 3 --out build/runs/linearity-fast-slow_hot`: 20 samples at fast and 20 at slow_hot;
- `signoff sim runs/brace-long.toml testmode --corner typ -j 3 --out build/runs/linearity-testmode`: the row's 20 samples at typ;
- `signoff sim runs/brace-long.toml inl --corner slow -j 2 --out build/runs/linearity-slow`: stopped after eight samples had started, to free the machine; samples 1, 2, 5 and 6 ended, and samples 3 and 4 stopped with 'timestep too small' at IREF at 0.679 us, 79 ns after the reset release (see below).

| Bench | Corner | Samples | Worst | Mean | Worst DNL (inl) or direct INL (testmode) | dump_max_v |
|---|---|---|---|---|---|---|
| inl | fast | 20 | 0.19499 LSB (sample 19) | 0.1419 LSB | 0.1509 LSB | 0.0002 V |
| inl | slow_hot | 20 | 0.17982 LSB (sample 19) | 0.1149 LSB | 0.1532 LSB | 0.0001 V |
| inl | slow | 4 of 20 | 0.17253 LSB (sample 6) | 0.1223 LSB | 0.1189 LSB | 0.0001 V |
| testmode (rebuild error) | typ | 20 | 0.01841 LSB (sample 14) | 0.0132 LSB | 0.18766 LSB | 0.0003 V |

Each sample's inl_max_lsb at fast, samples 1 to 20: 0.07502, 0.12622, 0.15391, 0.11551, 0.12732, 0.17853, 0.12267, 0.15828, 0.19368, 0.17859, 0.15113, 0.16487, 0.08809, 0.13016, 0.12874, 0.11089, 0.17365, 0.10841, 0.19499, 0.15652. At slow_hot: 0.05437, 0.10208, 0.13478, 0.10532, 0.08898, 0.14706, 0.10651, 0.09300, 0.15911, 0.15584, 0.10753, 0.12863, 0.07952, 0.10090, 0.07897, 0.09700, 0.13471, 0.10444, 0.17982, 0.13943. At slow, samples 1, 2, 5 and 6: 0.07238, 0.12147, 0.12273, 0.17253. The testmode rebuild errors at typ, samples 1 to 20: 0.01170, 0.01360, 0.01234, 0.01285, 0.01060, 0.00930, 0.01067, 0.01098, 0.01745, 0.01284, 0.01580, 0.01151, 0.01163, 0.01841, 0.01690, 0.01468, 0.01229, 0.01373, 0.01138, 0.01516. The testmode walk runs the 256 codes too, so its direct INL (0.06326 to 0.18766 LSB over the 20 samples) is an INL figure at typ for those 20 mismatch samples, from the testmode deck rather than the inl deck.

Every finished walk met the inl row's 1.0 LSB and the stretch goal's 0.5 LSB, the worst at 0.195 LSB, and every testmode sample met its 0.3 LSB. The run at fast repeats the earlier walks of its samples 1 to 4 (on tree cddf0e1) to the last digit. The inl walk has not been run at slow and typ with all 20 samples; the rows themselves now run in CI by superposition, with all their samples.

The two walks that stopped at slow, and the crossed walk at sf_cold that stopped at 0.679 us as well (Crossed corners above), stopped 79 ns after the release, after the walk's corners every 2 ns for 60 ns had ended. The walk now keeps its corners for 200 ns after the release, as the function bench does (doc/notes, sim-walk-tolerance). With that walk, scratch copies of samples 3 and 4 at slow ran through and read 0.14931 and 0.11255 LSB, and samples 1 and 2 at slow (`signoff sim runs/brace-long.toml inl --corner slow --samples 2 -j 2` on the new walk) read 0.07240 and 0.12145 LSB against 0.07238 and 0.12147 LSB with the old one, so the longer corners leave the settled levels as they were.

The first circuit's walks at fast (old latch, schematic array, `signoff sim runs/brace-long.toml inl --corner fast --samples 4`) read 0.1448, 0.1957, 0.1242 and 0.1142 LSB for samples 1 to 4, and its testmode walk at typ without mismatch a rebuild error of 0.01653 LSB.

## Walks against the static transfer (recorded cross-check)

The inl and testmode rows now take the static transfer by superposition (benches/static.sp, doc/measurements.md). The same 20 samples at fast and at slow_hot whose walks are recorded above were run by superposition with `signoff sim signoff/brace.toml inl --corner fast,slow_hot --samples 20 -j 5 --out build/runs/static-fast-slow_hot`, and the 20 samples at typ and slow with `signoff sim signoff/brace.toml inl --corner typ,slow --samples 20 -j 5 --out build/runs/static-typ-slow` (2026-12-21, the working tree on 5178699, with seven simulations on the machine). Both decks put the core first among the instances that draw mismatch, so sample N is the same array in both. The walk's figures are those of the INL section above; the testmode walk's rebuild error is beside the static run's at typ, whose test-mode readings come from the same superposition.

| Sample | fast, walk | fast, static | difference | slow_hot, walk | slow_hot, static | difference | testmode at typ, walk | testmode at typ, static |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.07502 | 0.07626 | +0.00124 | 0.05437 | 0.05768 | +0.00331 | 0.01170 | 0.00021 |
| 2 | 0.12622 | 0.12517 | -0.00105 | 0.10208 | 0.09940 | -0.00268 | 0.01360 | 0.00019 |
| 3 | 0.15391 | 0.15959 | +0.00568 | 0.13478 | 0.13827 | +0.00349 | 0.01234 | 0.00022 |
| 4 | 0.11551 | 0.11322 | -0.00229 | 0.10532 | 0.09889 | -0.00643 | 0.01285 | 0.00018 |
| 5 | 0.12732 | 0.13337 | +0.00605 | 0.08898 | 0.08712 | -0.00186 | 0.01060 | 0.00020 |
| 6 | 0.17853 | 0.17904 | +0.00051 | 0.14706 | 0.14792 | +0.00086 | 0.00930 | 0.00018 |
| 7 | 0.12267 | 0.12156 | -0.00111 | 0.10651 | 0.10118 | -0.00533 | 0.01067 | 0.00020 |
| 8 | 0.15828 | 0.15288 | -0.00540 | 0.09300 | 0.09043 | -0.00257 | 0.01098 | 0.00021 |
| 9 | 0.19368 | 0.18712 | -0.00656 | 0.15911 | 0.15245 | -0.00666 | 0.01745 | 0.00021 |
| 10 | 0.17859 | 0.16885 | -0.00974 | 0.15584 | 0.14802 | -0.00782 | 0.01284 | 0.00024 |
| 11 | 0.15113 | 0.14980 | -0.00133 | 0.10753 | 0.10308 | -0.00445 | 0.01580 | 0.00023 |
| 12 | 0.16487 | 0.16989 | +0.00502 | 0.12863 | 0.13547 | +0.00684 | 0.01151 | 0.00018 |
| 13 | 0.08809 | 0.08576 | -0.00233 | 0.07952 | 0.06451 | -0.01501 | 0.01163 | 0.00025 |
| 14 | 0.13016 | 0.12608 | -0.00408 | 0.10090 | 0.08871 | -0.01219 | 0.01841 | 0.00022 |
| 15 | 0.12874 | 0.13052 | +0.00178 | 0.07897 | 0.07321 | -0.00576 | 0.01690 | 0.00024 |
| 16 | 0.11089 | 0.09858 | -0.01231 | 0.09700 | 0.08559 | -0.01141 | 0.01468 | 0.00024 |
| 17 | 0.17365 | 0.17897 | +0.00532 | 0.13471 | 0.13402 | -0.00069 | 0.01229 | 0.00025 |
| 18 | 0.10841 | 0.11117 | +0.00276 | 0.10444 | 0.10767 | +0.00323 | 0.01373 | 0.00018 |
| 19 | 0.19499 | 0.19253 | -0.00246 | 0.17982 | 0.17924 | -0.00058 | 0.01138 | 0.00018 |
| 20 | 0.15652 | 0.15410 | -0.00242 | 0.13943 | 0.13548 | -0.00395 | 0.01516 | 0.00025 |

Sample by sample the largest |INL| moved by -0.0123 to +0.0061 LSB at fast and -0.0150 to +0.0068 LSB at slow_hot. The worst sample is 19 at both corners either way: 0.19253 against 0.19499 LSB at fast and 0.17924 against 0.17982 LSB at slow_hot. The differences come from the walk's reading, which is taken 400 ns after each move while VBC and VBP still settle (doc/notes, sim-walk-tail). The testmode walk's rebuild error of 0.009 to 0.018 LSB was the same reading: the superposition's test-mode readings and direct transfer come from one DC solution and agree within 0.00018 to 0.00025 LSB. At typ and slow the static runs read 0.06483 to 0.18542 LSB and 0.07237 to 0.18816 LSB. Every one of the 80 runs printed dump_max_v of 0.0000 V and a ramp split of at most 0.00051 LSB.

The off currents of these runs are taken in reset, before the release. Fast sample 1 was also run with the reset released first and the sections turned off by their section bits (a scratch copy of the deck, 2026-12-21): the off currents of the two runs agreed within 0.5 pA summed over the 19 sections, 5e-6 LSB, and the two INL curves within 0.00006 LSB at every code.

## Static walk

The static_walk row holds the superposition against a walk of the 256 codes in time on the same netlist and mismatch sample: benches/static_walk.sp on brace_static, one section turned on or off a step in Gray order, each code held 8 us, with the time step let grow to 1 us while the output settles (doc/notes, sim-walk-tail). It runs in the inl bench, in the inl row's first two samples at typ (doc/cpu.md, The static walk's place in CI). The runs below used `signoff sim signoff/brace.toml inl --corner typ --samples 2` on the working tree that became 677ec46 (2026-12-21, scratch output folders), with up to seven simulations on the machine.

| Run | Sample | static_error_lsb | at code | section_error_lsb | Walk's time |
|---|---|---|---|---|---|
| the tree as it is | 1 | 0.00117 | 245 | 0.00069 (U15) | 15 min |
| the tree as it is | 2 | 0.00078 | 253 | 0.00101 (U15) | 15 min |
| tests/faults/sections_bridged.patch applied to a copy, then `make views` | 1 | 0.19928 | 29 | 0.00080 (U15) | 17 min |
| the same | 2 | 0.19991 | 20 | 0.00089 (U15) | 17 min |

The patch is a deliberate test bug: a 100 MOhm bridge from U2's switch gate to U1's switch source, which couples the two sections in DC. The row failed with it at both samples, 20 times its limit, at codes 20 and 29, where U1 is on and U2 off. The sections' currents at full scale still matched their on curves within 0.0009 LSB, because every section is on there: the row names a coupling by the codes where it misses, and a misalignment of the draws by the sections at full scale. The patch is not a [[fault]] of the CI configuration, because each try costs two walks.

Two earlier walks read worse. A walk in counting order with every carry held 8 us and every other multiple of 8 held 4 us read 0.0055 and 0.0062 LSB and took 20 minutes a sample. A walk in Gray order that read each code 400 ns after its step read 0.013 and 0.018 LSB, near full scale after the steps that moved B3. Letting the time step grow to 2 us in place of 1 us read 0.0021 and 0.0024 LSB in the same time.

## Model parameters and INL yield (make model-yield)

`make model-yield` (2026-12-21, the tree that added the model) ran the model bench's section and load runs at fast through `signoff sim runs/brace-long.toml model_parameters` (build/runs/model-parameters), the unit's Monte Carlo of 200 instances at fast, and 2,000 mismatch draws of the model (build/runs/model-yield). The unit sigma came out at 0.9974%. The largest |INL| averaged 0.14345 LSB over the draws, its 99.9th percentile was 0.31166 LSB and the worst draw 0.31730 LSB, so all 2,000 draws were within 0.5 LSB (doc/model.md, histogram doc/plots/model_yield.png). The model's parameters at fast were a unit current of 100.070 nA, 126.0 MOhm of output resistance at full scale, R_0 41.920 kOhm, C_out 1008.8 fF and latch delays of 3.60 ns (off) and 6.32 ns (on).

