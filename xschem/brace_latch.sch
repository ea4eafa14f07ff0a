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
T {data latch} 480 -120 0 0 0.4 0.4 {}
T {inverters} 1000 -120 0 0 0.4 0.4 {}
T {GP driver} 1520 -120 0 0 0.4 0.4 {}
T {GN driver} 2040 -120 0 0 0.4 0.4 {}
T {local low levels} 2560 -120 0 0 0.4 0.4 {}
C {hv_nmos.sym} 520 0 0 0 {name=M7 w=2u l=0.45u ng=1 m=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l25 lab=QN}
C {lab_pin.sym} 540 30 0 1 {name=l26 lab=QN1}
C {lab_pin.sym} 500 0 0 0 {name=l27 lab=OPEN}
C {lab_pin.sym} 540 0 0 1 {name=l28 lab=VSS}
T {2u: the series OPEN device costs little} 660 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 170 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l29 lab=QN1}
C {lab_pin.sym} 540 200 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 500 170 0 0 {name=l31 lab=SEL}
C {lab_pin.sym} 540 170 0 1 {name=l32 lab=VSS}
T {2u: 0.4u sticks at ss, -40 C, VDDL 1.08 V, VDD 3.6 V} 660 160 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 340 0 0 {name=M9 w=2u l=0.45u ng=1 m=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l33 lab=Q}
C {lab_pin.sym} 540 370 0 1 {name=l34 lab=Q1}
C {lab_pin.sym} 500 340 0 0 {name=l35 lab=OPEN}
C {lab_pin.sym} 540 340 0 1 {name=l36 lab=VSS}
T {as M7} 660 330 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 510 0 0 {name=M10 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 480 0 1 {name=l37 lab=Q1}
C {lab_pin.sym} 540 540 0 1 {name=l38 lab=SEL}
C {lab_pin.sym} 500 510 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 540 510 0 1 {name=l40 lab=VSS}
T {source on SEL: the complement without a VDDL inverter} 660 500 0 0 0.2 0.2 {}
C {hv_pmos.sym} 520 680 0 0 {name=M11 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 1 {name=l41 lab=QN}
C {lab_pin.sym} 540 650 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 500 680 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 540 680 0 1 {name=l44 lab=VDD}
T {0.3u/3u: weak, as M3} 660 670 0 0 0.2 0.2 {}
C {hv_pmos.sym} 520 850 0 0 {name=M12 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 880 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 540 820 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 500 850 0 0 {name=l47 lab=QN}
C {lab_pin.sym} 540 850 0 1 {name=l48 lab=VDD}
T {as M11} 660 840 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 1020 0 0 {name=M13 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 1 {name=l49 lab=QN}
C {lab_pin.sym} 540 1050 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 500 1020 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 540 1020 0 1 {name=l52 lab=VSS}
T {weak keeper: static hold while CLK is high} 660 1010 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 1190 0 0 {name=M14 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1160 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 540 1220 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 500 1190 0 0 {name=l55 lab=QN}
C {lab_pin.sym} 540 1190 0 1 {name=l56 lab=VSS}
T {as M13} 660 1180 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1040 0 0 0 {name=M15 w=0.5u l=0.8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l57 lab=ONP}
C {lab_pin.sym} 1060 -30 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l59 lab=QN}
C {lab_pin.sym} 1060 0 0 1 {name=l60 lab=VDD}
T {long: limits crowbar on the slow QN rise} 1180 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 170 0 0 {name=M16 w=0.3u l=0.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 140 0 1 {name=l61 lab=ONP}
C {lab_pin.sym} 1060 200 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=l63 lab=QN}
C {lab_pin.sym} 1060 170 0 1 {name=l64 lab=VSS}
T {as M15} 1180 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1040 340 0 0 {name=M17 w=0.5u l=0.8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=ONN}
C {lab_pin.sym} 1060 310 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1020 340 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 1060 340 0 1 {name=l68 lab=VDD}
T {as M15} 1180 330 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 510 0 0 {name=M18 w=0.3u l=0.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 480 0 1 {name=l69 lab=ONN}
C {lab_pin.sym} 1060 540 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 510 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 1060 510 0 1 {name=l72 lab=VSS}
T {as M15} 1180 500 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1040 680 0 0 {name=M19 w=0.5u l=0.4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 1 {name=l73 lab=DUMPN}
C {lab_pin.sym} 1060 650 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1020 680 0 0 {name=l75 lab=DUMP}
C {lab_pin.sym} 1060 680 0 1 {name=l76 lab=VDD}
T {DUMP is slow and static} 1180 670 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 850 0 0 {name=M20 w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 820 0 1 {name=l77 lab=DUMPN}
C {lab_pin.sym} 1060 880 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l79 lab=DUMP}
C {lab_pin.sym} 1060 850 0 1 {name=l80 lab=VSS}
T {as M19} 1180 840 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1560 0 0 0 {name=M21 w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l81 lab=GP1}
C {lab_pin.sym} 1580 -30 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l83 lab=GN}
C {lab_pin.sym} 1580 0 0 1 {name=l84 lab=VDD}
T {0.6u: slow rise keeps the crossing low} 1700 -10 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1560 170 0 0 {name=M22 w=0.6u l=0.4u ng=1 m=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 1 {name=l85 lab=GP}
C {lab_pin.sym} 1580 140 0 1 {name=l86 lab=GP1}
C {lab_pin.sym} 1540 170 0 0 {name=l87 lab=ONP}
C {lab_pin.sym} 1580 170 0 1 {name=l88 lab=VDD}
T {as M21} 1700 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1560 340 0 0 {name=M23 w=0.6u l=0.4u ng=1 m=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l89 lab=GP}
C {lab_pin.sym} 1580 310 0 1 {name=l90 lab=GP1}
C {lab_pin.sym} 1540 340 0 0 {name=l91 lab=DUMPN}
C {lab_pin.sym} 1580 340 0 1 {name=l92 lab=VDD}
T {DUMP high pulls GP up once GN is low} 1700 330 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1560 510 0 0 {name=M24 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 480 0 1 {name=l93 lab=GP}
C {lab_pin.sym} 1580 540 0 1 {name=l94 lab=NLP}
C {lab_pin.sym} 1540 510 0 0 {name=l95 lab=GN}
C {lab_pin.sym} 1580 510 0 1 {name=l96 lab=VSS}
T {2u interlock: GP stays low while GN is up} 1700 500 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1560 680 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 650 0 1 {name=l97 lab=GP}
C {lab_pin.sym} 1580 710 0 1 {name=l98 lab=GP2}
C {lab_pin.sym} 1540 680 0 0 {name=l99 lab=ONP}
C {lab_pin.sym} 1580 680 0 1 {name=l100 lab=VSS}
T {1u: GP falls into the clamp in about 1 ns} 1700 670 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1560 850 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 820 0 1 {name=l101 lab=GP2}
C {lab_pin.sym} 1580 880 0 1 {name=l102 lab=NLP}
C {lab_pin.sym} 1540 850 0 0 {name=l103 lab=DUMPN}
C {lab_pin.sym} 1580 850 0 1 {name=l104 lab=VSS}
T {as M25} 1700 840 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2080 0 0 0 {name=M27 w=0.6u l=0.4u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l105 lab=GN1}
C {lab_pin.sym} 2100 -30 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l107 lab=DUMP}
C {lab_pin.sym} 2100 0 0 1 {name=l108 lab=VDD}
T {as M21} 2220 -10 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2080 170 0 0 {name=M28 w=0.6u l=0.4u ng=1 m=1 as=0.114p ad=0.114p ps=0.98u pd=0.98u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 200 0 1 {name=l109 lab=GN2}
C {lab_pin.sym} 2100 140 0 1 {name=l110 lab=GN1}
C {lab_pin.sym} 2060 170 0 0 {name=l111 lab=GP}
C {lab_pin.sym} 2100 170 0 1 {name=l112 lab=VDD}
T {as M21} 2220 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2080 340 0 0 {name=M29 w=0.6u l=0.4u ng=1 m=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l113 lab=GN}
C {lab_pin.sym} 2100 310 0 1 {name=l114 lab=GN2}
C {lab_pin.sym} 2060 340 0 0 {name=l115 lab=ONN}
C {lab_pin.sym} 2100 340 0 1 {name=l116 lab=VDD}
T {as M21} 2220 330 0 0 0.2 0.2 {}
C {hv_nmos.sym} 2080 510 0 0 {name=M30 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 480 0 1 {name=l117 lab=GN}
C {lab_pin.sym} 2100 540 0 1 {name=l118 lab=NLN}
C {lab_pin.sym} 2060 510 0 0 {name=l119 lab=ONN}
C {lab_pin.sym} 2100 510 0 1 {name=l120 lab=VSS}
T {as M25} 2220 500 0 0 0.2 0.2 {}
C {hv_nmos.sym} 2080 680 0 0 {name=M31 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 650 0 1 {name=l121 lab=GN}
C {lab_pin.sym} 2100 710 0 1 {name=l122 lab=NLN}
C {lab_pin.sym} 2060 680 0 0 {name=l123 lab=GP}
C {lab_pin.sym} 2100 680 0 1 {name=l124 lab=VSS}
T {as M24, for GN} 2220 670 0 0 0.2 0.2 {}
C {hv_nmos.sym} 2080 850 0 0 {name=M32 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 820 0 1 {name=l125 lab=GN}
C {lab_pin.sym} 2100 880 0 1 {name=l126 lab=NLN}
C {lab_pin.sym} 2060 850 0 0 {name=l127 lab=DUMP}
C {lab_pin.sym} 2100 850 0 1 {name=l128 lab=VSS}
T {DUMP high pulls GN down first} 2220 840 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 0 0 0 {name=M33 w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2620 -30 0 1 {name=l130 lab=NLP}
C {lab_pin.sym} 2580 0 0 0 {name=l131 lab=VSWL}
C {lab_pin.sym} 2620 0 0 1 {name=l132 lab=NLP}
T {8u/0.5u: VSG 0.49 V at 50 nA (typ), bulk on its source} 2740 -10 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 170 0 0 {name=M34 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 200 0 1 {name=l133 lab=NLP}
C {lab_pin.sym} 2620 140 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2580 170 0 0 {name=l135 lab=VBD}
C {lab_pin.sym} 2620 170 0 1 {name=l136 lab=VDD}
T {1u/4u: 50 nA, copy of the bias diode} 2740 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 340 0 0 {name=M35 w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2620 310 0 1 {name=l138 lab=NLN}
C {lab_pin.sym} 2580 340 0 0 {name=l139 lab=VSWL}
C {lab_pin.sym} 2620 340 0 1 {name=l140 lab=NLN}
T {as M33} 2740 330 0 0 0.2 0.2 {}
C {hv_pmos.sym} 2600 510 0 0 {name=M36 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 540 0 1 {name=l141 lab=NLN}
C {lab_pin.sym} 2620 480 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2580 510 0 0 {name=l143 lab=VBD}
C {lab_pin.sym} 2620 510 0 1 {name=l144 lab=VDD}
T {as M34} 2740 500 0 0 0.2 0.2 {}
T {estimated wiring} 3080 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3120 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l145 lab=GP}
C {lab_pin.sym} 3120 30 0 1 {name=l146 lab=VSS}
T {route to the switch} 3150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 170 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3120 140 0 1 {name=l147 lab=GN}
C {lab_pin.sym} 3120 200 0 1 {name=l148 lab=VSS}
T {route to the switch} 3150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 680 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 650 0 1 {name=l153 lab=OPEN}
C {lab_pin.sym} 3120 710 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3120 850 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 820 0 1 {name=l155 lab=Q}
C {lab_pin.sym} 3120 880 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 -30 0 1 {name=l157 lab=QN}
C {lab_pin.sym} 3280 30 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 170 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 140 0 1 {name=l159 lab=ONP}
C {lab_pin.sym} 3280 200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 340 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 310 0 1 {name=l161 lab=ONN}
C {lab_pin.sym} 3280 370 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 510 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 480 0 1 {name=l163 lab=NLP}
C {lab_pin.sym} 3280 540 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3280 680 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3280 650 0 1 {name=l165 lab=NLN}
C {lab_pin.sym} 3280 710 0 1 {name=l166 lab=VSS}
