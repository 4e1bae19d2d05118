* Bucbal VDDL monitor on VDDA: FORCE is high while VDDL is low or the phase time-out has expired
.subckt bucbal_supply_monitor VDDA VSS VDDL VREF EXPIRED_B FORCE

* reference current, VREF on a long stack
XMR1 REF VREF R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 26 units in series, about 20 nA at VREF
XMR2 R1 VREF R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR3 R2 VREF R3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR4 R3 VREF R4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR5 R4 VREF R5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR6 R5 VREF R6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR7 R6 VREF R7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR8 R7 VREF R8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR9 R8 VREF R9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR10 R9 VREF R10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR11 R10 VREF R11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR12 R11 VREF R12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR13 R12 VREF R13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR14 R13 VREF R14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR15 R14 VREF R15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR16 R15 VREF R16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR17 R16 VREF R17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR18 R17 VREF R18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR19 R18 VREF R19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR20 R19 VREF R20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR21 R20 VREF R21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR22 R21 VREF R22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR23 R22 VREF R23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR24 R23 VREF R24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR25 R24 VREF R25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMR26 R25 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMPR REF REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror unit

* threshold, the same current into a shorter stack
* The stack carries the reference current at a gate voltage that moves with VREF and little with
* process, because both stacks are alike. A quarter more current while forced gives the hysteresis.
XMD1 LEVEL LEVEL D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ fifteen units, so LEVEL sits about 0.17 V under VREF
XMD2 D1 LEVEL D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD3 D2 LEVEL D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD4 D3 LEVEL D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD5 D4 LEVEL D5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD6 D5 LEVEL D6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD7 D6 LEVEL D7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD8 D7 LEVEL D8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD9 D8 LEVEL D9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD10 D9 LEVEL D10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD11 D10 LEVEL D11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD12 D11 LEVEL D12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD13 D12 LEVEL D13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD14 D13 LEVEL D14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD15 D14 LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMPL LEVEL REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror unit
XMPH1 H1 REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units in series, a quarter of the current
XMPH2 H2 REF H1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPH3 H3 REF H2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPH4 H4 REF H3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPHS LEVEL GOOD H4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ hysteresis switch, on while forced

* comparator, VDDL against LEVEL
XMPT TAIL REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror unit
XMPA LOW VDDL TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pair, small so that LOW moves within a few hundred ns
XMPB MIRROR LEVEL TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pair
XMNM MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror load
XMNL LOW MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror load
XMPG GOOD REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror unit, second-stage load
XMNG GOOD LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ second stage, pulls GOOD down hard once LOW passes its threshold

* force
XMPF1 FORCE GOOD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the force inputs of the safety shifters
XMPF2 FORCE EXPIRED_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMPF1
XMNF1 FORCE GOOD NF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two in series
XMNF2 NF EXPIRED_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMNF1
.ends
