BRACE load: resistance at full scale, and capacitance on VOUT besides the cmim

* VOUT held at the full-scale level, 25.5 uA into 47 kOhm, with a 100 kHz probe on top
vout vout 0 dc 1.2 ac 1
xdut vout 0 brace_load

* a lone cmim of the load's size, whose capacitance is taken off
vref ref 0 dc 0 ac 1
xcref ref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.control
op
let resistance_kohm = 1.2 / -i(vout) / 1000
print resistance_kohm
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let capacitance_pf = 1e12 * imag(-i(vout)) / omega
let wiring_ff = 1e15 * (imag(-i(vout)) - imag(-i(vref))) / omega
print capacitance_pf wiring_ff
.endc

.end
