* Block fixture: the analog blocks of a pulse, driven through their level shifters without the logic
* A bench defines a drive source <control>_drive on VDDL for each control listed under "shifters".

* supplies and bench bias
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k
vforce force 0 0

* shifters, each driven through 50 ohm
rsource_on0 source_on0_drive source_on0_l 50
rsource_on1 source_on1_drive source_on1_l 50
rsource_on2 source_on2_drive source_on2_l 50
rsource_on3 source_on3_drive source_on3_l 50
rsource_on4 source_on4_drive source_on4_l 50
rsource_on5 source_on5_drive source_on5_l 50
rsource_on6 source_on6_drive source_on6_l 50
rsink_on sink_on_drive sink_on_l 50
rota_on ota_on_drive ota_on_l 50
rsample sample_drive sample_l 50
rsource_to_a source_to_a_drive source_to_a_l 50
rb_to_sink b_to_sink_drive b_to_sink_l 50
rsupply_to_b phase2_drive supply_to_b_l 50
ra_to_sink phase2_drive a_to_sink_l 50
rshort_open short_open_drive short_open_l 50
rsource_to_sink source_to_sink_drive source_to_sink_l 50
rdump dump_drive dump_l 50
* REPLICA has the timing of SOURCE_TO_SINK in a pulse, so one drive serves both
rreplica source_to_sink_drive replica_l 50
rmag0 mag0_drive mag0_l 50
rmag1 mag1_drive mag1_l 50
rmag2 mag2_drive mag2_l 50
rmag3 mag3_drive mag3_l 50
radd add_drive add_l 50
rremove remove_drive remove_l 50
xup_source_on0 vddl vdda 0 source_on0_l force source_on0_h source_on0_hb bucbal_level_up
xup_source_on1 vddl vdda 0 source_on1_l force source_on1_h source_on1_hb bucbal_level_up
xup_source_on2 vddl vdda 0 source_on2_l force source_on2_h source_on2_hb bucbal_level_up
xup_source_on3 vddl vdda 0 source_on3_l force source_on3_h source_on3_hb bucbal_level_up
xup_source_on4 vddl vdda 0 source_on4_l force source_on4_h source_on4_hb bucbal_level_up
xup_source_on5 vddl vdda 0 source_on5_l force source_on5_h source_on5_hb bucbal_level_up
xup_source_on6 vddl vdda 0 source_on6_l force source_on6_h source_on6_hb bucbal_level_up
xup_ota_on vddl vdda 0 ota_on_l force ota_on_h ota_on_hb bucbal_level_up
xup_sample vddl vdda 0 sample_l force sample_h sample_hb bucbal_level_up
xup_source_to_a vddl vdda 0 source_to_a_l force source_to_a_h source_to_a_hb bucbal_level_up
xup_b_to_sink vddl vdda 0 b_to_sink_l force b_to_sink_h b_to_sink_hb bucbal_level_up
xup_supply_to_b vddl vdda 0 supply_to_b_l force supply_to_b_h supply_to_b_hb bucbal_level_up
xup_a_to_sink vddl vdda 0 a_to_sink_l force a_to_sink_h a_to_sink_hb bucbal_level_up
xup_short_open vddl vdda 0 short_open_l force short_open_h short_open_hb bucbal_level_up
xup_source_to_sink vddl vdda 0 source_to_sink_l force source_to_sink_h source_to_sink_hb bucbal_level_up
xup_dump vddl vdda 0 dump_l force dump_h dump_hb bucbal_level_up
xup_replica vddl vdda 0 replica_l force replica_h replica_hb bucbal_level_up
xup_sink_on vddl vdda 0 sink_on_l 0 sink_on_h sink_on_hb bucbal_level_up
xup_mag0 vddl vdda 0 mag0_l 0 mag0_h mag0_hb bucbal_level_up
xup_mag1 vddl vdda 0 mag1_l 0 mag1_h mag1_hb bucbal_level_up
xup_mag2 vddl vdda 0 mag2_l 0 mag2_h mag2_hb bucbal_level_up
xup_mag3 vddl vdda 0 mag3_l 0 mag3_h mag3_hb bucbal_level_up
xup_add vddl vdda 0 add_l 0 add_h add_hb bucbal_level_up
xup_remove vddl vdda 0 remove_l 0 remove_h remove_hb bucbal_level_up

* blocks; the bench drives the integrator's switches and the comparator's controls at VDDA level
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsource vdda 0 iref isource source_on0_h source_on1_h source_on2_h source_on3_h source_on4_h source_on5_h source_on6_h
+ source_on0_hb source_on1_hb source_on2_hb source_on3_hb source_on4_hb source_on5_hb source_on6_hb src bucbal_source_dac
xcore vdda 0 vref snk snk hold iota isink ota_on_h ota_on_hb sample_h sample_hb sink_on_h sink_on_hb bucbal_core
xbridge vdda 0 vref src snk ea eb source_to_a_h source_to_a_hb b_to_sink_h b_to_sink_hb supply_to_b_h supply_to_b_hb
+ a_to_sink_h a_to_sink_hb short_open_h short_open_hb source_to_sink_h source_to_sink_hb dump_h dump_hb
+ replica_h replica_hb istack hold sink_on_hb bucbal_bridge
xtrim vdda 0 itrim snk mag0_h mag1_h mag2_h mag3_h mag0_hb mag1_hb mag2_hb mag3_hb add_h add_hb remove_h remove_hb bucbal_trim_dac
xintegrator vdda 0 vref snk int integrate_h integrate_hb reset_h reset_hb bucbal_integrator
xcomparator vdda 0 int vref icomp comparator_on_h comparator_on_hb strobe_h strobe_hb comparator_h bucbal_comparator

* Randles electrode, with the current sensed in its series resistor; pad is each contact's pad
.param pad=1p
vsense ea ea_series 0
rseries ea_series dl 20k
cdl dl eb 15n
rfaradaic dl eb 10meg
cpad_a ea 0 {pad}
cpad_b eb 0 {pad}

* estimated wire loads, as in the channel
cwire_snk snk 0 60f
cwire_src src 0 60f
cwire_ea ea 0 80f
cwire_eb eb 0 80f
cwire_int int 0 30f

* KLU took the residual bench from 125 s to 83 s of CPU at tt and moved no charge by more than
* 0.012 pC at tt and ss. The channel-level decks stay on Sparse, where KLU needed about 13 Newton
* iterations a time point against 3.
.options klu
