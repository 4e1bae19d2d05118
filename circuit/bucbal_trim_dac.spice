* Bucbal trim DAC
* Equal units in parallel are one instance with m; mult scales the kit's mismatch to their
* total area, so a group's spread is that of its units summed.

.subckt bucbal_trim_dac VDDA VSS ITRIM SNK MAG0 MAG1 MAG2 MAG3 MAG0_B MAG1_B MAG2_B MAG3_B ADD ADD_B REMOVE REMOVE_B

* PMOS reference, ten units
XMPR ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=10 m=10 $ same as a PMOS unit

* NMOS reference, four units
XMPN XPN ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4 $ same as a PMOS unit
XMPNC VGN VCP XPN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=4 m=4 $ same as a PMOS cascode
XMNRA VGN VGN MNR_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=4 m=4 $ same as an NMOS unit
XMNRB MNR_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=4 m=4 $ lower half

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
XMPU0 XP0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC0 PG0 VCP XP0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMPS1 PCOM MAG1_B PG1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU1 XP1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC1 PG1 VCP XP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=2 m=2 $ small, output resistance only
XMPS2 PCOM MAG2_B PG2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU2 XP2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC2 PG2 VCP XP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=4 m=4 $ small, output resistance only
XMPS3 PCOM MAG3_B PG3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMPU3 XP3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8 $ gm/ID 8 at 44 nA, 20 um2 for matching
XMPC3 PG3 VCP XP3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=8 m=8 $ small, output resistance only

* add: NMOS units out of SNK
XMADD SNK ADD NCOM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 0.75 uA at most
XMNS0 NCOM MAG0 NG0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU0A XN0 VGN MNU0_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU0B MNU0_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ lower half
XMNC0 NG0 VCN XN0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, output resistance only
XMNS1 NCOM MAG1 NG1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU1A XN1 VGN MNU1_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=2 m=2 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU1B MNU1_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=2 m=2 $ lower half
XMNC1 NG1 VCN XN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=2 m=2 $ small, output resistance only
XMNS2 NCOM MAG2 NG2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU2A XN2 VGN MNU2_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=4 m=4 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU2B MNU2_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=4 m=4 $ lower half
XMNC2 NG2 VCN XN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=4 m=4 $ small, output resistance only
XMNS3 NCOM MAG3 NG3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
XMNU3A XN3 VGN MNU3_M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=8 m=8 $ two in series, gm/ID 10 at 50 nA, 34 um2 for matching
XMNU3B MNU3_M VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26 mult=8 m=8 $ lower half
XMNC3 NG3 VCN XN3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 mult=8 m=8 $ small, output resistance only

.ends bucbal_trim_dac
