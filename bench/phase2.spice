Bucbal phase-2 stack: acquire, phase 1, hold, gap and phase 2 into a small electrode
* ea_error_na is the mean current out of EA over phase 2 (switch opening included) less the sink
* current averaged over the last 4 us of sampling, positive when EA gives more.
* Voltage figures skip 200 ns after each switch edge, except snk_gap_min_v.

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
.include circuit/bucbal_trim_dac.spice

* supplies and bench bias
vvdda vdda 0 {vdd}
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

* sample until half a clock before the end of phase 1
vsample sample_drive 0 pwl(0 0 {start} 0 {start+edge} {vdd} {sample_end} {vdd} {sample_end+edge} 0)
vsample_b sample_b_drive 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {sample_end} 0 {sample_end+edge} {vdd})
rsample sample_drive sample 200
rsample_b sample_b_drive sample_b 200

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

* trim off
voff off 0 0
vhigh high 0 {vdd}

* blocks
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsource vdda 0 iref isource en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b src_dac bucbal_source_dac
vsource src_dac src 0
xcore vdda 0 vref snk_core snk_core hold iota isink on on_b sample sample_b on on_b bucbal_core
vsink snk snk_core 0
xbridge vdda 0 vref src snk ea_bridge eb phase1 phase1_b phase1 phase1_b phase2 phase2_b phase2 phase2_b short_open short_open_b
+ acquire acquire_b dump dump_b acquire acquire_b istack hold on_b bucbal_bridge
vea ea ea_bridge 0
xtrim vdda 0 itrim snk off off off off high high high high off high off high bucbal_trim_dac

* comparator bias output loaded by its PMOS diode
xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* electrode, small, so that EA sits near VDDA in phase 2
rseries ea dl 2k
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
.options method=gear reltol=1e-4 gmin=1e-15
.csparam t_sampled={sample_end-4u} t_sample={sample_end} t_hold={sample_end+0.5u}
.csparam t_gap={phase1_end+edge} t_phase2={phase2+edge} t_end={phase2_end} t_stop={phase2_end+2u}
.csparam t_close={phase2} t_length={phase2_end-phase2} t_open={phase2_end+1u}
.csparam t_gap_settled={phase1_end+edge+200n} t_phase2_settled={phase2+edge+200n}

.control
set num_threads=1
save v(hold) v(snk) v(vref) v(ea) v(vdda) i(vea) i(vsink) v(xbridge.drain) v(xbridge.xstack.mid) v(xbridge.xstack.lower)
+ v(xbridge.xstack.upper) v(xcore.xsink.mid) v(xcore.xsink.deg)
tran 5n $&t_stop 0 20n

* charge balance
meas tran i_sampled_a avg i(vsink) from=$&t_sampled to=$&t_sample
meas tran q_phase2_c integ i(vea) from=$&t_close to=$&t_open
let ea_error_na = 1e9*(q_phase2_c/$&t_length - i_sampled_a)
let i_sampled_ua = 1e6*i_sampled_a

* gap and phase 2, less 200 ns after each edge
let snk_offset_mv = 1000*abs(v(snk) - v(vref))
let vds_upper = v(xbridge.drain) - v(xbridge.xstack.mid)
let vds_lower = v(xbridge.xstack.mid) - v(snk)
let vds_cascode = v(snk) - v(xcore.xsink.mid)
let vds_main = v(xcore.xsink.mid) - v(xcore.xsink.deg)
meas tran snk_gap_mv max snk_offset_mv from=$&t_gap_settled to=$&t_close
meas tran snk_phase2_mv max snk_offset_mv from=$&t_phase2_settled to=$&t_end
meas tran upper_gap_v max vds_upper from=$&t_gap_settled to=$&t_close
meas tran upper_phase2_v max vds_upper from=$&t_phase2_settled to=$&t_end
meas tran lower_gap_v max vds_lower from=$&t_gap_settled to=$&t_close
meas tran lower_phase2_v max vds_lower from=$&t_phase2_settled to=$&t_end
meas tran cascode_gap_v max vds_cascode from=$&t_gap_settled to=$&t_close
meas tran cascode_phase2_v max vds_cascode from=$&t_phase2_settled to=$&t_end
meas tran main_gap_v max vds_main from=$&t_gap_settled to=$&t_close
meas tran main_phase2_v max vds_main from=$&t_phase2_settled to=$&t_end
meas tran lower_gap_min_v min vds_lower from=$&t_gap_settled to=$&t_close
meas tran lower_phase2_min_v min vds_lower from=$&t_phase2_settled to=$&t_end
let snk_vref_max_mv = (snk_gap_mv + snk_phase2_mv + abs(snk_gap_mv - snk_phase2_mv))/2
let upper_v_max = (upper_gap_v + upper_phase2_v + abs(upper_gap_v - upper_phase2_v))/2
let lower_v_max = (lower_gap_v + lower_phase2_v + abs(lower_gap_v - lower_phase2_v))/2
let cascode_v_max = (cascode_gap_v + cascode_phase2_v + abs(cascode_gap_v - cascode_phase2_v))/2
let main_v_max = (main_gap_v + main_phase2_v + abs(main_gap_v - main_phase2_v))/2
let stack_v_max = (upper_v_max + lower_v_max + abs(upper_v_max - lower_v_max))/2
let sink_v_max = (cascode_v_max + main_v_max + abs(cascode_v_max - main_v_max))/2
let device_v_max = (stack_v_max + sink_v_max + abs(stack_v_max - sink_v_max))/2
let lower_v_min = (lower_gap_min_v + lower_phase2_min_v - abs(lower_gap_min_v - lower_phase2_min_v))/2

* gap start and hold
meas tran hold_v find v(hold) at=$&t_hold
let hold_shift_uv = 1e6*(v(hold) - hold_v)
meas tran hold_step_uv find hold_shift_uv at=$&t_end
let hold_step_mv = hold_step_uv/1000
meas tran snk_gap_min_v min v(snk) from=$&t_gap to=$&t_close
meas tran snk_gap_v find v(snk) at=$&t_close
meas tran snk_phase2_v find v(snk) at=$&t_end
meas tran ea_phase2_v find v(ea) at=$&t_end
meas tran lower_gate_v find v(xbridge.xstack.lower) at=$&t_end
meas tran upper_gate_v find v(xbridge.xstack.upper) at=$&t_end

print ea_error_na snk_vref_max_mv device_v_max hold_step_mv snk_gap_min_v
print i_sampled_ua hold_v snk_gap_v snk_phase2_v ea_phase2_v lower_gate_v upper_gate_v
print upper_v_max lower_v_max cascode_v_max main_v_max lower_v_min
.endc
.end
