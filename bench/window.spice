Bucbal window: one calibration integrate step with source, sink and trim off, block level
* With no current through SNK, what C_int gathers over the window is the charge that the window's
* own switches redistribute (design review R8). The controls have the sequencer's calibration timing
* (4 us cycles): sample 0 to 7.5, integrate 8 to 23, reset open and comparator on from 16, strobe
* at 24.5.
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

.param start=2u edge=2n
.param window={start+64u} window_end={start+96u}
.csparam t_before={window-0.5u} t_open={window+0.5u} t_closing={window_end-0.5u} t_after={window_end+1u}

* source, sink and trim off; the short stays closed as in a calibration
vsource_on0 source_on0_drive 0 0
vsource_on1 source_on1_drive 0 0
vsource_on2 source_on2_drive 0 0
vsource_on3 source_on3_drive 0 0
vsource_on4 source_on4_drive 0 0
vsource_on5 source_on5_drive 0 0
vsource_on6 source_on6_drive 0 0
vsink_on sink_on_drive 0 0
vshort_open short_open_drive 0 0
vsource_to_a source_to_a_drive 0 0
vb_to_sink b_to_sink_drive 0 0
vphase2 phase2_drive 0 0
vdump dump_drive 0 0
vmag0 mag0_drive 0 0
vmag1 mag1_drive 0 0
vmag2 mag2_drive 0 0
vmag3 mag3_drive 0 0
vadd add_drive 0 0
vremove remove_drive 0 0

* one calibration step
vota_on ota_on_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+100u} {vddl} {start+100u+edge} 0)
vsample sample_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+30u} {vddl} {start+30u+edge} 0)
vsource_to_sink source_to_sink_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+100u} {vddl} {start+100u+edge} 0)
vintegrate integrate_drive 0 pwl(0 0 {start+32u} 0 {start+32u+edge} {vddl} {window_end} {vddl} {window_end+edge} 0)
vreset reset_drive 0 pwl(0 {vddl} {window} {vddl} {window+edge} 0 {start+100u} 0 {start+100u+edge} {vddl})
vcomparator_on comparator_on_drive 0 pwl(0 0 {window} 0 {window+edge} {vddl} {start+104u} {vddl} {start+104u+edge} 0)
vstrobe strobe_drive 0 pwl(0 0 {start+98u} 0 {start+98u+edge} {vddl} {start+102u} {vddl} {start+102u+edge} 0)

* integrator and comparator controls through their own level shifters
rintegrate integrate_drive integrate_l 50
rreset reset_drive reset_l 50
rcomparator_on comparator_on_drive comparator_on_l 50
rstrobe strobe_drive strobe_l 50
xup_integrate vddl vdda 0 integrate_l 0 integrate_h integrate_hb bucbal_level_up
xup_reset vddl vdda 0 reset_l 0 reset_h reset_hb bucbal_level_up
xup_comparator_on vddl vdda 0 comparator_on_l 0 comparator_on_h comparator_on_hb bucbal_level_up
xup_strobe vddl vdda 0 strobe_l 0 strobe_h strobe_hb bucbal_level_up

.control
set num_threads=1
save v(int) v(snk) v(vref)
tran 20n 110u 0 0.2u
meas tran int_before find v(int) at=$&t_before
meas tran int_open find v(int) at=$&t_open
meas tran int_closing find v(int) at=$&t_closing
meas tran int_after find v(int) at=$&t_after
let reset_edge_mv = (int_open - int_before)*1000
let integrate_edge_mv = (int_after - int_closing)*1000
let window_off_mv = (int_after - int_before)*1000
print reset_edge_mv integrate_edge_mv window_off_mv
.endc
.end
