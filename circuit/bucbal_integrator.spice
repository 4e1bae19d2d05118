* Bucbal integrator

.subckt bucbal_integrator VDDA VSS VREF SNK INT INTEGRATE INTEGRATE_B RESET RESET_B

* switches
XMINT SNK INTEGRATE INT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 2.5 kohm near VREF, 2 fC of channel charge
XMRST INT RESET VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ resets 20 pF in well under 1 us

* 20 pF, eleven 1.8 pF units
XC0 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC2 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC3 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC4 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC5 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC6 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC7 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC8 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC9 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF
XC10 INT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest unit, 1.82 pF

.ends bucbal_integrator
