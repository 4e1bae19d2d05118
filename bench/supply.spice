Bucbal supply, reference and clock faults on the analog blocks, without the logic
* The logic's outputs are PWL waveforms with the sequencer's timing at code 127, scaled by VDDL
* so that they fall with it. A stopped clock freezes them at the fault. After a sag they go on for
* three cycles, as long as the logic takes to see the force, then fall idle, and a second pulse
* follows 30 cycles after the first.

* case 1: VDDA rises with VDDL at 0
* case 2: VDDL lost in phase 1
* case 3, 4: VDDL falls to 1.0 V, 1.1 V in phase 1 and stays there
* case 5 to 8: CLK stops in acquire, phase 1, the gap, phase 2
* case 9: VDDL sags to 1.3 V for 1 us in phase 1
* case 10: a normal pulse
* case 11 to 15: 1 us sag to 1.3 V in acquire (cycle 2), phase 1, at the sample edge, in the gap, in phase 2
* case 16: VDDA rises with VDDL and VREF at 0
* case 17: a pulse asked for while VREF is absent, then VREF rises and, once the monitor has let go, a second pulse runs
* case 18: IBIAS absent, CLK stops in phase 1, so neither the time-out nor the default force has a current
.param case=2
.param start=10u cycle=4u edge=2n
.param sag={(case>=11)*(case<=15)}
.param sag_at={case==11 ? 2 : case==12 ? 8 : case==13 ? 11.375 : case==14 ? 12.5 : 17}
.param fault={case==5 ? start+2*cycle : case==7 ? start+12.5*cycle : case==8 ? start+17*cycle : sag > 0.5 ? start+sag_at*cycle : start+8*cycle}
.param freeze={(case>=2)*(case<=8) + (case==18) > 0.5 ? fault : 1}
.param cut={sag > 0.5 ? fault+3*cycle : 1}
.param second={sag + (case==17) > 0.5 ? 1 : 0}
.param start2={case==17 ? start+45*cycle : start+30*cycle}
.param vddl_start={(case==1) + (case==16) > 0.5 ? 0 : vddl}
.param vddl_low={(case<=2) + (case==16) > 0.5 ? 0 : case==3 ? 1.0 : case==4 ? 1.1 : (case==9) + sag > 0.5 ? 1.3 : vddl}
.param fall={(case==9) + sag > 0.5 ? 50n : 1u} dwell={(case==9) + sag > 0.5 ? 1u : 1}
.param vdda_start={(case==1) + (case==16) > 0.5 ? 0 : vdd}
.param vref_start={(case==16) + (case==17) > 0.5 ? 0 : 1.6}
.param t_vref={case==17 ? start+23*cycle : 1}
.param settle={(case>=2)*(case<=8) > 0.5 ? 3.16m : case==18 ? 0.7m : 0}
.param ibias_on={case==18 ? 0 : 1}
.param t_end={(case==1) + (case==16) > 0.5 ? 60u : case==9 ? fault+10u : case==10 ? start+100u : second > 0.5 ? start2+24*cycle : fault+settle}

.include circuit/bucbal_bias.spice
.include circuit/bucbal_supply_monitor.spice
.include circuit/bucbal_timeout.spice
.include circuit/bucbal_level_up.spice
.include circuit/bucbal_level_down.spice
.include circuit/bucbal_sink.spice
.include circuit/bucbal_hold_ota.spice
.include circuit/bucbal_hold.spice
.include circuit/bucbal_core.spice
.include circuit/bucbal_source_dac.spice
.include circuit/bucbal_bridge.spice

* supplies and bench bias
vvdda vdda 0 pwl(0 {vdda_start} 10u {vdda_start} 20u {vdd})
vvddl vddl 0 pwl(0 {vddl_start} {fault} {vddl_start} {fault+fall} {vddl_low} {fault+fall+dwell} {vddl_low}
+ {fault+2*fall+dwell} {vddl_start})
iibias vdda ibias {1u*ibias_on}
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 pwl(0 {vref_start} {t_vref} {vref_start} {t_vref+10u} 1.6)
rvref vref_source vref 10k

