* VDDL monitor on VDDA: FORCE is high while VDDL is low
.subckt bucbal_supply_monitor VDDA VSS VDDL FORCE

* Weak pull-up, weaker still while VDDL is up
XMD TOP TOP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode takes about 0.9 V off the stack's overdrive
XMS1 STACK1 VDDL TOP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS2 STACK2 VDDL STACK1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS3 STACK3 VDDL STACK2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS4 STACK4 VDDL STACK3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS5 STACK5 VDDL STACK4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS6 STACK6 VDDL STACK5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS7 STACK7 VDDL STACK6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS8 STACK8 VDDL STACK7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS9 STACK9 VDDL STACK8 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates
XMS10 SENSE VDDL STACK9 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one of ten in series, tens of nA with VDDL on the gates

* VDDL sensor
XMN SENSE VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ carries the stack current near 1 V of VDDL, sets the threshold

* Output
XMP1 SENSE_B SENSE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, stays off with SENSE a diode drop below VDDA
XMN1 SENSE_B SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ trip point near mid-rail with XMP1
XMP2 FORCE SENSE_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the force inputs of the safety shifters
XMN2 FORCE SENSE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the force inputs of the safety shifters
.ends
