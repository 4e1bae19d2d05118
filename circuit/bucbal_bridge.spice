* Bucbal bridge

.subckt bucbal_bridge VDDA VSS VREF SRC SNK EA EB SOURCE_TO_A SOURCE_TO_A_B B_TO_SINK B_TO_SINK_B SUPPLY_TO_B SUPPLY_TO_B_B A_TO_SINK A_TO_SINK_B SHORT_OPEN SHORT_OPEN_B SOURCE_TO_SINK SOURCE_TO_SINK_B DUMP DUMP_B REPLICA REPLICA_B ISTACK HOLD SINK_OFF

* source to A
XMSAN SRC SOURCE_TO_A EA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.3 kohm with EA at 1.6 V, ss
XMSAP SRC SOURCE_TO_A_B EA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ 1.3 kohm with SRC at VDDA - 0.6 V, ss

* B to sink
XMBS EB B_TO_SINK SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 1.7 kohm with SNK at 2.24 V, ss

* supply to B
XMSB EB SUPPLY_TO_B_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1.4 kohm, ss

* A to the phase-2 stack
* PMOS alone, because the stack needs EA above about 2.3 V anyway and a small switch keeps
* the stack drain light.
XMAS EA A_TO_SINK_B DRAIN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 kohm with EA at VDDA - 1.2 V, ss, 0.26 V at full scale

* short, closed while SHORT_OPEN is low
XMSHA EA SHORT_OPEN_B VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.4 kohm at VREF, ss
XMSHB EB SHORT_OPEN_B VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.4 kohm at VREF, ss

* EB to VREF whenever the sink is off
* This closes in cycle 21, one cycle before the short, while EA is still open. EA's pad charge
* then drains back through the electrode instead of leaving through the short.
XMSHE EB SINK_OFF VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the EB short

* source to sink
* The gate falls through a weak pull-down, so this switch opens 8 to 13 ns after
* SOURCE_TO_A and B_TO_SINK close on the same edge and SRC never floats.
XMSS SRC GATE_SS SNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 1.7 kohm with SNK at 2.24 V, ss
XMSSU GATE_SS SOURCE_TO_SINK_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ closes in about 1 ns
XMSSD GATE_SS SOURCE_TO_SINK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak on purpose, sets the break delay
XCSS GATE_SS VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, with the weak pull-down about 10 ns

* stack dump, for the gap
XMDU DRAIN DUMP_B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2.8 kohm, ss, 0.18 V at full scale

* phase-2 stack and the biases of its gates
* The lower-gate amplifier's input is a port of the stack's own, tied here to the replica's source.
XSTACK VDDA VSS VREF ISTACK HOLD DRAIN SNK FOLLOW FOLLOW bucbal_stack

* replica of the phase-1 load: EB pad, then 20 kohm to the EA pad
XMRE SNK REPLICA REP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.2 kohm at VREF, ss
XCRP REP VSS sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4 $ 1.3 pF, holds the direct path above 60 degrees at slow devices with low RC
XRRF REP REPFAR VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm
XCRF REPFAR VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

.ends bucbal_bridge