* sequencer, unit waveforms of two pulses
* A control that was on at a freeze stays on, one that was not never comes, and at a cut every
* control falls. Without a second pulse its edges lie past the end of the run at zero height.
.func on1(on) {on < min(freeze, cut) ? 1 : 0}
.func end1(on, off) {off > freeze ? 100 : max(min(off, cut), on + 2*edge)}
.func again(t) {second > 0.5 ? t + start2 - start : t + 101 - start}

.param source_on_on={start} source_on_off={start+12*cycle}
vsource_on source_on_unit 0 pwl(0 0 {source_on_on} 0 {source_on_on+edge} {on1(source_on_on)} {end1(source_on_on, source_on_off)} {on1(source_on_on)} {end1(source_on_on, source_on_off)+edge} 0
+ {again(source_on_on)} 0 {again(source_on_on)+edge} {second} {again(source_on_off)} {second} {again(source_on_off)+edge} 0)
.param ota_on_on={start} ota_on_off={start+22*cycle}
vota_on ota_on_unit 0 pwl(0 0 {ota_on_on} 0 {ota_on_on+edge} {on1(ota_on_on)} {end1(ota_on_on, ota_on_off)} {on1(ota_on_on)} {end1(ota_on_on, ota_on_off)+edge} 0
+ {again(ota_on_on)} 0 {again(ota_on_on)+edge} {second} {again(ota_on_off)} {second} {again(ota_on_off)+edge} 0)
.param sample_on={start} sample_off={start+11.5*cycle}
vsample sample_unit 0 pwl(0 0 {sample_on} 0 {sample_on+edge} {on1(sample_on)} {end1(sample_on, sample_off)} {on1(sample_on)} {end1(sample_on, sample_off)+edge} 0
+ {again(sample_on)} 0 {again(sample_on)+edge} {second} {again(sample_off)} {second} {again(sample_off)+edge} 0)
.param source_to_a_on={start+4*cycle} source_to_a_off={start+12*cycle}
vsource_to_a source_to_a_unit 0 pwl(0 0 {source_to_a_on} 0 {source_to_a_on+edge} {on1(source_to_a_on)} {end1(source_to_a_on, source_to_a_off)} {on1(source_to_a_on)} {end1(source_to_a_on, source_to_a_off)+edge} 0
+ {again(source_to_a_on)} 0 {again(source_to_a_on)+edge} {second} {again(source_to_a_off)} {second} {again(source_to_a_off)+edge} 0)
.param b_to_sink_on={start+4*cycle} b_to_sink_off={start+12*cycle}
vb_to_sink b_to_sink_unit 0 pwl(0 0 {b_to_sink_on} 0 {b_to_sink_on+edge} {on1(b_to_sink_on)} {end1(b_to_sink_on, b_to_sink_off)} {on1(b_to_sink_on)} {end1(b_to_sink_on, b_to_sink_off)+edge} 0
+ {again(b_to_sink_on)} 0 {again(b_to_sink_on)+edge} {second} {again(b_to_sink_off)} {second} {again(b_to_sink_off)+edge} 0)
.param supply_to_b_on={start+13*cycle} supply_to_b_off={start+21*cycle}
vsupply_to_b supply_to_b_unit 0 pwl(0 0 {supply_to_b_on} 0 {supply_to_b_on+edge} {on1(supply_to_b_on)} {end1(supply_to_b_on, supply_to_b_off)} {on1(supply_to_b_on)} {end1(supply_to_b_on, supply_to_b_off)+edge} 0
+ {again(supply_to_b_on)} 0 {again(supply_to_b_on)+edge} {second} {again(supply_to_b_off)} {second} {again(supply_to_b_off)+edge} 0)
.param a_to_sink_on={start+13*cycle} a_to_sink_off={start+21*cycle}
va_to_sink a_to_sink_unit 0 pwl(0 0 {a_to_sink_on} 0 {a_to_sink_on+edge} {on1(a_to_sink_on)} {end1(a_to_sink_on, a_to_sink_off)} {on1(a_to_sink_on)} {end1(a_to_sink_on, a_to_sink_off)+edge} 0
+ {again(a_to_sink_on)} 0 {again(a_to_sink_on)+edge} {second} {again(a_to_sink_off)} {second} {again(a_to_sink_off)+edge} 0)
.param short_open_on={start+3.5*cycle} short_open_off={start+22*cycle}
vshort_open short_open_unit 0 pwl(0 0 {short_open_on} 0 {short_open_on+edge} {on1(short_open_on)} {end1(short_open_on, short_open_off)} {on1(short_open_on)} {end1(short_open_on, short_open_off)+edge} 0
+ {again(short_open_on)} 0 {again(short_open_on)+edge} {second} {again(short_open_off)} {second} {again(short_open_off)+edge} 0)
.param source_to_sink_on={start} source_to_sink_off={start+4*cycle}
vsource_to_sink source_to_sink_unit 0 pwl(0 0 {source_to_sink_on} 0 {source_to_sink_on+edge} {on1(source_to_sink_on)} {end1(source_to_sink_on, source_to_sink_off)} {on1(source_to_sink_on)} {end1(source_to_sink_on, source_to_sink_off)+edge} 0
+ {again(source_to_sink_on)} 0 {again(source_to_sink_on)+edge} {second} {again(source_to_sink_off)} {second} {again(source_to_sink_off)+edge} 0)
.param dump_on={start+12*cycle} dump_off={start+13*cycle}
vdump dump_unit 0 pwl(0 0 {dump_on} 0 {dump_on+edge} {on1(dump_on)} {end1(dump_on, dump_off)} {on1(dump_on)} {end1(dump_on, dump_off)+edge} 0
+ {again(dump_on)} 0 {again(dump_on)+edge} {second} {again(dump_off)} {second} {again(dump_off)+edge} 0)
.param replica_on={start} replica_off={start+4*cycle}
vreplica replica_unit 0 pwl(0 0 {replica_on} 0 {replica_on+edge} {on1(replica_on)} {end1(replica_on, replica_off)} {on1(replica_on)} {end1(replica_on, replica_off)+edge} 0
+ {again(replica_on)} 0 {again(replica_on)+edge} {second} {again(replica_off)} {second} {again(replica_off)+edge} 0)
.param sink_on_on={start} sink_on_off={start+21*cycle}
vsink_on sink_on_unit 0 pwl(0 0 {sink_on_on} 0 {sink_on_on+edge} {on1(sink_on_on)} {end1(sink_on_on, sink_on_off)} {on1(sink_on_on)} {end1(sink_on_on, sink_on_off)+edge} 0
+ {again(sink_on_on)} 0 {again(sink_on_on)+edge} {second} {again(sink_on_off)} {second} {again(sink_on_off)+edge} 0)

