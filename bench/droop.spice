Bucbal hold droop: acquire, phase 1, hold, gap and a full-scale phase 2
* One pulse runs at code 127 with the sequencer's timing, from a discharged hold capacitor.
* The droop is HOLD at the end of phase 2 less HOLD 0.5 us after the sample switch opens.
* SAMPLE and SAMPLE_B come from the channel's own level shifter, whose two outputs do not switch
* together, so the pedestal printed is the one that a pulse leaves on HOLD.
* The temperature comes from the run, so the deck sets none.

.param code=127
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)} bit6={floor(code/64)-2*floor(code/128)}
.param start=1u edge=2n
.param release={start+14u} phase1={start+16u} sample_end={start+46u} phase1_end={start+48u}
.param phase2={start+52u} phase2_end={start+84u}

.include circuit/bucbal_bias.spice
.include circuit/bucbal_sink.spice
.include circuit/bucbal_hold_ota.spice
.include circuit/bucbal_hold.spice
.include circuit/bucbal_core.spice
.include circuit/bucbal_source_dac.spice
.include circuit/bucbal_bridge.spice
.include circuit/bucbal_level_up.spice
* The core's own configuration has no bridge cell, so the stack that the bridge holds comes with it.
.include circuit/bucbal_stack.spice

* supplies and bench bias
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vforce force 0 0
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* source enables, on through acquire and phase 1
ven0 en0_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit0} {phase1_end} {vdd*bit0} {phase1_end+edge} 0)
ven1 en1_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit1} {phase1_end} {vdd*bit1} {phase1_end+edge} 0)
ven2 en2_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit2} {phase1_end} {vdd*bit2} {phase1_end+edge} 0)
ven3 en3_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit3} {phase1_end} {vdd*bit3} {phase1_end+edge} 0)
ven4 en4_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit4} {phase1_end} {vdd*bit4} {phase1_end+edge} 0)
ven5 en5_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit5} {phase1_end} {vdd*bit5} {phase1_end+edge} 0)
ven6 en6_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd*bit6} {phase1_end} {vdd*bit6} {phase1_end+edge} 0)
ven0_b en0_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit0)} {phase1_end} {vdd*(1-bit0)} {phase1_end+edge} {vdd})
ven1_b en1_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit1)} {phase1_end} {vdd*(1-bit1)} {phase1_end+edge} {vdd})
ven2_b en2_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit2)} {phase1_end} {vdd*(1-bit2)} {phase1_end+edge} {vdd})
ven3_b en3_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit3)} {phase1_end} {vdd*(1-bit3)} {phase1_end+edge} {vdd})
ven4_b en4_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit4)} {phase1_end} {vdd*(1-bit4)} {phase1_end+edge} {vdd})
ven5_b en5_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit5)} {phase1_end} {vdd*(1-bit5)} {phase1_end+edge} {vdd})
ven6_b en6_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-bit6)} {phase1_end} {vdd*(1-bit6)} {phase1_end+edge} {vdd})
ren0 en0_drive en0 200
ren1 en1_drive en1 200
ren2 en2_drive en2 200
ren3 en3_drive en3 200
ren4 en4_drive en4 200
ren5 en5_drive en5 200
ren6 en6_drive en6 200
ren0_b en0_b_drive en0_b 200
ren1_b en1_b_drive en1_b 200
ren2_b en2_b_drive en2_b 200
ren3_b en3_b_drive en3_b 200
ren4_b en4_b_drive en4_b 200
ren5_b en5_b_drive en5_b 200
ren6_b en6_b_drive en6_b 200

* sink and OTA on from the start of acquire to the end of phase 2
von on_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd} {phase2_end} {vdd} {phase2_end+edge} 0)
von_b on_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {phase2_end} 0 {phase2_end+edge} {vdd})
ron on_drive on 200
ron_b on_b_drive on_b 200

* sample until half a clock before the end of phase 1, through the shifter as in the channel
vsample sample_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {sample_end} {vddl} {sample_end+edge} 0)
rsample sample_drive sample_l 50
xup_sample vddl vdda 0 sample_l force sample sample_b bucbal_level_up

