BRACE full-scale current: every section on, IOUT held at 1.2 V by the source meter
.include ../spice/brace_core.spice

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

IREF 0 IREF DC 1u
RREF IREF 0 1G
CREF IREF 0 2p

* Every section bit is high and the latches are transparent. The operating point is taken with
* RST_N low, where the dump flag is forced clear and has a single solution, and RST_N then rises in
* time. A DC sweep can't be trusted across the release: where a step fails to converge, the solver
* restarts from scratch and the flag comes back set, as at power-up.
VCLK CLK 0 DC 0
VRSTIN RSTIN 0 PWL(0 0 100n 0 200n {vddl})
RRST RSTIN RST_N 1k
VSELIN SELIN 0 DC {vddl}
R0 SELIN SEL0 1k
R1 SELIN SEL1 1k
R2 SELIN SEL2 1k
R3 SELIN SEL3 1k
R4 SELIN SEL4 1k
R5 SELIN SEL5 1k
R6 SELIN SEL6 1k
R7 SELIN SEL7 1k
R8 SELIN SEL8 1k
R9 SELIN SEL9 1k
R10 SELIN SEL10 1k
R11 SELIN SEL11 1k
R12 SELIN SEL12 1k
R13 SELIN SEL13 1k
R14 SELIN SEL14 1k
R15 SELIN SEL15 1k
R16 SELIN SEL16 1k
R17 SELIN SEL17 1k
R18 SELIN SEL18 1k

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 IOUT brace_core
VMETER IOUT 0 DC 1.2

* The step collapsed at the release with the default truncation tolerance ('timestep too small'),
* and the plain trapezoidal rule rings on the meter's current for the whole record.
.option trtol=1 xmu=0.4

.control
save i(vmeter) v(xdut.dump) v(vdd)
tran 1n 2.5u 0 10n
let reached = time[length(time) - 1]
if reached > 2.499e-6
  let iout = i(vmeter)
  let dump = v(xdut.dump)
  let supply = v(vdd)
  linearize iout dump supply

  * the record is now on the 1 ns grid, so an index is a time in ns; the current is read from 1.5
  * to 2.5 us, and the drift against the microsecond before
  let settled = iout[1500,2500]
  let iout_fs_ua = mean(settled)*1e6
  let iout_drift_ua = (mean(settled) - mean(iout[500,1500]))*1e6
  let dump_v = vecmax(dump[1500,2500])
  print iout_fs_ua iout_drift_ua dump_v
  if dump_v > 0.5*supply[0]
    echo "DUMP is high where the current is measured: the dump flag is set"
  end
end
.endc
