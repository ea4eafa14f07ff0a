BRACE reset sequence: the dump flag through both power-up orders, a loss of VDDL and RST_N pulses
* Two copies of brace_bias, with the instance line of brace_core. XBIAS sees VDD first, VDDL 2 us
* later and a 1 us RST_N pulse 2 us after that; then VDDL falls slowly to 0.3 V and rises again,
* which reads both senses' thresholds, and a second pulse starts 1 us after VDDL passes 1.08 V.
* XBIASL sees VDDL first and VDD after it. RST_N follows VDDL but for the pulses, as a pull-up to
* the logic rail would hold it.
.param rate=0.1e6
.param down_at=20u
.param low_at={down_at + (vddl - 0.3)/rate}
.param up_at={low_at + 2u}
.param at1080={up_at + (1.08 - 0.3)/rate}
.param top_at={up_at + (vddl - 0.3)/rate}
.param pulse2={at1080 + 1u}
.param stop={pulse2 + 3u}
.csparam stop={stop}

* VDD first
VDD VDD 0 PWL(0 0 10u {vdd})
VDDLS VDDLS 0 PWL(0 0 12u 0 12.2u {vddl} {down_at} {vddl} {low_at} 0.3 {up_at} 0.3 {top_at} {vddl})
RVDDL VDDLS VDDL 1
VPULSE PULSE 0 PWL(0 0 14u 0 14.01u 1 15u 1 15.01u 0 {pulse2} 0 {pulse2 + 10n} 1 {pulse2 + 1u} 1
+ {pulse2 + 1.01u} 0)
BRST RSTIN 0 V = v(VDDL)*(1 - v(PULSE))
RRST RSTIN RST_N 1k

* the reference rises with VDD and, like the PMOS mirror that would feed it, fades as IREF comes
* within 0.1 V of VDD
BIREF 0 IREF I = 1u*min(max(v(VDD)/{vdd}, 0), 1)*tanh(max(v(VDD) - v(IREF), 0)/0.1)
RREF IREF 0 1G
CREF IREF 0 2p

XBIAS VDD VDDL 0 IREF RST_N VBP VBC VSWL VBD DUMP brace_bias
XLOAD DUMP VDD 0 dump_inputs

* VDDL first
VDDB VDDB 0 PWL(0 0 3u 0 13u {vdd})
VDDLB VDDLBS 0 PWL(0 0 1u 0 1.2u {vddl})
RVDDLB VDDLBS VDDLB 1
VPULSEB PULSEB 0 PWL(0 0 16u 0 16.01u 1 17u 1 17.01u 0)
BRSTB RSTINB 0 V = v(VDDLB)*(1 - v(PULSEB))
RRSTB RSTINB RSTB 1k
BIREFB 0 IREFB I = 1u*min(max(v(VDDB)/{vdd}, 0), 1)*tanh(max(v(VDDB) - v(IREFB), 0)/0.1)
RREFB IREFB 0 1G
CREFB IREFB 0 2p

XBIASL VDDB VDDLB 0 IREFB RSTB VBPB VBCB VSWLB VBDB DUMPB brace_bias
XLOADB DUMPB VDDB 0 dump_inputs

* DUMP's load: the DUMP input gates of the 19 latches
.subckt dump_inputs DUMP VDD VSS
XP DN DUMP VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=19 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN DN DUMP VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=19 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG GN DUMP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=19 as=0.34p ad=0.34p ps=2.68u pd=2.68u
RG GN VDD 10meg
.ends dump_inputs

* Gear integration and the small charge tolerance of the sequencing decks. With their truncation
* tolerance of 1 as well, the step collapsed as RST_N fell for a pulse at fast ('timestep too
* small'), and with a tighter abstol in place of the charge tolerance one flag at typ flipped in a
* single step with its inputs still, which no circuit does.
.option method=gear chgtol=1e-16

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddl) v(rst_n) v(pulse) v(dump) v(xbias.present) v(xbias.released) v(xbias.flag) v(vddb) v(dumpb) v(pulseb)
tran 10n $&stop 0 100n
wrdata reset.txt v(vdd) v(vddl) v(rst_n) v(pulse) v(dump) v(xbias.present) v(xbias.released) v(xbias.flag) v(vddb) v(dumpb) v(pulseb)
.endc

.end
