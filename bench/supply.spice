Bucbal supply and clock faults on the analog blocks, without the logic
* The logic's outputs are PWL waveforms with the sequencer's timing at code 127, scaled by VDDL
* so that they fall with it, and frozen from the fault on, as a stopped clock leaves them.

* case 1: VDDA rises with VDDL at 0
* case 2: VDDL lost in phase 1
* case 3, 4: VDDL falls to 1.0 V, 1.1 V in phase 1 and stays there
* case 5 to 8: CLK stops in acquire, phase 1, the gap, phase 2
* case 9: VDDL sags to 1.3 V for 1 us in phase 1
* case 10: a normal pulse
.param case=2
.param start=10u cycle=4u edge=2n
.param fault={case==5 ? start+2*cycle : case==7 ? start+12.5*cycle : case==8 ? start+17*cycle : start+8*cycle}
.param freeze={(case>=2)*(case<=8) > 0.5 ? fault : 1}
.param vddl_start={case==1 ? 0 : vddl}
.param vddl_low={case<=2 ? 0 : case==3 ? 1.0 : case==4 ? 1.1 : case==9 ? 1.3 : vddl}
.param fall={case==9 ? 50n : 1u} dwell={case==9 ? 1u : 1}
.param vdda_start={case==1 ? 0 : vdd}
.param settle={(case>=2)*(case<=8) > 0.5 ? 3.16m : 0}
.param t_end={case==1 ? 60u : case==9 ? fault+10u : case==10 ? start+100u : fault+settle}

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
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* sequencer, unit waveforms, edges after the freeze pushed out of the run
.func late(t) {t + 10*(t > freeze)}

.param source_on_on={late(start)} source_on_off={late(start+12*cycle)}
vsource_on source_on_unit 0 pwl(0 0 {source_on_on} 0 {source_on_on+edge} 1 {source_on_off} 1 {source_on_off+edge} 0)
.param ota_on_on={late(start)} ota_on_off={late(start+22*cycle)}
vota_on ota_on_unit 0 pwl(0 0 {ota_on_on} 0 {ota_on_on+edge} 1 {ota_on_off} 1 {ota_on_off+edge} 0)
.param sample_on={late(start)} sample_off={late(start+11.5*cycle)}
vsample sample_unit 0 pwl(0 0 {sample_on} 0 {sample_on+edge} 1 {sample_off} 1 {sample_off+edge} 0)
.param source_to_a_on={late(start+4*cycle)} source_to_a_off={late(start+12*cycle)}
vsource_to_a source_to_a_unit 0 pwl(0 0 {source_to_a_on} 0 {source_to_a_on+edge} 1 {source_to_a_off} 1 {source_to_a_off+edge} 0)
.param b_to_sink_on={late(start+4*cycle)} b_to_sink_off={late(start+12*cycle)}
vb_to_sink b_to_sink_unit 0 pwl(0 0 {b_to_sink_on} 0 {b_to_sink_on+edge} 1 {b_to_sink_off} 1 {b_to_sink_off+edge} 0)
.param supply_to_b_on={late(start+13*cycle)} supply_to_b_off={late(start+21*cycle)}
vsupply_to_b supply_to_b_unit 0 pwl(0 0 {supply_to_b_on} 0 {supply_to_b_on+edge} 1 {supply_to_b_off} 1 {supply_to_b_off+edge} 0)
.param a_to_sink_on={late(start+13*cycle)} a_to_sink_off={late(start+21*cycle)}
va_to_sink a_to_sink_unit 0 pwl(0 0 {a_to_sink_on} 0 {a_to_sink_on+edge} 1 {a_to_sink_off} 1 {a_to_sink_off+edge} 0)
.param short_open_on={late(start+3.5*cycle)} short_open_off={late(start+22*cycle)}
vshort_open short_open_unit 0 pwl(0 0 {short_open_on} 0 {short_open_on+edge} 1 {short_open_off} 1 {short_open_off+edge} 0)
.param source_to_sink_on={late(start)} source_to_sink_off={late(start+4*cycle)}
vsource_to_sink source_to_sink_unit 0 pwl(0 0 {source_to_sink_on} 0 {source_to_sink_on+edge} 1 {source_to_sink_off} 1 {source_to_sink_off+edge} 0)
.param dump_on={late(start+12*cycle)} dump_off={late(start+13*cycle)}
vdump dump_unit 0 pwl(0 0 {dump_on} 0 {dump_on+edge} 1 {dump_off} 1 {dump_off+edge} 0)
.param replica_on={late(start)} replica_off={late(start+4*cycle)}
vreplica replica_unit 0 pwl(0 0 {replica_on} 0 {replica_on+edge} 1 {replica_off} 1 {replica_off+edge} 0)
.param sink_on_on={late(start)} sink_on_off={late(start+21*cycle)}
vsink_on sink_on_unit 0 pwl(0 0 {sink_on_on} 0 {sink_on_on+edge} 1 {sink_on_off} 1 {sink_on_off+edge} 0)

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
xmonitor vdda 0 vddl vref expired_b force bucbal_supply_monitor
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

.control
set num_threads=1
save i(vsense) v(vddl) v(short_open) v(force) v(forced_l) v(request)
tran 10n $&t_end 0 20u
let half = vdd/2

* VDDA rising with VDDL at 0
if case = 1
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
.endc
.end
