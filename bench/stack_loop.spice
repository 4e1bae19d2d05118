Bucbal stack bias: loop gain of the lower-gate amplifier at a code's HOLD
* A sampler (the source DAC straight into a sink whose OTA holds SNK at VREF) finds the HOLD at which
* the sink carries the code's current, and an ideal copy of it drives the stack's HOLD. The stack is
* either idle as in acquire and phase 1 (state 0: drain open, SNK held at VREF) or conducting as in
* the gap and phase 2 (state 1: drain to VDDA through the dump switch's resistance, SNK carried by a
* sink at that HOLD). The loop is opened between FOLLOW and the amplifier's input SENSE, where
* Middlebrook's double injection gives the loop gain whatever the impedances on either side:
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(follow)/v(sense) with a series voltage and
* Ti = i(into FOLLOW)/i(into SENSE) with a shunt current.

.param code=127 state=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)} bit6={floor(code/64)-2*floor(code/128)}
.param r_drain={state > 0.5 ? 2.8k : 1e12} r_snk_hold={state > 0.5 ? 1e12 : 1}
.csparam code={code}

.include circuit/bucbal_bias.spice
.include circuit/bucbal_sink.spice
.include circuit/bucbal_hold_ota.spice
.include circuit/bucbal_hold.spice
.include circuit/bucbal_core.spice
.include circuit/bucbal_source_dac.spice
.include circuit/bucbal_stack.spice

* supplies and bench bias
vvdda vdda 0 {vdd}
iibias_sampler vdda ibias_sampler 1u
ribias_sampler vdda ibias_sampler 1g
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* static controls
von on 0 {vdd}
voff off 0 0
ven0 en0 0 {vdd*bit0}
ven1 en1 0 {vdd*bit1}
ven2 en2 0 {vdd*bit2}
ven3 en3 0 {vdd*bit3}
ven4 en4 0 {vdd*bit4}
ven5 en5 0 {vdd*bit5}
ven6 en6 0 {vdd*bit6}
ven0_b en0_b 0 {vdd*(1-bit0)}
ven1_b en1_b 0 {vdd*(1-bit1)}
ven2_b en2_b 0 {vdd*(1-bit2)}
ven3_b en3_b 0 {vdd*(1-bit3)}
ven4_b en4_b 0 {vdd*(1-bit4)}
ven5_b en5_b 0 {vdd*(1-bit5)}
ven6_b en6_b 0 {vdd*(1-bit6)}

* sampler: its OTA holds SNK at VREF with the code's current
xbias_sampler vdda 0 ibias_sampler iota_sampler isink_sampler isource itrim_sampler icomp_sampler istack_sampler
+ itimer_sampler bucbal_bias
xsource vdda 0 iref isource en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b snk_sampler
+ bucbal_source_dac
xsampler vdda 0 vref snk_sampler snk_sampler hold_sampler iota_sampler isink_sampler on off on off on off bucbal_core
rtrim_sampler vdda itrim_sampler 1meg
rcomp_sampler vdda icomp_sampler 1meg
rstack_sampler vdda istack_sampler 1meg
rtimer_sampler vdda itimer_sampler 1meg

* stack under test, with the sink it carries in phase 2
xbias vdda 0 ibias iota isink isource_unused itrim icomp istack itimer bucbal_bias
rota vdda iota 1meg
rsource vdda isource_unused 1meg
rtrim vdda itrim 1meg
rcomp vdda icomp 1meg
rtimer vdda itimer 1meg
ehold hold 0 hold_sampler 0 1
xload vdda 0 vref snk_load snk_load hold iota isink off on off on on off bucbal_core
vsink snk snk_load 0
xstack vdda 0 vref istack hold drain snk follow sense bucbal_stack
rdrain vdda drain {r_drain}
vsnk_hold snk_hold 0 1.6
rsnk_hold snk snk_hold {r_snk_hold}

* estimated wire loads
cwire_snk snk 0 60f
cwire_drain drain 0 30f

* injection between FOLLOW and SENSE
vinject junction follow dc 0 ac 1
vsense junction sense 0
iinject 0 junction dc 0 ac 0

.control
set num_threads=1
save all
op
let hold_v = v(hold)
let lower_v = v(xstack.lower)
let follow_vref_mv = 1000*(v(follow) - v(vref))
let i_sink_ua = i(vsink)*1e6
let i_nominal_ua = $&code*0.5
print hold_v lower_v follow_vref_mv i_sink_ua i_nominal_ua

* voltage injection, then current injection
ac dec 20 1 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 1g
let tv = -ac1.v(follow)/ac1.v(sense)
let ti = ac2.i(vinject)/ac2.i(vsense)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg when loop_db=0 fall=last
meas ac dc_gain_db find loop_db at=1
meas ac dc_phase_deg find loop_deg at=1
let phase_margin_deg = 180 + phase_deg
let crossover_khz = crossover_hz/1000
print phase_margin_deg crossover_khz dc_gain_db dc_phase_deg
.endc
.end
