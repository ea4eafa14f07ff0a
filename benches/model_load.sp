BRACE model parameters: brace_load's resistance over the output range and its capacitance
XLOAD VOUT 0 brace_load
ILOAD 0 VOUT DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
dc iload 0 28u 0.5u
wrdata load_dc.txt v(vout)
alter iload dc = 12.75u
ac lin 1 1meg 1meg
let admittance = 1/v(vout)
let c_load = imag(admittance)/(2*pi*1e6)
let r_ac = 1/real(admittance)
print c_load r_ac
.endc
