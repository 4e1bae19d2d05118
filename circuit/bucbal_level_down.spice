* Level shifter from VDDA to VDDL
.subckt bucbal_level_down VDDL VSS IN OUT

* Input stage, gates rated for VDDA
XMP1 MID IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off while IN is above VDDL, well at its own source
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ trip point near VDDL/2 with XMP1

* Output stage
XMP2 OUT MID VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a few fF of logic input in a few ns at 1.62 V
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few fF of logic input in a few ns at 1.62 V
.ends
