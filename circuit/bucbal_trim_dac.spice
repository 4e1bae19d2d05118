* Bucbal trim DAC

.subckt bucbal_trim_dac VDDA VSS ITRIM SNK MAG0 MAG1 MAG2 MAG3 MAG0_B MAG1_B MAG2_B MAG3_B ADD ADD_B REMOVE REMOVE_B

* PMOS reference, ten units
XMPR0 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR1 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR2 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR3 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR4 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR5 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR6 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR7 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR8 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPR9 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit

* NMOS reference, four units
XMPN0 XPN0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPNC0 VGN VCP XPN0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ same as a PMOS cascode
XMNR0A VGN VGN MNR0_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ same as an NMOS unit
XMNR0B MNR0_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMPN1 XPN1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPNC1 VGN VCP XPN1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ same as a PMOS cascode
XMNR1A VGN VGN MNR1_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ same as an NMOS unit
XMNR1B MNR1_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMPN2 XPN2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPNC2 VGN VCP XPN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ same as a PMOS cascode
XMNR2A VGN VGN MNR2_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ same as an NMOS unit
XMNR2B MNR2_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMPN3 XPN3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit
XMPNC3 VGN VCP XPN3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ same as a PMOS cascode
XMNR3A VGN VGN MNR3_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ same as an NMOS unit
XMNR3B MNR3_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half

* NMOS cascode bias
XMPCN VCN ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as a PMOS unit, 44 nA
XMBN0 VCN VCN YCN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ same as an NMOS cascode
XMBN1 YCN YCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion, leaves 0.6 V on the NMOS units

* PMOS cascode bias
* Its current is mirrored from the NMOS cascode bias rather than from VGN, because VGN
* needs VCP and the pair would otherwise have a state with no current.
XMNCP VCP YCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as MBN1, about 60 nA
XMBP0 YCP0 VCP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ three in series, VSG 0.5 V above a unit
XMBP1 YCP1 VCP YCP0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ three in series, VSG 0.5 V above a unit
XMBP2 VCP VCP YCP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ three in series, VSG 0.5 V above a unit

* remove: PMOS units into SNK
XMREM SNK REMOVE_B PCOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 0.75 uA at most
XMPS0 PCOM MAG0_B PG0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU0_0 XP0_0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC0_0 PG0 VCP XP0_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPS1 PCOM MAG1_B PG1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU1_0 XP1_0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC1_0 PG1 VCP XP1_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU1_1 XP1_1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC1_1 PG1 VCP XP1_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPS2 PCOM MAG2_B PG2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU2_0 XP2_0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC2_0 PG2 VCP XP2_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU2_1 XP2_1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC2_1 PG2 VCP XP2_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU2_2 XP2_2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC2_2 PG2 VCP XP2_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU2_3 XP2_3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC2_3 PG2 VCP XP2_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPS3 PCOM MAG3_B PG3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU3_0 XP3_0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_0 PG3 VCP XP3_0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_1 XP3_1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_1 PG3 VCP XP3_1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_2 XP3_2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_2 PG3 VCP XP3_2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_3 XP3_3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_3 PG3 VCP XP3_3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_4 XP3_4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_4 PG3 VCP XP3_4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_5 XP3_5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_5 PG3 VCP XP3_5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_6 XP3_6 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_6 PG3 VCP XP3_6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPU3_7 XP3_7 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3_7 PG3 VCP XP3_7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only

* add: NMOS units out of SNK
XMADD SNK ADD NCOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 0.75 uA at most
XMNS0 NCOM MAG0 NG0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU0_0A XN0_0 VGN MNU0_0_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU0_0B MNU0_0_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC0_0 NG0 VCN XN0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNS1 NCOM MAG1 NG1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU1_0A XN1_0 VGN MNU1_0_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU1_0B MNU1_0_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC1_0 NG1 VCN XN1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU1_1A XN1_1 VGN MNU1_1_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU1_1B MNU1_1_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC1_1 NG1 VCN XN1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNS2 NCOM MAG2 NG2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU2_0A XN2_0 VGN MNU2_0_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU2_0B MNU2_0_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC2_0 NG2 VCN XN2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU2_1A XN2_1 VGN MNU2_1_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU2_1B MNU2_1_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC2_1 NG2 VCN XN2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU2_2A XN2_2 VGN MNU2_2_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU2_2B MNU2_2_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC2_2 NG2 VCN XN2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU2_3A XN2_3 VGN MNU2_3_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU2_3B MNU2_3_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC2_3 NG2 VCN XN2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNS3 NCOM MAG3 NG3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU3_0A XN3_0 VGN MNU3_0_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_0B MNU3_0_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_0 NG3 VCN XN3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_1A XN3_1 VGN MNU3_1_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_1B MNU3_1_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_1 NG3 VCN XN3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_2A XN3_2 VGN MNU3_2_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_2B MNU3_2_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_2 NG3 VCN XN3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_3A XN3_3 VGN MNU3_3_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_3B MNU3_3_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_3 NG3 VCN XN3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_4A XN3_4 VGN MNU3_4_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_4B MNU3_4_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_4 NG3 VCN XN3_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_5A XN3_5 VGN MNU3_5_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_5B MNU3_5_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_5 NG3 VCN XN3_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_6A XN3_6 VGN MNU3_6_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_6B MNU3_6_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_6 NG3 VCN XN3_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNU3_7A XN3_7 VGN MNU3_7_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3_7B MNU3_7_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC3_7 NG3 VCN XN3_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only

.ends bucbal_trim_dac
