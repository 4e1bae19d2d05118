* Bucbal phase time-out: EXPIRED_B falls once REQUEST has been high for about 110 us
.subckt bucbal_timeout VDDA VSS VREF ITIMER REQUEST EXPIRED_B

* mirror from ITIMER
XMPD ITIMER ITIMER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, takes ITIMER (about 40 nA)
XMPC1 C1 ITIMER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units in series, about 20 nA
XMPC2 RAMP ITIMER C1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMPT1 T1 ITIMER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units in series, about 20 nA
XMPT2 TAIL ITIMER T1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMPL1 L1 ITIMER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units in series, about 20 nA
XMPL2 STAGE ITIMER L1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit

* timing capacitor, held empty while the short is closed
XCT RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, reaches VREF about 115 us into a stopped pulse at typical, 97 us at fast
XMNR RAMP REQUEST_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ empties the capacitor in well under a microsecond
XMPQ REQUEST_B REQUEST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small inverter
XMNQ REQUEST_B REQUEST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small inverter

* comparator against VREF
XMPA DA RAMP TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair, offset of a few mV is 0.3 percent of the time
XMPB DB VREF TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair
XMNA DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror load
XMNB DB DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ mirror load
XMNS STAGE DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ second stage against 20 nA, so no rail current

* output
XMP1 MID STAGE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small inverter
XMN1 MID STAGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small inverter
XMP2 EXPIRED_B MID VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives one gate pair in the monitor
XMN2 EXPIRED_B MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ drives one gate pair in the monitor
.ends