* logic outputs on VDDL, through 50 ohm
bsource_on source_on_drive 0 v=v(source_on_unit)*v(vddl)
bota_on ota_on_drive 0 v=v(ota_on_unit)*v(vddl)
bsample sample_drive 0 v=v(sample_unit)*v(vddl)
bsource_to_a source_to_a_drive 0 v=v(source_to_a_unit)*v(vddl)
bb_to_sink b_to_sink_drive 0 v=v(b_to_sink_unit)*v(vddl)
bsupply_to_b supply_to_b_drive 0 v=v(supply_to_b_unit)*v(vddl)
ba_to_sink a_to_sink_drive 0 v=v(a_to_sink_unit)*v(vddl)
bshort_open short_open_drive 0 v=v(short_open_unit)*v(vddl)
bsource_to_sink source_to_sink_drive 0 v=v(source_to_sink_unit)*v(vddl)
bdump dump_drive 0 v=v(dump_unit)*v(vddl)
breplica replica_drive 0 v=v(replica_unit)*v(vddl)
bsink_on sink_on_drive 0 v=v(sink_on_unit)*v(vddl)
rsource_on0 source_on_drive source_on0_l 50
rsource_on1 source_on_drive source_on1_l 50
rsource_on2 source_on_drive source_on2_l 50
rsource_on3 source_on_drive source_on3_l 50
rsource_on4 source_on_drive source_on4_l 50
rsource_on5 source_on_drive source_on5_l 50
rsource_on6 source_on_drive source_on6_l 50
rota_on ota_on_drive ota_on_l 50
rsample sample_drive sample_l 50
rsource_to_a source_to_a_drive source_to_a_l 50
rb_to_sink b_to_sink_drive b_to_sink_l 50
rsupply_to_b supply_to_b_drive supply_to_b_l 50
ra_to_sink a_to_sink_drive a_to_sink_l 50
rshort_open short_open_drive short_open_l 50
rsource_to_sink source_to_sink_drive source_to_sink_l 50
rdump dump_drive dump_l 50
rreplica replica_drive replica_l 50
rsink_on sink_on_drive sink_on_l 50

