Bucbal residual: four full-scale pulses at trim 0, 0, -15 and +15, block level
* The sequencer's controls come from the bench through the channel's level shifters, with the
* pulse timing of the logic (4 us cycles): acquire 0 to 3, short open at 3.5, phase 1 4 to 11,
* sample open at 11.5, gap 12, phase 2 13 to 20, short closed at 22. The first pulse starts from a
* discharged hold capacitor and is reported apart; the untrimmed charge is the second pulse, and
* bucbal.charge places it in the range that the two end codes span. Pulses come every 94 us, which
* leaves 6 us of short between a pulse and the next acquire.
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

.param start=10u period=94u edge=2n
.param third={start+2*period} fourth={start+3*period}

* controls of every pulse
vsource_on0 source_on0_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsource_on1 source_on1_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsource_on2 source_on2_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsource_on3 source_on3_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsource_on4 source_on4_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsource_on5 source_on5_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsource_on6 source_on6_drive 0 pulse(0 {vddl} {start} {edge} {edge} {48u-edge} {period})
vsink_on sink_on_drive 0 pulse(0 {vddl} {start} {edge} {edge} {84u-edge} {period})
vota_on ota_on_drive 0 pulse(0 {vddl} {start} {edge} {edge} {88u-edge} {period})
vsample sample_drive 0 pulse(0 {vddl} {start} {edge} {edge} {46u-edge} {period})
vsource_to_sink source_to_sink_drive 0 pulse(0 {vddl} {start} {edge} {edge} {16u-edge} {period})
vshort_open short_open_drive 0 pulse(0 {vddl} {start+14u} {edge} {edge} {74u-edge} {period})
vsource_to_a source_to_a_drive 0 pulse(0 {vddl} {start+16u} {edge} {edge} {32u-edge} {period})
vb_to_sink b_to_sink_drive 0 pulse(0 {vddl} {start+16u} {edge} {edge} {32u-edge} {period})
vdump dump_drive 0 pulse(0 {vddl} {start+48u} {edge} {edge} {4u-edge} {period})
vphase2 phase2_drive 0 pulse(0 {vddl} {start+52u} {edge} {edge} {32u-edge} {period})

* trim: magnitude 15 from the third pulse on, removing in the third and adding in the fourth
vmag0 mag0_drive 0 pwl(0 0 {third-3u} 0 {third-3u+edge} {vddl})
vmag1 mag1_drive 0 pwl(0 0 {third-3u} 0 {third-3u+edge} {vddl})
vmag2 mag2_drive 0 pwl(0 0 {third-3u} 0 {third-3u+edge} {vddl})
vmag3 mag3_drive 0 pwl(0 0 {third-3u} 0 {third-3u+edge} {vddl})
vremove remove_drive 0 pwl(0 0 {third+48u} 0 {third+48u+edge} {vddl} {third+84u} {vddl} {third+84u+edge} 0)
vadd add_drive 0 pwl(0 0 {fourth+48u} 0 {fourth+48u+edge} {vddl} {fourth+84u} {vddl} {fourth+84u+edge} 0)

.ic v(hold)=0
.csparam t_stop={start+4*period}

.control
set num_threads=1
save i(vsense) v(dl) v(eb) v(source_to_a_h) v(supply_to_b_h) v(short_open_h)
tran 50n $&t_stop 0 0.5u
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
