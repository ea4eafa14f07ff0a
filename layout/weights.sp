BRACE array section weights: every line held 1.0 V below VDD, where the switch sources sit, bias from a replica as in brace_bias
.include ../spice/brace_array.spice

VDD VDD 0 {vdd}

* VBP from a 10-unit replica with its source gates on the cascode drain, VBC from a diode
IBP VBP 0 DC 1u
XRCS1 RS1 VBP VDD VDD sg13_hv_pmos w=0.35u l=8u ng=1 m=10 as=0.119p ad=0.0665p ps=1.38u pd=0.73u
XRCS2 RX VBP RS1 VDD sg13_hv_pmos w=0.35u l=8u ng=1 m=10 as=0.0665p ad=0.119p ps=0.73u pd=1.38u
XRCAS VBP VBC RX VDD sg13_hv_pmos w=3u l=2u ng=1 m=10 as=1.02p ad=1.02p ps=6.68u pd=6.68u
IBC VBC 0 DC 0.5u
XRC VBC VBC VDD VDD sg13_hv_pmos w=1u l=13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDUT VDD VBP VBC S18 S17 S16 S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0 brace_array
VS0 VDD S0 DC 1.0
VS1 VDD S1 DC 1.0
VS2 VDD S2 DC 1.0
VS3 VDD S3 DC 1.0
VS4 VDD S4 DC 1.0
VS5 VDD S5 DC 1.0
VS6 VDD S6 DC 1.0
VS7 VDD S7 DC 1.0
VS8 VDD S8 DC 1.0
VS9 VDD S9 DC 1.0
VS10 VDD S10 DC 1.0
VS11 VDD S11 DC 1.0
VS12 VDD S12 DC 1.0
VS13 VDD S13 DC 1.0
VS14 VDD S14 DC 1.0
VS15 VDD S15 DC 1.0
VS16 VDD S16 DC 1.0
VS17 VDD S17 DC 1.0
VS18 VDD S18 DC 1.0

.control
op
let lines = vector(19)
let lines[0] = i(vs0)
let lines[1] = i(vs1)
let lines[2] = i(vs2)
let lines[3] = i(vs3)
let lines[4] = i(vs4)
let lines[5] = i(vs5)
let lines[6] = i(vs6)
let lines[7] = i(vs7)
let lines[8] = i(vs8)
let lines[9] = i(vs9)
let lines[10] = i(vs10)
let lines[11] = i(vs11)
let lines[12] = i(vs12)
let lines[13] = i(vs13)
let lines[14] = i(vs14)
let lines[15] = i(vs15)
let lines[16] = i(vs16)
let lines[17] = i(vs17)
let lines[18] = i(vs18)
let lsb = mean(abs(lines)) * 19 / 255
let weights = vector(19)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 16
let weights[5] = 16
let weights[6] = 16
let weights[7] = 16
let weights[8] = 16
let weights[9] = 16
let weights[10] = 16
let weights[11] = 16
let weights[12] = 16
let weights[13] = 16
let weights[14] = 16
let weights[15] = 16
let weights[16] = 16
let weights[17] = 16
let weights[18] = 16
let weight_error_lsb = vecmax(abs(abs(lines) / lsb - weights))
let lsb_na = lsb * 1e9
print lsb_na weight_error_lsb
.endc
