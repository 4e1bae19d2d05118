* Level shifter from VDDL to VDDA, cross-coupled, with a force input that wins at any VDDL
.subckt bucbal_level_up VDDL VDDA VSS IN FORCE OUT OUT_B

* Input complement on VDDL
XMPI IN_B IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 30 uA at 1.62 V ss, well at its own source to avoid body effect
XMNI IN_B IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 67 uA/um at 1.62 V ss

* Force complement
XMPF FORCE_B FORCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the two enable gates only
XMNF FORCE_B FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ drives the two enable gates only

* Pull-downs, cut off while forced
XMN1 PULL1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 130 uA at 1.62 V ss, four times the latch PMOS
XMN1E X_B FORCE_B PULL1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ full VDDA on its gate, small drop in series
XMN2 PULL2 IN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMN1 so both edges take the same time
XMN2E X FORCE_B PULL2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMN1E
XMNX X FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ overpowers XMP2 with VDDA on its gate

* Latch
XMP1 X_B X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, about 35 uA at 4.5 V, so the pull-downs win
XMP2 X X_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, about 35 uA at 4.5 V, so the pull-downs win

* Output drivers
XMPO OUT X_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 50 fF of switch gates in a few ns
XMNO OUT X_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 50 fF of switch gates in a few ns
XMPOB OUT_B X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XMPO so OUT and OUT_B load the latch alike
XMNOB OUT_B X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMNO
.ends
