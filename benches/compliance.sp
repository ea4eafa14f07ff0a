BRACE output compliance: full-scale current as IOUT is swept from 0 to 1.2 V
.include ../spice/brace_static.spice

* brace_core's leaves with a 0 V meter a section, as in the static benches. The extraction is
* C-only, so the DC is the same, and a circuit fault in a drawn leaf still reaches this row.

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

XDUT VDD VDDL 0 IREF CLK RST_N SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 IOUT brace_static

* IOUT rises from -0.1 to 1.3 V over 2.8 us and falls back. Each level from 0 to 1.2 V is read on
* both slopes, at least 200 ns from a turn, and the two readings are averaged: the current into the
* output's capacitance (about 40 nA at this rate) changes sign between them, and every pair is
* centred on 4.3 us, so the bias lines' slow drift after the release drops out too.
VMETER IOUT 0 PWL(0 -0.1 1.5u -0.1 4.3u 1.3 7.1u -0.1)

* The step collapsed at the release with the default truncation tolerance ('timestep too small'),
* and the plain trapezoidal rule rings on the meter's current for the whole record.
.option trtol=1 xmu=0.4

.control
save i(vmeter) v(xdut.dump) v(vdd) v(iout)
tran 1n 7.1u 0 10n
set wr_singlescale
set wr_vecnames
wrdata compliance.txt i(vmeter) v(iout) v(xdut.dump)
let reached = time[length(time) - 1]
if reached > 7.099e-6
  let iout = i(vmeter)
  let dump = v(xdut.dump)
  let supply = v(vdd)
  linearize iout dump supply

  * on the 1 ns grid, level k (10 mV a level) is at 1700 + 20k ns rising and 6900 - 20k ns falling
  let top = (iout[4100] + iout[4500])/2
  let high = top
  let low = top
  let level = 0
  while level < 120
    let pair = (iout[1700 + 20*level] + iout[6900 - 20*level])/2
    if pair > high
      let high = pair
    end
    if pair < low
      let low = pair
    end
    let level = level + 1
  end
  let fs_shift_lsb = (high - low)/(top/255)
  let iout_fs_ua = top*1e6
  let dump_v = vecmax(dump[1700,6900])
  print fs_shift_lsb iout_fs_ua dump_v
  if dump_v > 0.5*supply[0]
    echo "DUMP is high where the current is measured: the dump flag is set"
  end
end
.endc
