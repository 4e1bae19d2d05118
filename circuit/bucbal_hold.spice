* bucbal hold: sample switch with dummy, zero resistor and hold capacitor
.subckt bucbal_hold VSS OUT HOLD SAMPLE SAMPLE_B

* sample switch and dummy
XS OUT SAMPLE HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length, 3 kohm on at HOLD 1.9 V
XD HOLD SAMPLE_B HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ over half size since most channel charge lands on HOLD, set by the droop bench pedestal

* loop zero and hold capacitor
XRZ HOLD ZERO VSS sky130_fd_pr__res_high_po w=1 l=234 $ 76 kohm, zero near 270 kHz with 7.6 pF, below crossover at code 1; low, so the pole it makes with HOLD's own capacitance stays above crossover at full scale
XC1 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, one of six
XC2 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, one of six
XC3 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, one of six
XC4 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, one of six
XC5 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, one of six
XC6 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, one of six
.ends bucbal_hold
