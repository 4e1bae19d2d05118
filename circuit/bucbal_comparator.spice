* Clocked comparator on VDDA: preamplifier and regenerative latch
.subckt bucbal_comparator VDDA VSS INP INN ICOMP ON ON_B STROBE STROBE_B OUT

* Bias from ICOMP, cut off while ON is low
XMB BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 8 at 1 uA, strong inversion for a steady mirror
XMBS ICOMP ON_B BIAS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series switch, a few mV at 1 uA
XMBU BIAS ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the mirror gate at VDDA while off
XMT TAIL BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA tail, same as XMB

* Preamplifier, PMOS pair at 1.6 V
XMP1 OUT_M INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ gm/ID 15 at 0.5 uA, 48 um2 for about 2 mV of offset
XMP2 OUT_P INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ gm/ID 15 at 0.5 uA, 48 um2 for about 2 mV of offset
XMN1 OUT_M OUT_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ gm/ID 6 at 0.5 uA, sets the output near 1.1 V
XMN2 OUT_P OUT_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ gm/ID 6 at 0.5 uA, sets the output near 1.1 V
XMN3 OUT_M OUT_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half of the load's gm back as positive feedback, gain about 6
XMN4 OUT_P OUT_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half of the load's gm back as positive feedback, gain about 6

* Latch, reset while STROBE is low
XML0 LATCH_TAIL STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ switch, only conducts while deciding
XML1 SIDE_M OUT_P LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input pair of the latch, 2 um2 each
XML2 SIDE_P OUT_M LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input pair of the latch, 2 um2 each
XML3 DECIDE_M DECIDE_P SIDE_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regenerative pair
XML4 DECIDE_P DECIDE_M SIDE_P VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regenerative pair
XML5 DECIDE_M DECIDE_P VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regenerative pair
XML6 DECIDE_P DECIDE_M VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regenerative pair
XMR1 DECIDE_M STROBE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ reset
XMR2 DECIDE_P STROBE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ reset
XMR3 SIDE_M STROBE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ reset
XMR4 SIDE_P STROBE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ reset

* Output, with a matching inverter on the other side of the latch
XMO1 OUT DECIDE_M VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the level-down
XMO2 OUT DECIDE_M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ drives the level-down
XMO3 SPARE DECIDE_P VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ balances the latch load
XMO4 SPARE DECIDE_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ balances the latch load
.ends
