Bucbal phase time-out and the force it raises, for mismatch samples
* case 1: the short stays asked open from the start, as with the clock stopped in phase 1
* case 2: a normal pulse, the short asked open for 74 us and the sink for 84 us

.param case=1
.param start=10u cycle=4u edge=2n
.param request_off={case==1 ? 1 : start+22*cycle}
.param sink_off={case==1 ? 1 : start+21*cycle}
.param t_end={case==1 ? start+3.5*cycle+160u : start+30*cycle}

.include circuit/bucbal_bias.spice
.include circuit/bucbal_supply_monitor.spice
.include circuit/bucbal_timeout.spice
.include circuit/bucbal_level_up.spice
.include circuit/bucbal_level_down.spice

* supplies and bench bias
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
iibias vdda ibias 1u
ribias vdda ibias 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* logic requests on VDDL, through 50 ohm
vrequest request_drive 0 pwl(0 0 {start+3.5*cycle} 0 {start+3.5*cycle+edge} {vddl} {request_off} {vddl} {request_off+edge} 0)
vsink_on sink_on_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {sink_off} {vddl} {sink_off+edge} 0)
rrequest request_drive request_l 50
rsink_on sink_on_drive sink_on_l 50

* unforced shifters, monitor and time-out as in the channel
xup_request vddl vdda 0 request_l 0 request request_b bucbal_level_up
xup_sink_on vddl vdda 0 sink_on_l 0 sink_on sink_on_b bucbal_level_up
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xmonitor vdda 0 vddl vref itimer expired_b request sink_on force bucbal_supply_monitor
xtimeout vdda 0 vref itimer request expired_b bucbal_timeout
xdown vddl 0 force forced_l bucbal_level_down
cforced forced_l 0 5f

* force inputs of the seventeen safety shifters, about 10 fF each
cforce force 0 0.17p

* other bias outputs loaded by their PMOS diodes
xota_load iota iota vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_load isink isink vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsource_load isource isource vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrim_load itrim itrim vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstack_load istack istack vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

.csparam case={case} start={start} t_end={t_end} vdd={vdd}

.control
set num_threads=1
save v(request) v(force) v(forced_l)
tran 10n $&t_end 0 1u
let half = vdd/2

* time-out from the short opening
if case = 1
  meas tran t_request when v(request)=$&half rise=1
  meas tran t_force when v(force)=$&half rise=1
  let timeout_us = (t_force - t_request)*1e6
  print timeout_us
end

* force seen by the logic over a normal pulse
if case = 2
  meas tran forced_peak_v max v(forced_l) from=$&start to=$&t_end
  print forced_peak_v
end
.endc
.end
