* bucbal bias: cascoded NMOS mirror from IBIAS
.subckt bucbal_bias VDDA VSS IBIAS IOTA ISINK ISOURCE ITRIM ICOMP ISTACK ITIMER

* reference, 1 uA
XRC1 IBIAS IBIAS NREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit, gm/ID 17 at 0.5 uA
XRC2 IBIAS IBIAS NREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
XR1 NREF NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit, gm/ID 9.4 at 0.5 uA, L=4 for matching
XR2 NREF NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit

* 0.5 uA outputs
XOS XS NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOSC ISOURCE IBIAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
* ITRIM sets every trim step, so its mirror is two branches of two units in series: four times a
* unit's area for half its mismatch, at about 11 % less current, so a trim step is about 44 nA.
XOT1 XT NREF XT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOT2 XT1 NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOT3 XT NREF XT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOT4 XT2 NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOTC ITRIM IBIAS XT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
XOK XK NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOKC ISINK IBIAS XK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
XOP XP NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOPC ISTACK IBIAS XP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit

* 1 uA outputs
* IOTA is twice the unit, so the hold OTA's inner poles stay well above the loop's crossover at full scale.
XOO1 XO NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOO2 XO NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOOC1 IOTA IBIAS XO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
XOOC2 IOTA IBIAS XO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
XOC1 XC NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOC2 XC NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOCC1 ICOMP IBIAS XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
XOCC2 ICOMP IBIAS XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ cascode unit
* timer output, a stack of units
XOM1 ITIMER NREF XM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ ten units in series, about 40 nA
XOM2 XM1 NREF XM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM3 XM2 NREF XM3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM4 XM3 NREF XM4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM5 XM4 NREF XM5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM6 XM5 NREF XM6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM7 XM6 NREF XM7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM8 XM7 NREF XM8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM9 XM8 NREF XM9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
XOM10 XM9 NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ unit
.ends bucbal_bias
