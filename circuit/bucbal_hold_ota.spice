* bucbal hold OTA: folded cascode, PMOS input pair
.subckt bucbal_hold_ota VDDA VSS INP INN OUT IOTA ON ON_B

* enable
XPG PBIAS ON_B IOTA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ passes IOTA with a few mV
XPU PBIAS ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, parks the PMOS off
XPUM MIRROR ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, parks the top mirror off
XNPB NBIAS ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, parks the NMOS off
XNPC NCASC ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, parks the cascodes off

* bias
XPD PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit, gm/ID 5.8 at 1 uA, L=4 for matching
XPB1 NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit
XPB2 NCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit
XNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two NMOS units, gm/ID 9.3 at 0.5 uA each
XNC NCASC NCASC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=9 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ VGS 1.45 V at 1 uA leaves 0.39 V on the bottom sinks
XNB3 PCASC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two NMOS units, 1 uA
XPC PCASC PCASC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ VSG 1.85 V at 1 uA leaves 0.59 V on the top mirror

* input pair and tail
XPT TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three PMOS units, 3 uA
XP1 FOLD1 INP TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ gm/ID 12 at 1.5 uA, Gm 18 uS
XP2 FOLD2 INN TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XP1

* folded cascode
XN1 FOLD1 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five NMOS units, 2.5 uA
XN2 FOLD2 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ five NMOS units, 2.5 uA
XN3 MIRROR NCASC FOLD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 12 at 1 uA, L=2 for output resistance
XN4 OUT NCASC FOLD2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 12 at 1 uA
XP7 MIRROR PCASC TOP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 12 at 1 uA
XP8 OUT PCASC TOP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 12 at 1 uA
XP5 TOP1 MIRROR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit, 1 uA
XP6 TOP2 MIRROR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS unit, 1 uA
.ends bucbal_hold_ota
