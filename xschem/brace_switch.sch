v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {brace_switch: written by python3 -m brace.sizing, so edit the tool rather than this sheet} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -380 -220 0 0 {name=p1 lab=S}
C {ipin.sym} -380 -180 0 0 {name=p2 lab=GP}
C {ipin.sym} -380 -140 0 0 {name=p3 lab=GN}
C {iopin.sym} -380 -100 0 0 {name=p4 lab=IOUT}
C {iopin.sym} -380 -60 0 0 {name=p5 lab=VSS}
C {iopin.sym} -380 -20 0 0 {name=p6 lab=VDD}
C {hv_pmos.sym} 0 0 0 0 {name=MSWP w=0.3u l=0.6u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {hv_pmos.sym} 300 0 0 0 {name=MSWN w=0.3u l=0.6u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=S}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {SWP and SWN: 0.3u / 0.6u for one unit; a section uses m = its unit count.
The narrowest width keeps the drains on IOUT small. With the gate at 1.0 V the switch
puts S at 2.06 V at slow_hot, inside 1.72 to 2.25 V, and saturates at VSD 0.259 V.
Wiring of S comes from the drawn array's extraction, and IOUT's is loaded in brace_core.} -400 80 0 0 0.25 0.25 {}
