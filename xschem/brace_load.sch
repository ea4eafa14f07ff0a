v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {47 kOhm at 260 Ohm/sq: two 1 um strips in series, about 91 squares each} -260 -170 0 0 0.25 0.25 {}
T {1 pF, 25.8 x 25.8 um at 1.5 fF/um2} 80 -170 0 0 0.25 0.25 {}
T {output wiring to the switch drains} 260 -170 0 0 0.25 0.25 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 -80 0 0 {name=R1 w=1e-6 l=91.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -110 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} -200 -50 0 0 {name=l2 lab=MID}
C {sg13g2_pr/rppd.sym} -200 60 0 0 {name=R2 w=1e-6 l=91.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} -200 90 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 -80 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l5 lab=VOUT}
C {lab_pin.sym} 120 -50 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -80 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 -110 0 0 {name=l7 lab=VOUT}
C {lab_pin.sym} 300 -50 0 0 {name=l8 lab=VSS}
