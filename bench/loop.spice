Bucbal hold loop: AC loop gain at the operating point of acquire or phase 1
* The loop is broken between SNK and the OTA input SENSE by a large inductor, which keeps
* the closed loop's operating point, and SENSE is driven through a large capacitor.
* Loop gain is -v(snk)/v(sense). In path 0 the double layer gets an inductor across it
* so that the operating point carries the phase-1 current through the electrode.

.param code=127 path=0
.csparam code={code}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)} bit6={floor(code/64)-2*floor(code/128)}

.include circuit/bucbal_bias.spice
.include circuit/bucbal_sink.spice
.include circuit/bucbal_hold_ota.spice
.include circuit/bucbal_hold.spice
.include circuit/bucbal_core.spice
.include circuit/bucbal_source_dac.spice
.include circuit/bucbal_bridge.spice

* supplies and bench bias
vvdda vdda 0 {vdd}
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k

* static controls
von on 0 {vdd}
voff off 0 0
vphase1 phase1 0 {vdd*(1-path)}
vphase1_b phase1_b 0 {vdd*path}
vacquire acquire 0 {vdd*path}
vacquire_b acquire_b 0 {vdd*(1-path)}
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

* blocks
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xsource vdda 0 iref isource en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b src_dac bucbal_source_dac
vsource src_dac src 0
xcore vdda 0 vref snk_core sense hold iota isink on off on off on off bucbal_core
vsink snk snk_core 0
xbridge vdda 0 vref src snk ea eb phase1 phase1_b phase1 phase1_b off on off on acquire_b acquire acquire acquire_b off on acquire acquire_b istack hold off bucbal_bridge

* trim, comparator and timer bias outputs loaded by their PMOS diodes
xtrim_load itrim itrim vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* electrode, with a DC path across the double layer
rseries ea dl 20k
cdl dl eb 15n
rfaradaic dl eb 10meg
ldl dl eb 1e12
cpad_a ea 0 1p
cpad_b eb 0 1p

* estimated wire loads
cwire_snk snk 0 60f
cwire_src src 0 60f
cwire_ea ea 0 80f
cwire_eb eb 0 80f

* loop break
lbreak snk sense 1e12
cdrive drive sense 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save all
op
* In this bench the sink and source currents are one branch, so the operating point is judged
* by SNK against VREF and by the source against the code's nominal current.
let i_sink_ua = i(vsink)*1e6
let i_source_ua = i(vsource)*1e6
let i_nominal_ua = $&code*0.5
let source_error_pct = 100*(i_source_ua - i_nominal_ua)/i_nominal_ua
let snk_vref_mv = 1000*(v(snk) - v(vref))
let hold_v = v(hold)
let snk_v = v(snk)
let src_headroom_v = v(vdda) - v(src)
print i_sink_ua i_source_ua source_error_pct snk_vref_mv hold_v snk_v src_headroom_v
ac dec 20 0.01 1g
let loop_gain = -v(snk)/v(sense)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg when loop_db=0 fall=last
meas ac dc_gain_db find loop_db at=0.01
let phase_margin_deg = 180 + phase_deg
let crossover_khz = crossover_hz/1000
print phase_margin_deg crossover_khz dc_gain_db
.endc
.end
