v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {brace_clock: the latches' clock, shifted once from VDDL to VDD and buffered to the 19 latches} -40 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=CLK}
C {opin.sym} -300 -180 0 0 {name=p5 lab=OPEN}
T {level shifter} -40 -120 0 0 0.4 0.4 {}
T {buffer to the 19 latches} 480 -120 0 0 0.4 0.4 {}
C {hv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CLKHN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {2u: beats M3 at ss, -40 C, VDDL 1.08 V, VDD 3.6 V} 140 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 0 170 0 0 {name=M2 w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=CLKH}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} -20 170 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=VSS}
T {4u, gate on VDDL, source on CLK: conducts while CLK is low, without an inverter on VDDL} 140 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 0 340 0 0 {name=M3 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=CLKHN}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l11 lab=CLKH}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=VDD}
T {0.3u/3u: weak, so a 1.08 V input always wins; one shifter, so the CLK driver carries one M2} 140 330 0 0 0.2 0.2 {}
C {hv_pmos.sym} 0 510 0 0 {name=M4 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l13 lab=CLKH}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -20 510 0 0 {name=l15 lab=CLKHN}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=VDD}
T {as M3} 140 500 0 0 0.2 0.2 {}
C {hv_pmos.sym} 0 680 0 0 {name=M5 w=0.5u l=0.8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l17 lab=A}
C {lab_pin.sym} 20 650 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l19 lab=CLKH}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=VDD}
T {long: limits crowbar on the slow CLKH rise; A = not CLKH} 140 670 0 0 0.2 0.2 {}
C {hv_nmos.sym} 0 850 0 0 {name=M6 w=0.3u l=0.8u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l21 lab=A}
C {lab_pin.sym} 20 880 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 850 0 0 {name=l23 lab=CLKH}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=VSS}
T {as M5} 140 840 0 0 0.2 0.2 {}
C {hv_pmos.sym} 520 0 0 0 {name=M7 w=1.5u l=0.45u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=lM7s lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=lM7d lab=B}
C {lab_pin.sym} 500 0 0 0 {name=lM7g lab=A}
C {lab_pin.sym} 540 0 0 1 {name=lM7b lab=VDD}
T {1.5u: sized for about 0.5 ns into M9 and M10} 660 -10 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 170 0 0 {name=M8 w=0.7u l=0.45u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=lM8d lab=B}
C {lab_pin.sym} 540 200 0 1 {name=lM8s lab=VSS}
C {lab_pin.sym} 500 170 0 0 {name=lM8g lab=A}
C {lab_pin.sym} 540 170 0 1 {name=lM8b lab=VSS}
T {as M7} 660 160 0 0 0.2 0.2 {}
C {hv_pmos.sym} 520 340 0 0 {name=M9 w=6u l=0.45u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=lM9s lab=VDD}
C {lab_pin.sym} 540 370 0 1 {name=lM9d lab=OPEN}
C {lab_pin.sym} 500 340 0 0 {name=lM9g lab=B}
C {lab_pin.sym} 540 340 0 1 {name=lM9b lab=VDD}
T {6u: sized for about 1 ns into OPEN: 38 gates of 2u/0.45u and the line, about 0.15 pF} 660 330 0 0 0.2 0.2 {}
C {hv_nmos.sym} 520 510 0 0 {name=M10 w=3u l=0.45u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 480 0 1 {name=lM10d lab=OPEN}
C {lab_pin.sym} 540 540 0 1 {name=lM10s lab=VSS}
C {lab_pin.sym} 500 510 0 0 {name=lM10g lab=B}
C {lab_pin.sym} 540 510 0 1 {name=lM10b lab=VSS}
T {as M9} 660 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=lc1a lab=CLKH}
C {lab_pin.sym} 1040 30 0 1 {name=lc1b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 170 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 140 0 1 {name=lc2a lab=CLKHN}
C {lab_pin.sym} 1040 200 0 1 {name=lc2b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 340 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=lc3a lab=A}
C {lab_pin.sym} 1040 370 0 1 {name=lc3b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 510 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 480 0 1 {name=lc4a lab=B}
C {lab_pin.sym} 1040 540 0 1 {name=lc4b lab=VSS}
T {wire loads: 2 fF on each inner node; the OPEN line along the latches is loaded in brace_core} 1000 -120 0 0 0.2 0.2 {}
