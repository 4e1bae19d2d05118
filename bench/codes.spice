Bucbal codes: full-scale, low-code and stored-trim pulses at block level
* The sequencer's controls come from the bench through the channel's level shifters, with the
* pulse timing of the logic (4 us cycles), one pulse every 110 us. A first full-scale pulse leaves
* HOLD where a calibration at code 127 leaves it; then come code 1, code 127 right after it, code 2,
* code 64, and code 1 with a remove trim of 6 (what the logic applies for a stored trim of -8 or
* -15 at code 1), code 10 with a remove trim of 8 and code 1 with an add trim of 15.
.include circuit/bucbal_bias.spice
.include circuit/bucbal_sink.spice
.include circuit/bucbal_hold_ota.spice
.include circuit/bucbal_hold.spice
.include circuit/bucbal_core.spice
.include circuit/bucbal_source_dac.spice
.include circuit/bucbal_bridge.spice
.include circuit/bucbal_trim_dac.spice
.include circuit/bucbal_integrator.spice
.include circuit/bucbal_comparator.spice
.include circuit/bucbal_level_up.spice
.include bench/block_fixture.spice
.include bench/integrator_idle.spice

.param start=10u period=110u edge=2n

* controls of every pulse
vsink_on sink_on_drive 0 pulse(0 {vddl} {start} {edge} {edge} {84u-edge} {period})
vota_on ota_on_drive 0 pulse(0 {vddl} {start} {edge} {edge} {88u-edge} {period})
vsample sample_drive 0 pulse(0 {vddl} {start} {edge} {edge} {46u-edge} {period})
vsource_to_sink source_to_sink_drive 0 pulse(0 {vddl} {start} {edge} {edge} {16u-edge} {period})
vshort_open short_open_drive 0 pulse(0 {vddl} {start+14u} {edge} {edge} {74u-edge} {period})
vsource_to_a source_to_a_drive 0 pulse(0 {vddl} {start+16u} {edge} {edge} {32u-edge} {period})
vb_to_sink b_to_sink_drive 0 pulse(0 {vddl} {start+16u} {edge} {edge} {32u-edge} {period})
vdump dump_drive 0 pulse(0 {vddl} {start+48u} {edge} {edge} {4u-edge} {period})
vphase2 phase2_drive 0 pulse(0 {vddl} {start+52u} {edge} {edge} {32u-edge} {period})

* code and trim of each pulse
vsource_on0 source_on0_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 120u 0 {120u+2n} {vddl} 168u {vddl} {168u+2n} 0 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0
+ 560u 0 {560u+2n} {vddl} 608u {vddl} {608u+2n} 0 780u 0 {780u+2n} {vddl} 828u {vddl} {828u+2n} 0)
vsource_on1 source_on1_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0 340u 0 {340u+2n} {vddl} 388u {vddl} {388u+2n} 0
+ 670u 0 {670u+2n} {vddl} 718u {vddl} {718u+2n} 0)
vsource_on2 source_on2_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0)
vsource_on3 source_on3_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0 670u 0 {670u+2n} {vddl} 718u {vddl} {718u+2n} 0)
vsource_on4 source_on4_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0)
vsource_on5 source_on5_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0)
vsource_on6 source_on6_drive 0 pwl(0 0 10u 0 {10u+2n} {vddl} 58u {vddl} {58u+2n} 0
+ 230u 0 {230u+2n} {vddl} 278u {vddl} {278u+2n} 0 450u 0 {450u+2n} {vddl} 498u {vddl} {498u+2n} 0)
vmag0 mag0_drive 0 pwl(0 0 775u 0 {775u+2n} {vddl})
vmag1 mag1_drive 0 pwl(0 0 555u 0 {555u+2n} {vddl} 665u {vddl} {665u+2n} 0 775u 0 {775u+2n} {vddl})
vmag2 mag2_drive 0 pwl(0 0 555u 0 {555u+2n} {vddl} 665u {vddl} {665u+2n} 0 775u 0 {775u+2n} {vddl})
vmag3 mag3_drive 0 pwl(0 0 665u 0 {665u+2n} {vddl})
vremove remove_drive 0 pwl(0 0 608u 0 {608u+2n} {vddl} 644u {vddl} {644u+2n} 0
+ 718u 0 {718u+2n} {vddl} 754u {vddl} {754u+2n} 0)
vadd add_drive 0 pwl(0 0 828u 0 {828u+2n} {vddl} 864u {vddl} {864u+2n} 0)

.ic v(hold)=0

.control
set num_threads=1
save i(vsense) v(dl) v(eb) v(source_to_a_h) v(supply_to_b_h) v(short_open_h)
tran 50n 890u 0 0.5u
let i_el = i(vsense)
let v_dl = v(dl) - v(eb)
let m_p1 = v(source_to_a_h)
let m_p2 = v(supply_to_b_h)
let m_short = v(short_open_h)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata waveforms.txt i_el v_dl m_p1 m_p2 m_short
.endc
.end
