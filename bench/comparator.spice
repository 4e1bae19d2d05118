Bucbal comparator: input offset by a binary search on the strobed decision
* INN sits at VREF and INP at VREF plus a trial offset. Each trial solves the operating point with
* the latch in reset, strobes once and reads OUT; eight halvings from 64 mV find the input at
* which OUT turns high. The mismatch of a run stays the same through the search.
.include circuit/bucbal_bias.spice
.include circuit/bucbal_comparator.spice
.include circuit/bucbal_level_down.spice

vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
iibias vdda ibias 1u
ribias vdda ibias 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k
vinp inp_source vref 0
rinp inp_source inp 1k
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
rstack vdda istack 1meg
xota_load iota iota vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_load isink isink vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource_load isource isource vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrim_load itrim itrim vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* enabled, with one strobe at 1 us through 200 ohm
von on_drive 0 {vdd}
ron on_drive on 200
von_b on_b_drive 0 0
ron_b on_b_drive on_b 200
vstrobe strobe_drive 0 pwl(0 0 1u 0 {1u+2n} {vdd})
rstrobe strobe_drive strobe 200
vstrobe_b strobe_b_drive 0 pwl(0 {vdd} 1u {vdd} {1u+2n} 0)
rstrobe_b strobe_b_drive strobe_b 200

* the integrator's 20 pF on INP and the level-down on OUT, as in the channel
cint inp 0 20p
xcomp vdda 0 inp vref icomp on on_b strobe strobe_b out bucbal_comparator
xdown vddl 0 out out_l bucbal_level_down
cout out_l 0 5f

.control
set num_threads=1
let low = -0.064
let high = 0.064
let trial = 0
repeat 8
  let trial = (low + high)/2
  alter vinp dc = trial
  tran 2n 2u 0 20n
  meas tran decided find v(out_l) at=1.9u
  if decided gt (vddl/2)
    let high = trial
  else
    let low = trial
  end
end
let offset_mv = 1000*(low + high)/2
print offset_mv
.endc
.end
