Bucbal VDDL monitor thresholds against the lowest VDDL that the level shifter works at
* The monitor sees VDDL ramp up and back down at 2 mV/us. The shifter has a supply of its own that
* falls at 1 mV/us while its input toggles every 2 us, so each 4 us cycle tests both edges.

.param sweep_low=0.8 sweep_high=1.8 ramp=500u settle=20u
.param shifter_high=1.6 shifter_low=0.8 shifter_ramp=800u period=4u edge=2n

.include circuit/bucbal_supply_monitor.spice
.include circuit/bucbal_level_up.spice
.include circuit/bucbal_bias.spice

* supplies and reference
vvdda vdda 0 {vdd}
vvref vref_source 0 1.6
rvref vref_source vref 10k

* monitor under a slow VDDL ramp
vvddl vddl 0 pwl(0 {sweep_low} {settle} {sweep_low} {settle+ramp} {sweep_high} {settle+ramp+settle} {sweep_high}
+ {settle+2*ramp+settle} {sweep_low})
xmonitor vdda 0 vddl vref itimer vdda 0 0 force bucbal_supply_monitor

* timer bias for the default force
iibias vdda ibias 1u
ribias vdda ibias 1g
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
cforce force 0 0.5p

* shifter, force input low
vvddl_shifter vddl_shifter 0 pwl(0 {shifter_high} {settle} {shifter_high} {settle+shifter_ramp} {shifter_low})
vtoggle toggle 0 pulse(0 1 {settle} {edge} {edge} {period/2-edge} {period})
bin in_drive 0 v=v(toggle)*v(vddl_shifter)
rin in_drive in 50
xshifter vddl_shifter vdda 0 in 0 out out_b bucbal_level_up
cout out 0 50f
cout_b out_b 0 50f

.csparam t_end={settle+2*ramp+settle} settle={settle} period={period} cycles={floor(shifter_ramp/period)}
.csparam shifter_high={shifter_high} shifter_low={shifter_low} vdd={vdd}

.control
set num_threads=1
save v(vddl) v(force) v(vddl_shifter) v(out)
tran 10n $&t_end 0 1u

* monitor thresholds
let half = vdd/2
meas tran monitor_rise_v find v(vddl) when v(force)=$&half fall=1
meas tran monitor_fall_v find v(vddl) when v(force)=$&half rise=1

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
print monitor_rise_v monitor_fall_v shifter_min_vddl_v monitor_margin_v
.endc
.end
