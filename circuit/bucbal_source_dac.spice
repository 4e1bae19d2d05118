* Bucbal source DAC

.subckt bucbal_source_dac VDDA VSS IREF ISOURCE EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN0_B EN1_B EN2_B EN3_B EN4_B EN5_B EN6_B SRC

* reference unit
XMREF XREF IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ same as a unit
XMREFC IREF ISOURCE XREF VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a unit cascode, so the reference VDS matches

* cascode bias
XMBIAS ISOURCE ISOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ gm/ID about 4 at 0.5 uA, leaves 0.3 V on the unit mains
XCBIAS1 ISOURCE VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, takes the charge of the cascode gates at turn-on
XCBIAS2 ISOURCE VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* A group is switched by its cascode gates, so nothing flows while the source is off.
* Its mains then sit at zero VDS, and for about 10 us after turn-on the output runs high
* while IREF recovers. The acquire step is long enough to absorb this.

* group 0
XMON0 CG0 EN0_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF0 CG0 EN0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU0_0 X0_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC0_0 SRC CG0 X0_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 1
XMON1 CG1 EN1_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF1 CG1 EN1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU1_0 X1_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC1_0 SRC CG1 X1_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU1_1 X1_1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC1_1 SRC CG1 X1_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 2
XMON2 CG2 EN2_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF2 CG2 EN2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU2_0 X2_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC2_0 SRC CG2 X2_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU2_1 X2_1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC2_1 SRC CG2 X2_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU2_2 X2_2 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC2_2 SRC CG2 X2_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU2_3 X2_3 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC2_3 SRC CG2 X2_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 3
XMON3 CG3 EN3_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF3 CG3 EN3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU3_0 X3_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_0 SRC CG3 X3_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_1 X3_1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_1 SRC CG3 X3_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_2 X3_2 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_2 SRC CG3 X3_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_3 X3_3 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_3 SRC CG3 X3_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_4 X3_4 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_4 SRC CG3 X3_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_5 X3_5 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_5 SRC CG3 X3_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_6 X3_6 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_6 SRC CG3 X3_6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU3_7 X3_7 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC3_7 SRC CG3 X3_7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 4
XMON4 CG4 EN4_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF4 CG4 EN4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU4_0 X4_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_0 SRC CG4 X4_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_1 X4_1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_1 SRC CG4 X4_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_2 X4_2 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_2 SRC CG4 X4_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_3 X4_3 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_3 SRC CG4 X4_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_4 X4_4 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_4 SRC CG4 X4_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_5 X4_5 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_5 SRC CG4 X4_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_6 X4_6 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_6 SRC CG4 X4_6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_7 X4_7 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_7 SRC CG4 X4_7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_8 X4_8 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_8 SRC CG4 X4_8 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_9 X4_9 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_9 SRC CG4 X4_9 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_10 X4_10 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_10 SRC CG4 X4_10 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_11 X4_11 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_11 SRC CG4 X4_11 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_12 X4_12 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_12 SRC CG4 X4_12 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_13 X4_13 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_13 SRC CG4 X4_13 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_14 X4_14 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_14 SRC CG4 X4_14 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU4_15 X4_15 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC4_15 SRC CG4 X4_15 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 5
XMON5 CG5 EN5_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF5 CG5 EN5 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU5_0 X5_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_0 SRC CG5 X5_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_1 X5_1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_1 SRC CG5 X5_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_2 X5_2 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_2 SRC CG5 X5_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_3 X5_3 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_3 SRC CG5 X5_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_4 X5_4 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_4 SRC CG5 X5_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_5 X5_5 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_5 SRC CG5 X5_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_6 X5_6 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_6 SRC CG5 X5_6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_7 X5_7 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_7 SRC CG5 X5_7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_8 X5_8 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_8 SRC CG5 X5_8 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_9 X5_9 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_9 SRC CG5 X5_9 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_10 X5_10 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_10 SRC CG5 X5_10 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_11 X5_11 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_11 SRC CG5 X5_11 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_12 X5_12 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_12 SRC CG5 X5_12 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_13 X5_13 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_13 SRC CG5 X5_13 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_14 X5_14 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_14 SRC CG5 X5_14 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_15 X5_15 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_15 SRC CG5 X5_15 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_16 X5_16 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_16 SRC CG5 X5_16 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_17 X5_17 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_17 SRC CG5 X5_17 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_18 X5_18 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_18 SRC CG5 X5_18 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_19 X5_19 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_19 SRC CG5 X5_19 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_20 X5_20 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_20 SRC CG5 X5_20 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_21 X5_21 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_21 SRC CG5 X5_21 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_22 X5_22 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_22 SRC CG5 X5_22 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_23 X5_23 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_23 SRC CG5 X5_23 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_24 X5_24 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_24 SRC CG5 X5_24 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_25 X5_25 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_25 SRC CG5 X5_25 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_26 X5_26 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_26 SRC CG5 X5_26 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_27 X5_27 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_27 SRC CG5 X5_27 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_28 X5_28 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_28 SRC CG5 X5_28 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_29 X5_29 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_29 SRC CG5 X5_29 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_30 X5_30 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_30 SRC CG5 X5_30 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU5_31 X5_31 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC5_31 SRC CG5 X5_31 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 6
XMON6 CG6 EN6_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF6 CG6 EN6 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU6_0 X6_0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_0 SRC CG6 X6_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_1 X6_1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_1 SRC CG6 X6_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_2 X6_2 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_2 SRC CG6 X6_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_3 X6_3 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_3 SRC CG6 X6_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_4 X6_4 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_4 SRC CG6 X6_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_5 X6_5 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_5 SRC CG6 X6_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_6 X6_6 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_6 SRC CG6 X6_6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_7 X6_7 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_7 SRC CG6 X6_7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_8 X6_8 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_8 SRC CG6 X6_8 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_9 X6_9 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_9 SRC CG6 X6_9 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_10 X6_10 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_10 SRC CG6 X6_10 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_11 X6_11 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_11 SRC CG6 X6_11 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_12 X6_12 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_12 SRC CG6 X6_12 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_13 X6_13 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_13 SRC CG6 X6_13 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_14 X6_14 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_14 SRC CG6 X6_14 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_15 X6_15 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_15 SRC CG6 X6_15 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_16 X6_16 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_16 SRC CG6 X6_16 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_17 X6_17 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_17 SRC CG6 X6_17 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_18 X6_18 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_18 SRC CG6 X6_18 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_19 X6_19 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_19 SRC CG6 X6_19 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_20 X6_20 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_20 SRC CG6 X6_20 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_21 X6_21 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_21 SRC CG6 X6_21 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_22 X6_22 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_22 SRC CG6 X6_22 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_23 X6_23 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_23 SRC CG6 X6_23 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_24 X6_24 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_24 SRC CG6 X6_24 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_25 X6_25 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_25 SRC CG6 X6_25 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_26 X6_26 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_26 SRC CG6 X6_26 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_27 X6_27 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_27 SRC CG6 X6_27 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_28 X6_28 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_28 SRC CG6 X6_28 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_29 X6_29 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_29 SRC CG6 X6_29 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_30 X6_30 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_30 SRC CG6 X6_30 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_31 X6_31 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_31 SRC CG6 X6_31 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_32 X6_32 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_32 SRC CG6 X6_32 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_33 X6_33 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_33 SRC CG6 X6_33 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_34 X6_34 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_34 SRC CG6 X6_34 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_35 X6_35 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_35 SRC CG6 X6_35 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_36 X6_36 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_36 SRC CG6 X6_36 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_37 X6_37 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_37 SRC CG6 X6_37 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_38 X6_38 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_38 SRC CG6 X6_38 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_39 X6_39 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_39 SRC CG6 X6_39 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_40 X6_40 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_40 SRC CG6 X6_40 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_41 X6_41 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_41 SRC CG6 X6_41 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_42 X6_42 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_42 SRC CG6 X6_42 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_43 X6_43 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_43 SRC CG6 X6_43 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_44 X6_44 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_44 SRC CG6 X6_44 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_45 X6_45 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_45 SRC CG6 X6_45 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_46 X6_46 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_46 SRC CG6 X6_46 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_47 X6_47 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_47 SRC CG6 X6_47 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_48 X6_48 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_48 SRC CG6 X6_48 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_49 X6_49 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_49 SRC CG6 X6_49 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_50 X6_50 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_50 SRC CG6 X6_50 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_51 X6_51 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_51 SRC CG6 X6_51 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_52 X6_52 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_52 SRC CG6 X6_52 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_53 X6_53 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_53 SRC CG6 X6_53 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_54 X6_54 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_54 SRC CG6 X6_54 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_55 X6_55 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_55 SRC CG6 X6_55 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_56 X6_56 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_56 SRC CG6 X6_56 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_57 X6_57 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_57 SRC CG6 X6_57 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_58 X6_58 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_58 SRC CG6 X6_58 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_59 X6_59 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_59 SRC CG6 X6_59 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_60 X6_60 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_60 SRC CG6 X6_60 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_61 X6_61 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_61 SRC CG6 X6_61 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_62 X6_62 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_62 SRC CG6 X6_62 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light
XMU6_63 X6_63 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC6_63 SRC CG6 X6_63 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

.ends bucbal_source_dac
