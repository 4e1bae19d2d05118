Bucbal VDDL monitor thresholds against the lowest VDDL that a level shifter works at
* The monitor, time-out, bias block and force level-down are wired as in the channel, with the
* logic's requests low. The monitor's VDDL ramps from 1.2 V up to 1.8 V and down to 0.9 V at 2 mV/us.
* A shifter on a supply of its own falls at 4 mV/us while its input toggles every 2 us, so each 4 us
* cycle tests both edges.

.param sweep_start=1.2 sweep_high=1.8 sweep_end=0.9 rate=2k settle=10u
.param rise_end={settle+(sweep_high-sweep_start)/rate} fall_start={rise_end+settle}
.param fall_end={fall_start+(sweep_high-sweep_end)/rate}
.param shifter_high=1.3 shifter_low=0.8 shifter_ramp=125u period=4u edge=2n
.param vddl_bottom=1.62

.include circuit/bucbal_supply_monitor.spice
.include circuit/bucbal_timeout.spice
.include circuit/bucbal_level_up.spice
.include circuit/bucbal_level_down.spice
.include circuit/bucbal_bias.spice

* supplies and bench bias
vvdda vdda 0 {vdd}
vvref vref_source 0 1.6
rvref vref_source vref 10k
iibias vdda ibias 1u
ribias vdda ibias 1g

* monitor under a VDDL ramp
vvddl vddl 0 pwl(0 {sweep_start} {settle} {sweep_start} {rise_end} {sweep_high} {fall_start} {sweep_high}
+ {fall_end} {sweep_end})
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xmonitor vdda 0 vddl vref itimer expired_b 0 0 force bucbal_supply_monitor
xtimeout vdda 0 vref itimer 0 expired_b bucbal_timeout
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

* shifter, force input low
vvddl_shifter vddl_shifter 0 pwl(0 {shifter_high} {settle} {shifter_high} {settle+shifter_ramp} {shifter_low})
* the toggling stops with the ramp, because a shifter below its floor is slow to simulate
vtoggle toggle 0 pulse(0 1 {settle} {edge} {edge} {period/2-edge} {period} {floor(shifter_ramp/period)})
bin in_drive 0 v=v(toggle)*v(vddl_shifter)
rin in_drive in 50
xshifter vddl_shifter vdda 0 in 0 out out_b bucbal_level_up
cout out 0 50f
cout_b out_b 0 50f

.csparam t_end={fall_end} settle={settle} period={period} cycles={floor(shifter_ramp/period)}
.csparam shifter_high={shifter_high} shifter_low={shifter_low} vdd={vdd} vddl_bottom={vddl_bottom}

.control
set num_threads=1
save v(vddl) v(force) v(vddl_shifter) v(out)
tran 10n $&t_end 0 1u

* monitor thresholds
let half = vdd/2
meas tran monitor_rise_v find v(vddl) when v(force)=$&half fall=1
meas tran monitor_fall_v find v(vddl) when v(force)=$&half rise=1
let monitor_headroom_v = vddl_bottom - monitor_rise_v

* shifter, from high VDDL down to the first cycle that misses an edge
let good = shifter_high
let failed = 0
let k = 0
while k < cycles
  let t_high = settle + k*period + period/2 - 0.1u
  let t_low = settle + (k+1)*period - 0.1u
  meas tran out_high find v(out) at=$&t_high
  meas tran out_low find v(out) at=$&t_low
  if failed = 0
    if out_high gt half and out_low lt half
      meas tran vddl_good find v(vddl_shifter) at=$&t_low
      let good = vddl_good
    else
      let failed = 1
    end
  end
  let k = k + 1
end
* a shifter that never misses is credited with the bottom of the sweep
if failed = 0
  let good = shifter_low
end
let shifter_min_vddl_v = good
let monitor_margin_v = monitor_fall_v - shifter_min_vddl_v
print monitor_rise_v monitor_fall_v monitor_headroom_v shifter_min_vddl_v monitor_margin_v
.endc
.end
