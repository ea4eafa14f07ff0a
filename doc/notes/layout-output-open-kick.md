# Every OPEN edge kicked the held gates of the output stage

The first settling run on the drawn output stage (typ, `signoff sim` of the settling bench) read 2,521 ns against 500 ns. The step itself settled in 350 ns as before, but every edge of CLK moved VOUT by 0.8 to 1.0 LSB for about 100 ns, and the last of them set the settling time. On the schematic netlists the same edges moved VOUT by under 0.01 LSB.

The cause is coupling from OPEN, which swings the full VDD at each CLK edge, into GP and the clamp node NLP of each latch. A section that is on holds GP at NLP, which only a 50 nA source follower holds, so 0.24 fF from OPEN into GP and NLP moved them by 8 to 10 mV. S follows GP, and the section lines of the array (up to 321 fF each) took the charge of that move out of IOUT. OPEN also kicked DUMP by 140 mV through the adjacent track, and DUMP kicked VSWL. Runs of the extracted netlist with groups of coupling capacitors taken out showed which ones mattered: without the capacitors between OPEN and any signal net the edges moved VOUT by 0.06 LSB, without those on VSWL, on VBD, or on all three bias lines by 0.84 to 0.94 LSB.

Three changes in the layout brought the OPEN edge read at typ to -0.15 and +0.23 LSB:

- a Metal4 VDD plate under CGP's bottom plate, which is GP, over the OPEN, SEL and A wiring below it (0.89 to 0.55 LSB);
- OPEN moved from Metal3 between VDDL and DUMP to Metal5 over a Metal4 VDD shield, with the VDDL track taking OPEN's old place next to DUMP, in the latch and in the clock cell;
- the shield cut open only round OPEN's own via stack in each cell.

A settling run at slow_hot on that layout then failed in its post script: the full-scale hold still rose by 0.14 mV a microsecond at its end, because the edges still pumped VSWL and, through the bias, VBP. OPEN's fringe reached the bias tracks and the clamp nodes over the shield's edge, so in the latch the shield now reaches over DUMP, VSWL and VBD as well. That took OPEN's coupling into NLP from 0.085 to 0.018 fF and into VSWL from 2.5 to 1.8 fF; into GP it stayed at 0.11 fF. An extraction in Magic with GP cut into its pieces named the largest share: 0.05 fF between CGP's bottom plate and the OPEN track, both on Metal5 and 6.6 um apart. A VDD strip on Metal5 between them, tied to the Metal4 shield, took OPEN's coupling into GP to 0.061 fF, a quarter of the first layout's 0.24 fF into GP and NLP together.

Moving OPEN to the Metal3 slot between VDD and VDDL alone took the kick off DUMP but coupled more into NLP (0.69 LSB). Larger decoupling on VSWL (four times the cmim, tried on the netlist only) took the VSWL kick from 8 to 2 mV but left 0.62 LSB, so the bias was left as it is.

With the shields the edges no longer set the settling time at typ (359.8 ns), but at slow_hot the full-scale hold still rose by 0.14 mV a microsecond with no sign of slowing (0.94 of the move a microsecond earlier), and the settling post refused the run. A run with the extracted output stage's coupling capacitors into VSWL taken out settled (0.65), as did the schematic output stage (0.69): the full-scale step kicked VSWL by about 8 mV through the row's wiring, and VSWL, held by 1.35 pF and a 0.5 uA replica, came back over microseconds while the section lines followed it. Taking out the coupling between VSWL and VBD alone changed nothing. With VSWL's cmim at 5.4 pF in place of 1.35 pF (60 um in place of 30 um a side, in brace_bias) the hold moved 0.054 and then 0.045 mV (0.83, a time constant of about 5 us) on the same netlist, and with 2.7 pF it did not settle (1.18). The bias's schematic now has the 5.4 pF. It also slows VSWL at power-up, which the sequencing runs have not been repeated for.

CI 15fad73, on that layout, met settling at typ, slow and slow_hot (349.95, 421.81 and 427.28 ns) but read 2,503 ns at fast: the edges moved VOUT by up to 0.51 LSB there, at code 0 as much as at full scale, so through IOUT directly rather than through the sections. OPEN on Metal5 reached the IOUT bus in the switch region with 0.6 fF, against 0.003 fF while it was on Metal3, and at fast the LSB is smallest (4.2 mV on 41.9 kOhm). A second Metal5 VDD strip in the latch, between OPEN and the switch region, takes that coupling back to 0.003 fF and OPEN's coupling into GP to 0.040 fF.

