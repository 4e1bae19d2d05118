* Bucbal VDDL monitor on VDDA: FORCE rises while VDDL is low, VREF is missing or the phase time-out has expired
.subckt bucbal_supply_monitor VDDA VSS VDDL VREF ITIMER EXPIRED_B REQUEST SINK_ON FORCE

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
XMPR1 MPR1 REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror diode, four units in series: gm/ID about 6 at 20 nA and 80 um2, for 1.2 % sigma against XMPL
XMPR2 MPR2 REF MPR1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPR3 MPR3 REF MPR2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPR4 REF REF MPR3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit

* threshold, the same current into a shorter stack
* The stack carries the reference current at a gate voltage that moves with VREF and little with
* process, because both stacks are alike. While forced, four more units in the stack raise LEVEL
* for the hysteresis.
XMD1 LEVEL LEVEL D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ fifteen units, so LEVEL sits about 0.2 V under VREF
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
XMD15 D14 LEVEL D15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD16 D15 LEVEL D16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD17 D16 LEVEL D17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD18 D17 LEVEL D18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMD19 D18 LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMNHS D15 GOOD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ shorts the last four units while released
XMPL1 MPL1 REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMPR; LEVEL moves about 0.3 V per unit of current ratio, so this pair must match
XMPL2 MPL2 REF MPL1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPL3 MPL3 REF MPL2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit
XMPL4 LEVEL REF MPL3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit

* comparator, VDDL against LEVEL
XMPT TAIL REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tail, one unit for four times XMPR's current (about 85 nA); few units keep REF quick at power-up
XMPA LOW VDDL TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pair, gm/ID about 19 at 40 nA; 16 um2 for 3 mV sigma
XMPB MIRROR LEVEL TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pair
XMNM MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load, gm/ID about 16 at 40 nA; 3 mV sigma, and short enough that MIRROR follows the pair
XMNL LOW MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
XMPG GOOD REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second-stage load, one unit
XMNG GOOD LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ second stage, pulls GOOD down hard once LOW passes its threshold

* default force
* Every current above comes from VREF, so without it GOOD would float. About 20 nA from the timer
* bias pull LOW up, so the monitor forces until the reference current beats them.
XMPK1 K1 ITIMER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two timer units in series, about 20 nA
XMPK2 LOW ITIMER K1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit

* missing bias
* Without IBIAS the time-out has no current and never fires, so a clock stopped in a pulse would
* leave the bridge closed. A few nA from REF pull NOBIAS up unless the timer bias pulls it down.
XMPN1 MPN1 REF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow units, about 10 nA
XMPN2 MPN2 REF MPN1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMPN3 MPN3 REF MPN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMPN4 NOBIAS REF MPN3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
XMPW BD ITIMER VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ timer unit, about 40 nA
XMNW BD BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ diode
XMNV NOBIAS BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 40 nA against 10 nA, so NOBIAS sits low with IBIAS
XMNZ GOOD NOBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ beats the 85 nA pull-up of GOOD

* fault
XMPF1 FAULT GOOD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NAND of GOOD and EXPIRED_B
XMPF2 FAULT EXPIRED_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMPF1
XMNF1 FAULT GOOD NF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two in series
XMNF2 NF EXPIRED_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMNF1

* ready and idle
XMPY READY FAULT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inverter
XMNY READY FAULT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ inverter
XMPI1 I1 REQUEST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NOR of the two requests
XMPI2 IDLE SINK_ON I1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two in series
XMNI1 IDLE REQUEST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ NOR pull-down
XMNI2 IDLE SINK_ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ NOR pull-down

* force, held on a capacitor while the logic still asks for a pulse or a calibration
* The logic sees a force two or three cycles late, so a force that let go with its cause would let
* the bridge close again behind a short sag. HOLD_FORCE is set by a fault and cleared only once the
* fault is gone and both requests are idle; in between it floats on its capacitor.
XMPH HOLD_FORCE READY VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sets in a few ns; leaks towards the force
XMNH1 HOLD_FORCE READY CLEAR VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ clears only without a fault
XMNH2 CLEAR IDLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ and with both requests idle
XCH HOLD_FORCE VDDA sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF to VDDA, so the force is up as VDDA rises; pA of leakage move it by mV over the 100 us it floats

* output
XMPD FORCE_B HOLD_FORCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inverter
XMND FORCE_B HOLD_FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ inverter
XMPO FORCE FORCE_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the force inputs of the safety shifters
XMNO FORCE FORCE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the force inputs of the safety shifters
.ends