* safety shifters
xup_source_on0 vddl vdda 0 source_on0_l force en0 en0_b bucbal_level_up
xup_source_on1 vddl vdda 0 source_on1_l force en1 en1_b bucbal_level_up
xup_source_on2 vddl vdda 0 source_on2_l force en2 en2_b bucbal_level_up
xup_source_on3 vddl vdda 0 source_on3_l force en3 en3_b bucbal_level_up
xup_source_on4 vddl vdda 0 source_on4_l force en4 en4_b bucbal_level_up
xup_source_on5 vddl vdda 0 source_on5_l force en5 en5_b bucbal_level_up
xup_source_on6 vddl vdda 0 source_on6_l force en6 en6_b bucbal_level_up
xup_ota_on vddl vdda 0 ota_on_l force ota_on ota_on_b bucbal_level_up
xup_sample vddl vdda 0 sample_l force sample sample_b bucbal_level_up
xup_source_to_a vddl vdda 0 source_to_a_l force source_to_a source_to_a_b bucbal_level_up
xup_b_to_sink vddl vdda 0 b_to_sink_l force b_to_sink b_to_sink_b bucbal_level_up
xup_supply_to_b vddl vdda 0 supply_to_b_l force supply_to_b supply_to_b_b bucbal_level_up
xup_a_to_sink vddl vdda 0 a_to_sink_l force a_to_sink a_to_sink_b bucbal_level_up
xup_short_open vddl vdda 0 short_open_l force short_open short_open_b bucbal_level_up
xup_source_to_sink vddl vdda 0 source_to_sink_l force source_to_sink source_to_sink_b bucbal_level_up
xup_dump vddl vdda 0 dump_l force dump dump_b bucbal_level_up
xup_replica vddl vdda 0 replica_l force replica replica_b bucbal_level_up

* unforced shifters
xup_request vddl vdda 0 short_open_l 0 request request_b bucbal_level_up
xup_sink_on vddl vdda 0 sink_on_l 0 sink_on sink_on_b bucbal_level_up

* monitor, time-out and the force seen by the logic
xmonitor vdda 0 vddl vref itimer expired_b request sink_on force bucbal_supply_monitor
xtimeout vdda 0 vref itimer request expired_b bucbal_timeout
xdown vddl 0 force forced_l bucbal_level_down
cforced forced_l 0 5f

* analog blocks
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xsource vdda 0 iref isource en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b src bucbal_source_dac
xcore vdda 0 vref snk snk hold iota isink ota_on ota_on_b sample sample_b sink_on sink_on_b bucbal_core
xbridge vdda 0 vref src snk ea eb source_to_a source_to_a_b b_to_sink b_to_sink_b supply_to_b supply_to_b_b
+ a_to_sink a_to_sink_b short_open short_open_b source_to_sink source_to_sink_b dump dump_b replica replica_b istack hold sink_on_b bucbal_bridge

* trim and comparator bias outputs loaded by their PMOS diodes
xtrim_load itrim itrim vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* electrode
vsense ea ea_series 0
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

.csparam case={case} fault={fault} start={start} t_end={t_end} vdd={vdd} fall={fall} dwell={dwell}
.csparam sag={sag} second={second} start2={start2}

.control
set num_threads=1
save i(vsense) v(vddl) v(short_open) v(force) v(forced_l) v(request) v(source_to_a) v(supply_to_b) v(a_to_sink)
tran 10n $&t_end 0 20u
let half = vdd/2

