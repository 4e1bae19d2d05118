* bucbal stack: the phase-2 stack and the biases of its two gates
.subckt bucbal_stack VDDA VSS VREF ISTACK HOLD DRAIN SNK FOLLOW SENSE

* phase-2 stack
* LOWER is ready before the gap and holds SNK near VREF at every code, so no loop has to settle
* at the gap's start. UPPER takes the rest of VDDA less SNK, so every device of the path stays
* under 2.5 V, where impact ionisation is below 1e-4 of the drain current.
XMSU DRAIN UPPER MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=56 l=1 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ gm/ID 11 at 64 uA, wide for a low VGS, L=1 halves impact ionisation
XMSL MID LOWER SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=24 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 24 units of 4 um, gm/ID 15 at 64 uA and 18 at 0.5 uA

* stack bias
XMPU UPPER UPPER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ gm/ID 19 at 0.75 uA, UPPER 0.7 to 0.95 V below VDDA
XMPR ISTACK ISTACK UPPER VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two PMOS units, gm/ID 11 at 0.25 uA each
XMPN NBIAS ISTACK UPPER VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit, 0.25 uA for the amplifier's tail
XMND NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ NMOS unit, gm/ID 13 at 0.25 uA
XCU UPPER VDDA sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, holds UPPER when DRAIN and MID jump at the gap's start

* lower-gate bias
* A 1/64 replica of the sink, on HOLD, draws its current through the bias unit, and the amplifier
* holds the unit's source at VREF, so LOWER follows the code. The unit is drawn narrow to keep SNK
* 35 to 60 mV above VREF at every code. With SNK below VREF the hold OTA's output would rail low,
* and the sample switch, at VGS 0 from that side, would leak HOLD down at hot corners.
* The amplifier's input is SENSE rather than FOLLOW, so that a bench can break the loop there.
XMB VDDA LOWER FOLLOW VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 1/192 of the lower device, gm/ID 18 at 16 nA to 11 at 1 uA
XMRS FOLLOW HOLD RDEG VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 1/64 of the sink's main device, same current density, 1 uA at full scale
XRRS RDEG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=580 $ 582 kohm, 64 times the sink's degeneration
XMNT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ NMOS unit, 0.25 uA
XMIR MIRROR VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 18 at 0.125 uA, Gm 2.3 uS
XMIF LOWER SENSE TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XMIR
XMLR MIRROR MIRROR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit
XMLF LOWER MIRROR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit
XCL LOWER VSS sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, bias loop unity gain near 170 kHz, takes the kick of MID at the gap's start
.ends bucbal_stack