* acquire: source to sink and replica
vacquire acquire_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd} {phase1} {vdd} {phase1+edge} 0)
vacquire_b acquire_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {phase1} 0 {phase1+edge} {vdd})
racquire acquire_drive acquire 200
racquire_b acquire_b_drive acquire_b 200

* short opens half a clock before phase 1
vshort_open short_open_drive 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vshort_open_b short_open_b_drive 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rshort_open short_open_drive short_open 200
rshort_open_b short_open_b_drive short_open_b 200

* phase 1: source to A and B to sink
vphase1 phase1_drive 0 pwl(0 0 {phase1} 0 {phase1+edge} {vdd} {phase1_end} {vdd} {phase1_end+edge} 0)
vphase1_b phase1_b_drive 0 pwl(0 {vdd} {phase1} {vdd} {phase1+edge} 0 {phase1_end} 0 {phase1_end+edge} {vdd})
rphase1 phase1_drive phase1 200
rphase1_b phase1_b_drive phase1_b 200

* gap: sink dump
vdump dump_drive 0 pwl(0 0 {phase1_end} 0 {phase1_end+edge} {vdd} {phase2} {vdd} {phase2+edge} 0)
vdump_b dump_b_drive 0 pwl(0 {vdd} {phase1_end} {vdd} {phase1_end+edge} 0 {phase2} 0 {phase2+edge} {vdd})
rdump dump_drive dump 200
rdump_b dump_b_drive dump_b 200

* phase 2: supply to B and A to sink
vphase2 phase2_drive 0 pwl(0 0 {phase2} 0 {phase2+edge} {vdd} {phase2_end} {vdd} {phase2_end+edge} 0)
vphase2_b phase2_b_drive 0 pwl(0 {vdd} {phase2} {vdd} {phase2+edge} 0 {phase2_end} 0 {phase2_end+edge} {vdd})
rphase2 phase2_drive phase2 200
rphase2_b phase2_b_drive phase2_b 200

* blocks
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xsource vdda 0 iref isource en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b src_dac bucbal_source_dac
vsource src_dac src 0
xcore vdda 0 vref snk_core snk_core hold iota isink on on_b sample sample_b on on_b bucbal_core
vsink snk snk_core 0
xbridge vdda 0 vref src snk ea eb phase1 phase1_b phase1 phase1_b phase2 phase2_b phase2 phase2_b short_open short_open_b
+ acquire acquire_b dump dump_b acquire acquire_b istack hold on_b bucbal_bridge

* trim, comparator and timer bias outputs loaded by their PMOS diodes
xtrim_load itrim itrim vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* electrode
velectrode ea ea_series 0
rseries ea_series dl 20k
cdl dl eb 15n
rfaradaic dl eb 10meg
cpad_a ea 0 1p
cpad_b eb 0 1p

* estimated wire loads
cwire_snk snk 0 60f
cwire_src src 0 60f
cwire_ea ea 0 80f
cwire_eb eb 0 80f

.ic v(hold)=0
* Gear integration, because the trapezoidal rule rang by microamps in the branch currents
* of this circuit in the settling bench. gmin is lowered so that the simulator's 1 pS across each junction on HOLD does not
* pass for leakage.
.options method=gear reltol=1e-4 gmin=1e-15
.csparam t_sample={sample_end-10n} t_hold={sample_end+0.5u} t_end={phase2_end} t_stop={phase2_end+1u}

.control
set num_threads=1
save v(hold) v(snk)
tran 5n $&t_stop 0 20n
meas tran hold_sampled_v find v(hold) at=$&t_hold
let hold_shift_uv = 1e6*(v(hold) - hold_sampled_v)
meas tran droop_uv find hold_shift_uv at=$&t_end
meas tran pedestal_uv find hold_shift_uv at=$&t_sample
meas tran snk_phase2_v find v(snk) at=$&t_end
let droop_mv = droop_uv/1000
let pedestal_mv = -pedestal_uv/1000
print droop_mv pedestal_mv hold_sampled_v snk_phase2_v
.endc
.end