* VDDA rising with VDDL at 0, and with VREF at 0 as well
if case = 1 or case = 16
  meas tran i_powerup avg i(vsense) from=10u to=60u
  let i_powerup_na = i_powerup*1e9
  print i_powerup_na
end

* short closing after the fault
if case ge 2 and case le 9
  meas tran open_at_fault find v(short_open) at=$&fault
  if open_at_fault gt half
    meas tran t_closed when v(short_open)=$&half fall=1
  else
    meas tran open_after max v(short_open) from=$&fault to=$&t_end
    if open_after gt half
      meas tran t_closed when v(short_open)=$&half fall=1
    else
      let t_closed = fault
    end
  end
  let short_closed_us = (t_closed - fault)*1e6
  print short_closed_us
end

* current once the short has drained the double layer
if case ge 2 and case le 8
  let t_from = t_closed + 2.8m
  let t_to = t_closed + 3m
  meas tran i_after avg i(vsense) from=$&t_from to=$&t_to
  let i_after_na = i_after*1e9
  print i_after_na
end

* time-out from the short opening
if case = 6
  meas tran t_request when v(request)=$&half rise=1
  meas tran t_force when v(force)=$&half rise=1
  let timeout_us = (t_force - t_request)*1e6
  print timeout_us
end

* force seen by the logic, during the sag and over a normal pulse
if case = 9
  let t_to = fault + fall + dwell
  meas tran forced_peak_v max v(forced_l) from=$&fault to=$&t_to
  print forced_peak_v
end
if case = 10
  meas tran forced_peak_v max v(forced_l) from=$&start to=$&t_end
  print forced_peak_v
end

* Bridge and short after a sag, and over a pulse asked for without VREF. Each control's window opens
* where it is first below 2 % of VDDA after the fault, so the forced opening itself is left out, and
* closes at the second pulse; with VDDA rising it runs once VDDA is up.
if sag = 1 or case = 16 or case = 17
  let low = 0.02*vdd
  if case = 16
    let t_from = 20u
    let t_to = t_end
  else
    let t_from = fault
    let t_to = start2
  end
  if case = 17
    let t_from = start
  end
  let t_open = t_from
  let reclose_v = 0
  foreach control source_to_a supply_to_b a_to_sink short_open
    meas tran level_at find v($control) at=$&t_from
    if level_at gt low
      meas tran t_low when v($control)=$&low fall=1 from=$&t_from
    else
      let t_low = t_from
    end
    * points strictly after the fall alone, since a max from a time also takes the point before it
    let inside = v($control) * (time gt t_low) * (time lt t_to)
    let level_max = vecmax(inside)
    if level_max gt reclose_v
      let reclose_v = level_max
    end
    if t_low gt t_open
      let t_open = t_low
    end
  end
  let reclose_frac = reclose_v/vdd
  let open_after_us = (t_open - t_from)*1e6
  print reclose_frac open_after_us
end

* electrode current with IBIAS absent and the clock stopped in phase 1
if case = 18
  let t_from = fault + 0.5m
  let t_to = fault + 0.7m
  meas tran i_ibias_absent avg i(vsense) from=$&t_from to=$&t_to
  let i_ibias_absent_na = i_ibias_absent*1e9
  print i_ibias_absent_na
end

* force held through the rise of VDDA without VREF
if case = 16
  meas tran force_min min v(force) from=20u to=$&t_end
  let force_min_frac = force_min/vdd
  print force_min_frac
end

* the pulse after the fault, from its phase-1 make to the short closing
if second = 1
  let half = vdd/2
  meas tran t_make when v(source_to_a)=$&half rise=1 from=$&start2
  meas tran t_phase2 when v(supply_to_b)=$&half rise=1 from=$&start2
  meas tran t_shorted when v(short_open)=$&half fall=1 from=$&t_phase2
  meas tran q_next integ i(vsense) from=$&t_make to=$&t_shorted
  meas tran q_next_phase1 integ i(vsense) from=$&t_make to=$&t_phase2
  let q_next_pc = q_next*1e12
  let q_next_phase1_nc = q_next_phase1*1e9
  print q_next_pc q_next_phase1_nc
end
.endc
.end
