* bucbal sink: degenerated, cascoded NMOS sink with its cascode bias
.subckt bucbal_sink VDDA VSS SNK HOLD ISINK SINK_ON SINK_ON_B

* sink stack
XMC SNK CASC MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ gm/ID 10 at 63.5 uA, VDSAT 0.17 V
XMS MID HOLD DEG VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ gm/ID 10 at 63.5 uA, VDSAT 0.17 V
XRD DEG VSS VSS sky130_fd_pr__res_high_po w=1 l=27 $ 9.1 kohm, gm_eff 74 uS at 63.5 uA after the body effect

* cascode bias, gated by SINK_ON
XPU PBIAS SINK_ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, parks the mirror off
XPG PBIAS SINK_ON_B ISINK VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ passes ISINK with a few mV
XPD PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 8 at 0.5 uA, L=4 for matching
XPM CASC PBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the diode
XNA CASC CASC STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ gm/ID 6.6 at 0.5 uA, narrow so CASC sits near 2.3 V
XNB STACK STACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gm/ID 12 at 0.5 uA
XNP CASC SINK_ON_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, cascode gate to VSS while off
.ends bucbal_sink
