v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {brace_unit: written by python3 -m brace.sizing, so edit the tool rather than this sheet} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -380 -220 0 0 {name=p1 lab=VDD}
C {ipin.sym} -380 -180 0 0 {name=p2 lab=VBP}
C {ipin.sym} -380 -140 0 0 {name=p3 lab=VBC}
C {iopin.sym} -380 -100 0 0 {name=p4 lab=D}
C {hv_pmos.sym} 0 -200 0 0 {name=MCS1 w=0.35u l=8u ng=1 m=1 as=0.119p ad=0.0665p ps=1.38u pd=0.73u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=STACK1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {hv_pmos.sym} 0 -100 0 0 {name=MCS2 w=0.35u l=8u ng=1 m=1 as=0.0665p ad=0.119p ps=0.73u pd=1.38u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=STACK1}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=CS_DRAIN}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {CS: 2 x 0.35u / 8u in series, 5.6 um2 in all
least area for sigma(I)/I at most 1.0% at every corner (bound 1.34%): 1.00% at fast
2I/gm 0.455 V at fast, 0.664 V at slow_hot
VSD,sat 0.428 V leaves 0.031 V of headroom at slow_hot
segments of 10 um at most keep the model in range} 80 -220 0 0 0.25 0.25 {}
C {hv_pmos.sym} 0 40 0 0 {name=MCAS w=3u l=2u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 20 10 0 1 {name=l10 lab=CS_DRAIN}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=D}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=VDD}
T {CAS: 3u / 2u, weak inversion at 100 nA
VSD,sat 0.165 V at slow_hot, the smallest area within 10 mV of the lowest candidate} 80 20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -200 160 0 0 {name=CWD model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -200 130 0 1 {name=l13 lab=D}
C {lab_pin.sym} -200 190 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} -300 160 0 0 {name=CWX model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} -300 130 0 1 {name=l15 lab=CS_DRAIN}
C {lab_pin.sym} -300 190 0 1 {name=l16 lab=VDD}
T {Local wiring in the tile, returned to VDD (the cell has no VSS pin).
The section line's capacitance comes from the drawn array's extraction.} -400 220 0 0 0.25 0.25 {}
