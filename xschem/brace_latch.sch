v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {brace_latch: level-shifting latch and reduced-swing switch driver} -40 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=OPEN}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=SEL}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=DUMP}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=VSWL}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=VBD}
C {opin.sym} -300 -60 0 0 {name=p9 lab=GP}
C {opin.sym} -300 -30 0 0 {name=p10 lab=GN}
T {level shifter} -40 -120 0 0 0.4 0.4 {}
C {hv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=0.45u ng=1 m=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {2u: beats M5 at ss, -40 C, VDDL 1.08 V, VDD 3.6 V} 140 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 0 170 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=A1}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 170 0 0 {name=l7 lab=OPEN}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=VSS}
T {under M1, so A1 never floats in a DC sweep} 140 160 0 0 0.2 0.2 {}
C {hv_nmos.sym} 0 340 0 0 {name=M3 w=0.5u l=0.45u ng=1 m=1 as=0.095p ad=0.17p ps=0.88u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=B}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=B1}
C {lab_pin.sym} -20 340 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=VSS}
T {gate on VDDL, source to SEL: on while SEL is low} 140 330 0 0 0.2 0.2 {}
C {hv_nmos.sym} 0 510 0 0 {name=M4 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=0.88u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=B1}
C {lab_pin.sym} 20 540 0 1 {name=l14 lab=SEL}
C {lab_pin.sym} -20 510 0 0 {name=l15 lab=OPEN}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=VSS}
T {next to SEL, so B1 never floats in a DC sweep} 140 500 0 0 0.2 0.2 {}
C {hv_pmos.sym} 0 680 0 0 {name=M5 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 710 0 1 {name=l18 lab=A}
C {lab_pin.sym} -20 680 0 0 {name=l19 lab=B}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=VDD}
T {0.3u/3u: pulls A up once B is low, weak so M1 wins} 140 670 0 0 0.2 0.2 {}
C {hv_pmos.sym} 0 850 0 0 {name=M6 w=1u l=4u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l22 lab=B}
C {lab_pin.sym} -20 850 0 0 {name=l23 lab=VBD}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=VDD}
T {200 nA, four copies of the bias diode: lifts B so M5 lets go} 140 840 0 0 0.2 0.2 {}
T {hold} 480 -120 0 0 0.4 0.4 {}
C {hv_pmos.sym} 520 0 0 0 {name=M7 w=0.5u l=0.4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l26 lab=OPENN}
C {lab_pin.sym} 500 0 0 0 {name=l27 lab=OPEN}
C {lab_pin.sym} 540 0 0 1 {name=l28 lab=VDD}
C {hv_nmos.sym} 520 170 0 0 {name=M8 w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l29 lab=OPENN}
C {lab_pin.sym} 540 200 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 500 170 0 0 {name=l31 lab=OPEN}
C {lab_pin.sym} 540 170 0 1 {name=l32 lab=VSS}
C {hv_nmos.sym} 520 340 0 0 {name=M9 w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l33 lab=E}
C {lab_pin.sym} 540 370 0 1 {name=l34 lab=A}
C {lab_pin.sym} 500 340 0 0 {name=l35 lab=OPENN}
C {lab_pin.sym} 540 340 0 1 {name=l36 lab=VSS}
T {keeper: E back onto A while CLK is high, open while transparent} 660 330 0 0 0.2 0.2 {}
C {hv_pmos.sym} 520 510 0 0 {name=M10 w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 480 0 1 {name=l37 lab=A}
C {lab_pin.sym} 540 540 0 1 {name=l38 lab=E}
C {lab_pin.sym} 500 510 0 0 {name=l39 lab=OPEN}
C {lab_pin.sym} 540 510 0 1 {name=l40 lab=VDD}
T {as M9} 660 500 0 0 0.2 0.2 {}
T {inverters} 1000 -120 0 0 0.4 0.4 {}
C {hv_pmos.sym} 1040 0 0 0 {name=M11 w=0.5u l=0.8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1060 30 0 1 {name=l42 lab=D}
C {lab_pin.sym} 1020 0 0 0 {name=l43 lab=A}
C {lab_pin.sym} 1060 0 0 1 {name=l44 lab=VDD}
T {long: A rises slowly} 1180 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 170 0 0 {name=M12 w=0.3u l=0.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 140 0 1 {name=l45 lab=D}
C {lab_pin.sym} 1060 200 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=A}
C {lab_pin.sym} 1060 170 0 1 {name=l48 lab=VSS}
C {hv_pmos.sym} 1040 340 0 0 {name=M13 w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 370 0 1 {name=l50 lab=E}
C {lab_pin.sym} 1020 340 0 0 {name=l51 lab=D}
C {lab_pin.sym} 1060 340 0 1 {name=l52 lab=VDD}
C {hv_nmos.sym} 1040 510 0 0 {name=M14 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 480 0 1 {name=l53 lab=E}
C {lab_pin.sym} 1060 540 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1020 510 0 0 {name=l55 lab=D}
C {lab_pin.sym} 1060 510 0 1 {name=l56 lab=VSS}
C {hv_pmos.sym} 1040 680 0 0 {name=M15 w=0.5u l=0.4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1060 710 0 1 {name=l58 lab=F}
C {lab_pin.sym} 1020 680 0 0 {name=l59 lab=E}
C {lab_pin.sym} 1060 680 0 1 {name=l60 lab=VDD}
T {F: one stage after E, so GP lets go after GN has fallen} 1180 670 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 850 0 0 {name=M16 w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 820 0 1 {name=l61 lab=F}
C {lab_pin.sym} 1060 880 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l63 lab=E}
C {lab_pin.sym} 1060 850 0 1 {name=l64 lab=VSS}
C {hv_pmos.sym} 1040 1020 0 0 {name=M17 w=0.5u l=0.4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 990 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1060 1050 0 1 {name=l66 lab=DUMPN}
C {lab_pin.sym} 1020 1020 0 0 {name=l67 lab=DUMP}
C {lab_pin.sym} 1060 1020 0 1 {name=l68 lab=VDD}
C {hv_nmos.sym} 1040 1190 0 0 {name=M18 w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1160 0 1 {name=l69 lab=DUMPN}
C {lab_pin.sym} 1060 1220 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 1190 0 0 {name=l71 lab=DUMP}
C {lab_pin.sym} 1060 1190 0 1 {name=l72 lab=VSS}
C {hv_pmos.sym} 1040 1360 0 0 {name=M19 w=0.5u l=0.4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1060 1390 0 1 {name=l74 lab=DUMPD}
C {lab_pin.sym} 1020 1360 0 0 {name=l75 lab=DUMPN}
C {lab_pin.sym} 1060 1360 0 1 {name=l76 lab=VDD}
T {DUMPD: one stage after DUMPN, so GN lets go after GP has fallen} 1180 1350 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 1530 0 0 {name=M20 w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1500 0 1 {name=l77 lab=DUMPD}
C {lab_pin.sym} 1060 1560 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1020 1530 0 0 {name=l79 lab=DUMPN}
C {lab_pin.sym} 1060 1530 0 1 {name=l80 lab=VSS}
T {GP driver} 1520 -120 0 0 0.4 0.4 {}
C {hv_nmos.sym} 1560 0 0 0 {name=M21 w=2u l=0.45u ng=1 m=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l81 lab=GP}
C {lab_pin.sym} 1580 30 0 1 {name=l82 lab=GP1}
C {lab_pin.sym} 1540 0 0 0 {name=l83 lab=D}
C {lab_pin.sym} 1580 0 0 1 {name=l84 lab=VSS}
T {turn-on: GP falls into NLP in about 1 ns} 1700 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1560 170 0 0 {name=M22 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 140 0 1 {name=l85 lab=GP1}
C {lab_pin.sym} 1580 200 0 1 {name=l86 lab=NLP}
C {lab_pin.sym} 1540 170 0 0 {name=l87 lab=DUMPN}
C {lab_pin.sym} 1580 170 0 1 {name=l88 lab=VSS}
C {hv_pmos.sym} 1560 340 0 0 {name=M23 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 370 0 1 {name=l90 lab=GP}
C {lab_pin.sym} 1540 340 0 0 {name=l91 lab=F}
C {lab_pin.sym} 1580 340 0 1 {name=l92 lab=VDD}
T {0.3u/3u: weak turn-off, several times slower than a turn-on} 1700 330 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1560 510 0 0 {name=M24 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 480 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1580 540 0 1 {name=l94 lab=GP}
C {lab_pin.sym} 1540 510 0 0 {name=l95 lab=DUMPN}
C {lab_pin.sym} 1580 510 0 1 {name=l96 lab=VDD}
T {as M23} 1700 500 0 0 0.2 0.2 {}
T {GN driver} 2040 -120 0 0 0.4 0.4 {}
C {hv_nmos.sym} 2080 0 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l97 lab=GN}
C {lab_pin.sym} 2100 30 0 1 {name=l98 lab=NLN}
C {lab_pin.sym} 2060 0 0 0 {name=l99 lab=E}
C {lab_pin.sym} 2100 0 0 1 {name=l100 lab=VSS}
T {turn-on} 2220 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 2080 170 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 140 0 1 {name=l101 lab=GN}
C {lab_pin.sym} 2100 200 0 1 {name=l102 lab=NLN}
C {lab_pin.sym} 2060 170 0 0 {name=l103 lab=DUMP}
C {lab_pin.sym} 2100 170 0 1 {name=l104 lab=VSS}
T {DUMP pulls GN down directly} 2220 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2080 340 0 0 {name=M27 w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 310 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2100 370 0 1 {name=l106 lab=GN1}
C {lab_pin.sym} 2060 340 0 0 {name=l107 lab=DUMPD}
C {lab_pin.sym} 2100 340 0 1 {name=l108 lab=VDD}
C {hv_pmos.sym} 2080 510 0 0 {name=M28 w=0.3u l=3u ng=1 m=1 as=0.057p ad=0.102p ps=0.68u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 480 0 1 {name=l109 lab=GN1}
C {lab_pin.sym} 2100 540 0 1 {name=l110 lab=GN}
C {lab_pin.sym} 2060 510 0 0 {name=l111 lab=E}
C {lab_pin.sym} 2100 510 0 1 {name=l112 lab=VDD}
T {weak turn-off, as M23} 2220 500 0 0 0.2 0.2 {}
T {local low levels} 2560 -120 0 0 0.4 0.4 {}
C {hv_pmos.sym} 2600 0 0 0 {name=M29 w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l113 lab=NLP}
C {lab_pin.sym} 2620 30 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=l115 lab=VSWL}
C {lab_pin.sym} 2620 0 0 1 {name=l116 lab=NLP}
T {8u/0.5u: VSG 0.49 V at 50 nA (typ), bulk on its source} 2740 -10 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 170 0 0 {name=M30 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 140 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2620 200 0 1 {name=l118 lab=NLP}
C {lab_pin.sym} 2580 170 0 0 {name=l119 lab=VBD}
C {lab_pin.sym} 2620 170 0 1 {name=l120 lab=VDD}
T {1u/4u: 50 nA, copy of the bias diode} 2740 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 340 0 0 {name=M31 w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=l121 lab=NLN}
C {lab_pin.sym} 2620 370 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2580 340 0 0 {name=l123 lab=VSWL}
C {lab_pin.sym} 2620 340 0 1 {name=l124 lab=NLN}
T {as M29} 2740 330 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 510 0 0 {name=M32 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 480 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2620 540 0 1 {name=l126 lab=NLN}
C {lab_pin.sym} 2580 510 0 0 {name=l127 lab=VBD}
C {lab_pin.sym} 2620 510 0 1 {name=l128 lab=VDD}
T {as M30} 2740 500 0 0 0.2 0.2 {}
T {estimated wiring} 3080 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3120 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l129 lab=GP}
C {lab_pin.sym} 3120 30 0 1 {name=l130 lab=VSS}
T {route to the switch} 3150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 170 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3120 140 0 1 {name=l131 lab=GN}
C {lab_pin.sym} 3120 200 0 1 {name=l132 lab=VSS}
T {route to the switch} 3150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 340 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 310 0 1 {name=l133 lab=OPEN}
C {lab_pin.sym} 3120 370 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3120 510 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 480 0 1 {name=l135 lab=A}
C {lab_pin.sym} 3120 540 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3120 680 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 650 0 1 {name=l137 lab=B}
C {lab_pin.sym} 3120 710 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 -30 0 1 {name=l139 lab=D}
C {lab_pin.sym} 3280 30 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 170 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 140 0 1 {name=l141 lab=E}
C {lab_pin.sym} 3280 200 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 340 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 310 0 1 {name=l143 lab=NLP}
C {lab_pin.sym} 3280 370 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 510 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 480 0 1 {name=l145 lab=NLN}
C {lab_pin.sym} 3280 540 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CGP model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 3500 30 0 0 {name=l201 lab=GP}
T {40 fF: while VDD ramps and the drivers are still below threshold,} 3590 -20 0 0 0.2 0.2 {}
T {GP follows VDD and the output switch stays off (doc/notes, sequencing-gate-lag)} 3590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 170 0 0 {name=CGN model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 140 0 0 {name=l202 lab=GN}
C {lab_pin.sym} 3500 200 0 0 {name=l203 lab=VSS}
T {40 fF, as on GP, so that the two gates keep their skew and GN stays low while VDD ramps} 3590 160 0 0 0.2 0.2 {}
