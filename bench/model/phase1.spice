Bucbal model block run: acquire, phase 1, the gap and the start of phase 2 of a full-scale pulse
* The run starts in acquire, from its operating point, so the hold loop has already settled. The
* short opens at 2 us, phase 1 makes at 4 us, the sample switch opens 30 us later and phase 1 ends
* 2 us after that. The gap follows, with the source off and the stack's drain on the dump switch.
* Phase 2 lasts 3 us, long enough for EA's level there and for both edges of its switch, and the
* run stops 0.5 us after it. The trim stays off.
.include bench/block_fixture.spice
.include bench/integrator_idle.spice

.param edge=2n release=2u make=4u sample_edge={make+30u} phase1_end={make+32u} phase2={phase1_end+4u}
.param phase2_end={phase2+3u} stop={phase2_end+0.5u}

* acquire controls high from the start
vsource_on0 source_on0_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsource_on1 source_on1_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsource_on2 source_on2_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsource_on3 source_on3_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsource_on4 source_on4_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsource_on5 source_on5_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsource_on6 source_on6_drive 0 pwl(0 {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vsink_on sink_on_drive 0 {vddl}
vota_on ota_on_drive 0 {vddl}
vsample sample_drive 0 pwl(0 {vddl} {sample_edge} {vddl} {sample_edge+edge} 0)
vsource_to_sink source_to_sink_drive 0 pwl(0 {vddl} {make} {vddl} {make+edge} 0)

* release, phase 1, the gap and phase 2
vshort_open short_open_drive 0 pwl(0 0 {release} 0 {release+edge} {vddl})
vsource_to_a source_to_a_drive 0 pwl(0 0 {make} 0 {make+edge} {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vb_to_sink b_to_sink_drive 0 pwl(0 0 {make} 0 {make+edge} {vddl} {phase1_end} {vddl} {phase1_end+edge} 0)
vdump dump_drive 0 pwl(0 0 {phase1_end} 0 {phase1_end+edge} {vddl} {phase2} {vddl} {phase2+edge} 0)
vphase2 phase2_drive 0 pwl(0 0 {phase2} 0 {phase2+edge} {vddl} {phase2_end} {vddl} {phase2_end+edge} 0)

* trim off
vmag0 mag0_drive 0 0
vmag1 mag1_drive 0 0
vmag2 mag2_drive 0 0
vmag3 mag3_drive 0 0
vremove remove_drive 0 0
vadd add_drive 0 0

.csparam t_stop={stop}

.control
set num_threads=1
save i(vsense) v(ea) v(src) v(snk) v(hold) v(source_to_a_h) v(sample_h) v(supply_to_b_h) v(a_to_sink_hb) v(source_to_a_drive)
save v(phase2_drive) v(dl) v(eb)
tran 20n $&t_stop 0 0.2u
let i_el = i(vsense)
let v_ea = v(ea)
let v_src = v(src)
let v_snk = v(snk)
let v_hold = v(hold)
let m_p1 = v(source_to_a_h)
let m_sample = v(sample_h)
let m_p2 = v(supply_to_b_h)
let g_a_to_sink_b = v(a_to_sink_hb)
let d_p1 = v(source_to_a_drive)
let d_p2 = v(phase2_drive)
let v_dl = v(dl) - v(eb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata phase1.txt i_el v_dl v_ea v_src v_snk v_hold m_p1 m_sample m_p2 g_a_to_sink_b d_p1 d_p2
.endc
.end
