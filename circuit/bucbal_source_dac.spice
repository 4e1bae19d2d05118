* Bucbal source DAC
* Equal units in parallel are one instance with m; mult scales the kit's mismatch to their
* total area, so a group's spread is that of its units summed.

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
XMU0 X0 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 $ gm/ID 8 at 0.5 uA, long for matching
XMC0 SRC CG0 X0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12, narrow to keep SRC light

* group 1
XMON1 CG1 EN1_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF1 CG1 EN1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU1 X1 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 mult=2 m=2 $ gm/ID 8 at 0.5 uA, long for matching
XMC1 SRC CG1 X1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ gm/ID 12, narrow to keep SRC light

* group 2
XMON2 CG2 EN2_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF2 CG2 EN2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU2 X2 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 mult=4 m=4 $ gm/ID 8 at 0.5 uA, long for matching
XMC2 SRC CG2 X2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4 $ gm/ID 12, narrow to keep SRC light

* group 3
XMON3 CG3 EN3_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF3 CG3 EN3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU3 X3 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 mult=8 m=8 $ gm/ID 8 at 0.5 uA, long for matching
XMC3 SRC CG3 X3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8 $ gm/ID 12, narrow to keep SRC light

* group 4
XMON4 CG4 EN4_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF4 CG4 EN4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU4 X4 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 mult=16 m=16 $ gm/ID 8 at 0.5 uA, long for matching
XMC4 SRC CG4 X4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=16 m=16 $ gm/ID 12, narrow to keep SRC light

* group 5
XMON5 CG5 EN5_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF5 CG5 EN5 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU5 X5 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 mult=32 m=32 $ gm/ID 8 at 0.5 uA, long for matching
XMC5 SRC CG5 X5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=32 m=32 $ gm/ID 12, narrow to keep SRC light

* group 6
XMON6 CG6 EN6_B ISOURCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMOFF6 CG6 EN6 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, loads only cascode gates
XMU6 X6 IREF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.84 l=8 as=1.11 ad=1.11 ps=8.26 pd=8.26 mult=64 m=64 $ gm/ID 8 at 0.5 uA, long for matching
XMC6 SRC CG6 X6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=64 m=64 $ gm/ID 12, narrow to keep SRC light

.ends bucbal_source_dac
