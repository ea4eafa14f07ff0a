v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hv_nmos.sym} 200 100 0 0 {name=MN0 w=1u l=8u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {IREF diode, four 0.25 uA units; the pin sits about 0.85 V above VSS} 290 80 0 0 0.2 0.2 {}
C {hv_nmos.sym} 200 260 0 0 {name=MN1 w=1u l=8u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l5 lab=NM1}
C {lab_pin.sym} 180 260 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 220 290 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 260 0 1 {name=l8 lab=VSS}
T {1 uA into the 10-unit replica, through MNC1} 290 240 0 0 0.2 0.2 {}
C {hv_nmos.sym} 200 420 0 0 {name=MN2 w=1u l=8u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l9 lab=NM2}
C {lab_pin.sym} 180 420 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 220 450 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=l12 lab=VSS}
T {0.5 uA for the cascode gate, through MNC2} 290 400 0 0 0.2 0.2 {}
C {hv_nmos.sym} 200 580 0 0 {name=MN3 w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l13 lab=VBD}
C {lab_pin.sym} 180 580 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 220 610 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 580 0 1 {name=l16 lab=VSS}
T {0.25 uA sets the latches' standing current} 290 560 0 0 0.2 0.2 {}
C {hv_nmos.sym} 200 740 0 0 {name=MN5 w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l17 lab=VBS}
C {lab_pin.sym} 180 740 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 220 770 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 740 0 1 {name=l20 lab=VSS}
T {0.25 uA for the detector's own pull-ups} 290 720 0 0 0.2 0.2 {}
C {hv_nmos.sym} 200 900 0 0 {name=MN4 w=1u l=8u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l21 lab=VSWL}
C {lab_pin.sym} 180 900 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 220 930 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l24 lab=VSS}
T {0.5 uA down the clamp-level chain} 290 880 0 0 0.2 0.2 {}
C {hv_pmos.sym} 200 1060 0 0 {name=MRCS1 w=0.35u l=8u ng=1 m=10 as=0.119p ad=0.0665p ps=1.38u pd=0.73u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l25 lab=RS1}
C {lab_pin.sym} 180 1060 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 220 1030 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 1060 0 1 {name=l28 lab=VDD}
T {replica source: the unit's stack, m=10} 290 1040 0 0 0.2 0.2 {}
C {hv_pmos.sym} 200 1220 0 0 {name=MRCS2 w=0.35u l=8u ng=1 m=10 as=0.0665p ad=0.119p ps=0.73u pd=1.38u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l29 lab=RX}
C {lab_pin.sym} 180 1220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 220 1190 0 1 {name=l31 lab=RS1}
C {lab_pin.sym} 220 1220 0 1 {name=l32 lab=VDD}
C {hv_pmos.sym} 720 100 0 0 {name=MRCAS w=3u l=2u ng=1 m=10 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 700 100 0 0 {name=l34 lab=VBC}
C {lab_pin.sym} 740 70 0 1 {name=l35 lab=RX}
C {lab_pin.sym} 740 100 0 1 {name=l36 lab=VDD}
T {gate of the sources on the cascode drain, so the replica source sees the array's VSD} 810 80 0 0 0.2 0.2 {}
C {hv_pmos.sym} 720 260 0 0 {name=MC w=1u l=13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l37 lab=VBC}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=VBC}
C {lab_pin.sym} 740 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 740 260 0 1 {name=l40 lab=VDD}
T {puts the source VSD about 0.1 V above its 1% loss point at every corner} 810 240 0 0 0.2 0.2 {}
C {hv_pmos.sym} 720 420 0 0 {name=MBD w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l41 lab=VBD}
C {lab_pin.sym} 700 420 0 0 {name=l42 lab=VBD}
C {lab_pin.sym} 740 390 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 740 420 0 1 {name=l44 lab=VDD}
T {five of the latch's standing-current devices, 50 nA each} 810 400 0 0 0.2 0.2 {}
C {hv_pmos.sym} 720 580 0 0 {name=MBS w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l45 lab=VBS}
C {lab_pin.sym} 700 580 0 0 {name=l46 lab=VBS}
C {lab_pin.sym} 740 550 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 740 580 0 1 {name=l48 lab=VDD}
T {a line of its own, so latch edges on VBD can't lift the sense nodes} 810 560 0 0 0.2 0.2 {}
C {hv_pmos.sym} 720 740 0 0 {name=MY w=1u l=3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 700 740 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 740 710 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 740 740 0 1 {name=l52 lab=VDD}
T {switch source target, about VDD - 1.0 V} 810 720 0 0 0.2 0.2 {}
C {hv_pmos.sym} 720 900 0 0 {name=MSR w=0.3u l=0.6u ng=1 m=5 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l53 lab=GLR}
C {lab_pin.sym} 700 900 0 0 {name=l54 lab=GLR}
C {lab_pin.sym} 740 870 0 1 {name=l55 lab=Y}
C {lab_pin.sym} 740 900 0 1 {name=l56 lab=VDD}
T {switch replica at 100 nA a unit, bulk at VDD as in the array} 810 880 0 0 0.2 0.2 {}
C {hv_pmos.sym} 720 1060 0 0 {name=MCR w=8u l=0.5u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 1 {name=l57 lab=VSWL}
C {lab_pin.sym} 700 1060 0 0 {name=l58 lab=VSWL}
C {lab_pin.sym} 740 1030 0 1 {name=l59 lab=GLR}
C {lab_pin.sym} 740 1060 0 1 {name=l60 lab=GLR}
T {ten latch clamps at 50 nA each, bulk on source as in the latch} 810 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1220 0 0 {name=CBP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1190 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 720 1250 0 0 {name=l62 lab=VBP}
T {1.35 pF, beside the array's own gates} 810 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 100 0 0 {name=CBC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1240 130 0 0 {name=l64 lab=VBC}
T {0.6 pF} 1330 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 260 0 0 {name=CSW model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 230 0 0 {name=l65 lab=VSWL}
C {lab_pin.sym} 1240 290 0 0 {name=l66 lab=VSS}
T {1.35 pF takes the clamp gates' coupling} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 420 0 0 {name=CBD model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 390 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1240 450 0 0 {name=l68 lab=VBD}
T {0.34 pF} 1330 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 580 0 0 {name=CBS model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 550 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1240 610 0 0 {name=l70 lab=VBS}
T {0.15 pF} 1330 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 740 0 0 {name=CREF model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 710 0 0 {name=l71 lab=IREF}
C {lab_pin.sym} 1240 770 0 0 {name=l72 lab=VSS}
T {0.34 pF} 1330 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 870 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 1240 930 0 0 {name=l74 lab=VDD}
T {bias lines across the array} 1330 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1060 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 1030 0 0 {name=l75 lab=VBC}
C {lab_pin.sym} 1240 1090 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1240 1220 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1240 1190 0 0 {name=l77 lab=VSWL}
C {lab_pin.sym} 1240 1250 0 0 {name=l78 lab=VSS}
T {line along the 19 latches} 1330 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 100 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1760 70 0 0 {name=l79 lab=VBD}
C {lab_pin.sym} 1760 130 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1760 260 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1760 230 0 0 {name=l81 lab=DUMP}
C {lab_pin.sym} 1760 290 0 0 {name=l82 lab=VSS}
C {hv_pmos.sym} 1760 420 0 0 {name=MPU1 w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 1 {name=l83 lab=DETB}
C {lab_pin.sym} 1740 420 0 0 {name=l84 lab=VBS}
C {lab_pin.sym} 1780 390 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1780 420 0 1 {name=l86 lab=VDD}
T {100 nA pull-up of the VDDL sense} 1850 400 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1760 580 0 0 {name=MPU2 w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 610 0 1 {name=l87 lab=RL}
C {lab_pin.sym} 1740 580 0 0 {name=l88 lab=VBS}
C {lab_pin.sym} 1780 550 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 580 0 1 {name=l90 lab=VDD}
T {100 nA pull-up of the RST_N shifter} 1850 560 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1760 740 0 0 {name=MPH1 w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 770 0 1 {name=l91 lab=HYS}
C {lab_pin.sym} 1740 740 0 0 {name=l92 lab=VBS}
C {lab_pin.sym} 1780 710 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1780 740 0 1 {name=l94 lab=VDD}
T {extra 100 nA while VDDL reads missing} 1850 720 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1760 900 0 0 {name=MPH2 w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 930 0 1 {name=l95 lab=DETB}
C {lab_pin.sym} 1740 900 0 0 {name=l96 lab=PRESENT}
C {lab_pin.sym} 1780 870 0 1 {name=l97 lab=HYS}
C {lab_pin.sym} 1780 900 0 1 {name=l98 lab=VDD}
T {0.1 to 0.14 V of hysteresis} 1850 880 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1760 1060 0 0 {name=MND w=1.5u l=5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 1 {name=l99 lab=DETB}
C {lab_pin.sym} 1740 1060 0 0 {name=l100 lab=VDDL}
C {lab_pin.sym} 1780 1090 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1780 1060 0 1 {name=l102 lab=VSS}
T {W/L 0.3: VDDL reads present from 0.59 to 0.82 V, well under its 1.08 V minimum} 1850 1040 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1760 1220 0 0 {name=MNR w=3u l=5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1190 0 1 {name=l103 lab=RL}
C {lab_pin.sym} 1740 1220 0 0 {name=l104 lab=RST_N}
C {lab_pin.sym} 1780 1250 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1780 1220 0 1 {name=l106 lab=VSS}
T {twice MND's width on half its current, so RST_N reads released about 0.1 V before VDDL reads present} 1850 1200 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2280 100 0 0 {name=MI1P w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 130 0 1 {name=l107 lab=PRESENT}
C {lab_pin.sym} 2260 100 0 0 {name=l108 lab=DETB}
C {lab_pin.sym} 2300 70 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2300 100 0 1 {name=l110 lab=VDD}
C {hv_nmos.sym} 2280 260 0 0 {name=MI1N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 230 0 1 {name=l111 lab=PRESENT}
C {lab_pin.sym} 2260 260 0 0 {name=l112 lab=DETB}
C {lab_pin.sym} 2300 290 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2300 260 0 1 {name=l114 lab=VSS}
C {hv_pmos.sym} 2280 420 0 0 {name=MI2P w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 450 0 1 {name=l115 lab=MISSING}
C {lab_pin.sym} 2260 420 0 0 {name=l116 lab=PRESENT}
C {lab_pin.sym} 2300 390 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2300 420 0 1 {name=l118 lab=VDD}
C {hv_nmos.sym} 2280 580 0 0 {name=MI2N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 550 0 1 {name=l119 lab=MISSING}
C {lab_pin.sym} 2260 580 0 0 {name=l120 lab=PRESENT}
C {lab_pin.sym} 2300 610 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2300 580 0 1 {name=l122 lab=VSS}
C {hv_pmos.sym} 2280 740 0 0 {name=MI3P w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 770 0 1 {name=l123 lab=RELEASED}
C {lab_pin.sym} 2260 740 0 0 {name=l124 lab=RL}
C {lab_pin.sym} 2300 710 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2300 740 0 1 {name=l126 lab=VDD}
C {hv_nmos.sym} 2280 900 0 0 {name=MI3N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 870 0 1 {name=l127 lab=RELEASED}
C {lab_pin.sym} 2260 900 0 0 {name=l128 lab=RL}
C {lab_pin.sym} 2300 930 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2300 900 0 1 {name=l130 lab=VSS}
C {hv_pmos.sym} 2280 1060 0 0 {name=MI4P w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1090 0 1 {name=l131 lab=RESET}
C {lab_pin.sym} 2260 1060 0 0 {name=l132 lab=RELEASED}
C {lab_pin.sym} 2300 1030 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2300 1060 0 1 {name=l134 lab=VDD}
C {hv_nmos.sym} 2280 1220 0 0 {name=MI4N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1190 0 1 {name=l135 lab=RESET}
C {lab_pin.sym} 2260 1220 0 0 {name=l136 lab=RELEASED}
C {lab_pin.sym} 2300 1250 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2300 1220 0 1 {name=l138 lab=VSS}
C {hv_pmos.sym} 2800 100 0 0 {name=MC1P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l139 lab=CL1}
C {lab_pin.sym} 2780 100 0 0 {name=l140 lab=RELEASED}
C {lab_pin.sym} 2820 70 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2820 100 0 1 {name=l142 lab=VDD}
T {CLEAR = RST_N low with VDDL present} 2890 80 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2800 260 0 0 {name=MC2P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l143 lab=CLEAR}
C {lab_pin.sym} 2780 260 0 0 {name=l144 lab=MISSING}
C {lab_pin.sym} 2820 230 0 1 {name=l145 lab=CL1}
C {lab_pin.sym} 2820 260 0 1 {name=l146 lab=VDD}
C {hv_nmos.sym} 2800 420 0 0 {name=MC1N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l147 lab=CLEAR}
C {lab_pin.sym} 2780 420 0 0 {name=l148 lab=RELEASED}
C {lab_pin.sym} 2820 450 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2820 420 0 1 {name=l150 lab=VSS}
C {hv_nmos.sym} 2800 580 0 0 {name=MC2N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=l151 lab=CLEAR}
C {lab_pin.sym} 2780 580 0 0 {name=l152 lab=MISSING}
C {lab_pin.sym} 2820 610 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2820 580 0 1 {name=l154 lab=VSS}
C {hv_pmos.sym} 2800 740 0 0 {name=MF1P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l155 lab=FL1}
C {lab_pin.sym} 2780 740 0 0 {name=l156 lab=CLEAR}
C {lab_pin.sym} 2820 710 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2820 740 0 1 {name=l158 lab=VDD}
T {dump flag: set while VDDL is missing, cleared only by CLEAR} 2890 720 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2800 900 0 0 {name=MF2P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l159 lab=FLAG}
C {lab_pin.sym} 2780 900 0 0 {name=l160 lab=FLAGB}
C {lab_pin.sym} 2820 870 0 1 {name=l161 lab=FL1}
C {lab_pin.sym} 2820 900 0 1 {name=l162 lab=VDD}
C {hv_nmos.sym} 2800 1060 0 0 {name=MF1N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 1 {name=l163 lab=FLAG}
C {lab_pin.sym} 2780 1060 0 0 {name=l164 lab=CLEAR}
C {lab_pin.sym} 2820 1090 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2820 1060 0 1 {name=l166 lab=VSS}
C {hv_nmos.sym} 2800 1220 0 0 {name=MF2N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1190 0 1 {name=l167 lab=FLAG}
C {lab_pin.sym} 2780 1220 0 0 {name=l168 lab=FLAGB}
C {lab_pin.sym} 2820 1250 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 2820 1220 0 1 {name=l170 lab=VSS}
C {hv_pmos.sym} 3320 100 0 0 {name=MG1P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 130 0 1 {name=l171 lab=FG1}
C {lab_pin.sym} 3300 100 0 0 {name=l172 lab=MISSING}
C {lab_pin.sym} 3340 70 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 3340 100 0 1 {name=l174 lab=VDD}
C {hv_pmos.sym} 3320 260 0 0 {name=MG2P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 290 0 1 {name=l175 lab=FLAGB}
C {lab_pin.sym} 3300 260 0 0 {name=l176 lab=FLAG}
C {lab_pin.sym} 3340 230 0 1 {name=l177 lab=FG1}
C {lab_pin.sym} 3340 260 0 1 {name=l178 lab=VDD}
C {hv_nmos.sym} 3320 420 0 0 {name=MG1N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 390 0 1 {name=l179 lab=FLAGB}
C {lab_pin.sym} 3300 420 0 0 {name=l180 lab=MISSING}
C {lab_pin.sym} 3340 450 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 3340 420 0 1 {name=l182 lab=VSS}
C {hv_nmos.sym} 3320 580 0 0 {name=MG2N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 550 0 1 {name=l183 lab=FLAGB}
C {lab_pin.sym} 3300 580 0 0 {name=l184 lab=FLAG}
C {lab_pin.sym} 3340 610 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 3340 580 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3320 740 0 0 {name=CFL model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3320 710 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 3320 770 0 0 {name=l188 lab=FLAG}
T {pulls the flag set as VDD ramps, whatever VDDL does} 3410 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3320 900 0 0 {name=CFLB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3320 870 0 0 {name=l189 lab=FLAGB}
C {lab_pin.sym} 3320 930 0 0 {name=l190 lab=VSS}
C {hv_pmos.sym} 3320 1060 0 0 {name=MO1P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1090 0 1 {name=l191 lab=DO1}
C {lab_pin.sym} 3300 1060 0 0 {name=l192 lab=FLAG}
C {lab_pin.sym} 3340 1030 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3340 1060 0 1 {name=l194 lab=VDD}
T {DUMP = flag or RST_N low} 3410 1040 0 0 0.2 0.2 {}
C {hv_pmos.sym} 3320 1220 0 0 {name=MO2P w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1250 0 1 {name=l195 lab=KEEP}
C {lab_pin.sym} 3300 1220 0 0 {name=l196 lab=RESET}
C {lab_pin.sym} 3340 1190 0 1 {name=l197 lab=DO1}
C {lab_pin.sym} 3340 1220 0 1 {name=l198 lab=VDD}
C {hv_nmos.sym} 3840 100 0 0 {name=MO1N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 70 0 1 {name=l199 lab=KEEP}
C {lab_pin.sym} 3820 100 0 0 {name=l200 lab=FLAG}
C {lab_pin.sym} 3860 130 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 3860 100 0 1 {name=l202 lab=VSS}
C {hv_nmos.sym} 3840 260 0 0 {name=MO2N w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 230 0 1 {name=l203 lab=KEEP}
C {lab_pin.sym} 3820 260 0 0 {name=l204 lab=RESET}
C {lab_pin.sym} 3860 290 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 3860 260 0 1 {name=l206 lab=VSS}
C {hv_pmos.sym} 3840 420 0 0 {name=MO3P w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 450 0 1 {name=l207 lab=DUMP}
C {lab_pin.sym} 3820 420 0 0 {name=l208 lab=KEEP}
C {lab_pin.sym} 3860 390 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 3860 420 0 1 {name=l210 lab=VDD}
T {drives the 19 latch DUMP inputs} 3930 400 0 0 0.2 0.2 {}
C {hv_nmos.sym} 3840 580 0 0 {name=MO3N w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 550 0 1 {name=l211 lab=DUMP}
C {lab_pin.sym} 3820 580 0 0 {name=l212 lab=KEEP}
C {lab_pin.sym} 3860 610 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 3860 580 0 1 {name=l214 lab=VSS}
C {hv_nmos.sym} 4360 100 0 0 {name=MNC1 w=1u l=8u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 70 0 1 {name=l215 lab=VBP}
C {lab_pin.sym} 4340 100 0 0 {name=l216 lab=VCN}
C {lab_pin.sym} 4380 130 0 1 {name=l217 lab=NM1}
C {lab_pin.sym} 4380 100 0 1 {name=l218 lab=VSS}
T {cascode of MN1, which holds its drain at MN0's VDS whatever VBP does} 4450 80 0 0 0.2 0.2 {}
C {hv_nmos.sym} 4360 260 0 0 {name=MNC2 w=1u l=8u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 230 0 1 {name=l219 lab=VBC}
C {lab_pin.sym} 4340 260 0 0 {name=l220 lab=VCN}
C {lab_pin.sym} 4380 290 0 1 {name=l221 lab=NM2}
C {lab_pin.sym} 4380 260 0 1 {name=l222 lab=VSS}
T {cascode of MN2} 4450 240 0 0 0.2 0.2 {}
C {hv_nmos.sym} 4360 420 0 0 {name=MNB1 w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 390 0 1 {name=l223 lab=NB}
C {lab_pin.sym} 4340 420 0 0 {name=l224 lab=NB}
C {lab_pin.sym} 4380 450 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 4380 420 0 1 {name=l226 lab=VSS}
T {VCN is two unit VGS at the mirror's own density,} 4450 400 0 0 0.2 0.2 {}
C {hv_nmos.sym} 4360 580 0 0 {name=MNB2 w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 550 0 1 {name=l227 lab=VCN}
C {lab_pin.sym} 4340 580 0 0 {name=l228 lab=VCN}
C {lab_pin.sym} 4380 610 0 1 {name=l229 lab=NB}
C {lab_pin.sym} 4380 580 0 1 {name=l230 lab=VSS}
T {so the cascode sources sit one VGS up, as MN0's drain does} 4450 560 0 0 0.2 0.2 {}
C {hv_pmos.sym} 4360 740 0 0 {name=MPB w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 770 0 1 {name=l231 lab=VCN}
C {lab_pin.sym} 4340 740 0 0 {name=l232 lab=VP6}
C {lab_pin.sym} 4380 710 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 4380 740 0 1 {name=l234 lab=VDD}
T {0.25 uA down the VCN stack} 4450 720 0 0 0.2 0.2 {}
C {hv_nmos.sym} 4360 900 0 0 {name=MN6 w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 870 0 1 {name=l235 lab=VP6}
C {lab_pin.sym} 4340 900 0 0 {name=l236 lab=IREF}
C {lab_pin.sym} 4380 930 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 4380 900 0 1 {name=l238 lab=VSS}
T {0.25 uA for the VCN stack's own line} 4450 880 0 0 0.2 0.2 {}
C {hv_pmos.sym} 4360 1060 0 0 {name=MPD w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 1090 0 1 {name=l239 lab=VP6}
C {lab_pin.sym} 4340 1060 0 0 {name=l240 lab=VP6}
C {lab_pin.sym} 4380 1030 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 4380 1060 0 1 {name=l242 lab=VDD}
T {a line of its own, so VBS serves the detector alone} 4450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4360 1220 0 0 {name=CVP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 4360 1190 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 4360 1250 0 0 {name=l244 lab=VP6}
T {0.15 pF} 4450 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4900 100 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 70 0 0 {name=l249 lab=DETB}
C {lab_pin.sym} 4900 130 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 270 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 240 0 0 {name=l251 lab=HYS}
C {lab_pin.sym} 4900 300 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 440 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 410 0 0 {name=l253 lab=PRESENT}
C {lab_pin.sym} 4900 470 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 610 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 580 0 0 {name=l255 lab=MISSING}
C {lab_pin.sym} 4900 640 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 780 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 750 0 0 {name=l257 lab=RL}
C {lab_pin.sym} 4900 810 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 950 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 920 0 0 {name=l259 lab=RELEASED}
C {lab_pin.sym} 4900 980 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 1120 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 1090 0 0 {name=l261 lab=RESET}
C {lab_pin.sym} 4900 1150 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 1290 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 1260 0 0 {name=l263 lab=CL1}
C {lab_pin.sym} 4900 1320 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 1460 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 1430 0 0 {name=l265 lab=CLEAR}
C {lab_pin.sym} 4900 1490 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 1630 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 1600 0 0 {name=l267 lab=FL1}
C {lab_pin.sym} 4900 1660 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 1800 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 1770 0 0 {name=l269 lab=FG1}
C {lab_pin.sym} 4900 1830 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 1970 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 1940 0 0 {name=l271 lab=DO1}
C {lab_pin.sym} 4900 2000 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 2140 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 2110 0 0 {name=l273 lab=KEEP}
C {lab_pin.sym} 4900 2170 0 0 {name=l274 lab=VSS}
T {wire estimates on the detector and flag nodes} 4990 80 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} -100 -170 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -100 -140 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -110 0 0 {name=p3 lab=IREF}
C {ipin.sym} -100 -80 0 0 {name=p4 lab=RST_N}
C {opin.sym} -100 -50 0 0 {name=p5 lab=VBP}
C {opin.sym} -100 -20 0 0 {name=p6 lab=VBC}
C {opin.sym} -100 10 0 0 {name=p7 lab=VSWL}
C {opin.sym} -100 40 0 0 {name=p8 lab=VBD}
C {opin.sym} -100 70 0 0 {name=p9 lab=DUMP}
