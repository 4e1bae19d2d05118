Bucbal stack bias start-up: LOWER and FOLLOW after a VDDA ramp, HOLD at 0 or at full scale
* VDDA rises from 0 in {ramp} after 1 us with IBIAS already flowing, and the bridge sits in its reset
* state (short closed, every other switch open, sink off). HOLD is 0 V (hold=0) or, from the start,
* the value at which the sink carries full scale (hold=1), found by a sampler on a supply of its own.
* The amplifier is judged 200 us after the ramp: FOLLOW against VREF, and LOWER against its level at
* the operating point with VDDA steady. A dead or stuck amplifier leaves FOLLOW far from VREF.

.param ramp=1u hold=1
.param t_on={1u+ramp} t_read={t_on+200u}
.csparam t_read={t_read} t_stop={t_read+1u}

.include circuit/bucbal_bias.spice
.include circuit/bucbal_sink.spice
.include circuit/bucbal_hold_ota.spice
.include circuit/bucbal_hold.spice
.include circuit/bucbal_core.spice
.include circuit/bucbal_source_dac.spice
.include circuit/bucbal_bridge.spice

* supplies and bench bias
vvdda vdda 0 dc {vdd} pwl(0 0 1u 0 {t_on} {vdd})
vsampler vdda_sampler 0 {vdd}
iibias vdda ibias 1u
ribias vdda ibias 1g
iibias_sampler vdda_sampler ibias_sampler 1u
ribias_sampler vdda_sampler ibias_sampler 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* sampler at full scale, on its own steady supply
von_sampler on_sampler 0 {vdd}
voff_sampler off_sampler 0 0
xbias_sampler vdda_sampler 0 ibias_sampler iota_sampler isink_sampler isource itrim_sampler icomp_sampler
+ istack_sampler itimer_sampler bucbal_bias
xsource vdda_sampler 0 iref isource on_sampler on_sampler on_sampler on_sampler on_sampler on_sampler on_sampler
+ off_sampler off_sampler off_sampler off_sampler off_sampler off_sampler off_sampler snk_sampler bucbal_source_dac
xsampler vdda_sampler 0 vref snk_sampler snk_sampler hold_sampler iota_sampler isink_sampler on_sampler off_sampler
+ on_sampler off_sampler on_sampler off_sampler bucbal_core
rtrim_sampler vdda_sampler itrim_sampler 1meg
rcomp_sampler vdda_sampler icomp_sampler 1meg
rstack_sampler vdda_sampler istack_sampler 1meg
rtimer_sampler vdda_sampler itimer_sampler 1meg
ehold hold 0 hold_sampler 0 {hold}

* channel side on the ramping supply, in its reset state; high controls follow VDDA
voff off 0 0
xbias vdda 0 ibias iota isink isource_unused itrim icomp istack itimer bucbal_bias
rota vdda iota 1meg
rsource vdda isource_unused 1meg
rtrim vdda itrim 1meg
rcomp vdda icomp 1meg
rtimer vdda itimer 1meg
xcore vdda 0 vref snk snk hold iota isink off vdda off vdda off vdda bucbal_core
xbridge vdda 0 vref src snk ea eb off vdda off vdda off vdda off vdda off vdda off vdda off vdda off vdda
+ istack hold vdda bucbal_bridge
rsrc src vref 1meg

* electrode, pads and estimated wire loads
rseries ea dl 20k
cdl dl eb 15n
rfaradaic dl eb 10meg
cpad_a ea 0 1p
cpad_b eb 0 1p
cwire_snk snk 0 60f
cwire_ea ea 0 80f
cwire_eb eb 0 80f

.control
set num_threads=1
op
let lower_working_v = v(xbridge.xstack.lower)
let follow_working_mv = 1000*(v(xbridge.follow) - v(vref))
let hold_v = v(hold)
print lower_working_v follow_working_mv hold_v
tran 20n $&t_stop 0 1u
meas tran lower_v find v(xbridge.xstack.lower) at=$&t_read
meas tran follow_v find v(xbridge.follow) at=$&t_read
meas tran vref_v find v(vref) at=$&t_read
let follow_vref_mv = 1000*(follow_v - vref_v)
let lower_error_mv = 1000*(lower_v - op1.lower_working_v)
print follow_vref_mv lower_error_mv lower_v
.endc
.end
