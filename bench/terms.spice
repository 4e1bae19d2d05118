Bucbal charge terms: two full-scale pulses at trim 0 through the block fixture, then node charge sweeps
* Pulse timing as in the residual bench. The first pulse runs at code 126 so that the sink's
* gm_eff can be taken from the two sampled currents; the second, at code 127, is the one measured.
* After the second pulse SRC, DRAIN and SNK float, and a known current is swept into each in turn.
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
.param second={start+period} sweep={second+90u}
* bucbal/terms.py keeps its own copy of the sweep starts, lengths and currents, so change both together.
.param sweep_src={sweep} sweep_snk={sweep+26u} sweep_drain={sweep+34u}
.param i_src_sweep=0.04u i_drain_sweep=0.1u i_snk_sweep=0.25u
.param extra_src=0 extra_snk=0

* controls of both pulses; bit 0 only in the second
vsource_on0 source_on0_drive 0 pwl(0 0 {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsource_on1 source_on1_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+48u} {vddl} {start+48u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsource_on2 source_on2_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+48u} {vddl} {start+48u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsource_on3 source_on3_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+48u} {vddl} {start+48u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsource_on4 source_on4_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+48u} {vddl} {start+48u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsource_on5 source_on5_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+48u} {vddl} {start+48u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsource_on6 source_on6_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+48u} {vddl} {start+48u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+48u} {vddl} {second+48u+edge} 0)
vsink_on sink_on_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+84u} {vddl} {start+84u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+84u} {vddl} {second+84u+edge} 0)
vota_on ota_on_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+88u} {vddl} {start+88u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+88u} {vddl} {second+88u+edge} 0)
vsample sample_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+46u} {vddl} {start+46u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+46u} {vddl} {second+46u+edge} 0)
vsource_to_sink source_to_sink_drive 0 pwl(0 0 {start} 0 {start+edge} {vddl} {start+16u} {vddl} {start+16u+edge} 0
+ {second} 0 {second+edge} {vddl} {second+16u} {vddl} {second+16u+edge} 0)
vshort_open short_open_drive 0 pwl(0 0 {start+14u} 0 {start+14u+edge} {vddl} {start+14u+74u} {vddl} {start+14u+74u+edge} 0
+ {second+14u} 0 {second+14u+edge} {vddl} {second+14u+74u} {vddl} {second+14u+74u+edge} 0)
vsource_to_a source_to_a_drive 0 pwl(0 0 {start+16u} 0 {start+16u+edge} {vddl} {start+16u+32u} {vddl} {start+16u+32u+edge} 0
+ {second+16u} 0 {second+16u+edge} {vddl} {second+16u+32u} {vddl} {second+16u+32u+edge} 0)
vb_to_sink b_to_sink_drive 0 pwl(0 0 {start+16u} 0 {start+16u+edge} {vddl} {start+16u+32u} {vddl} {start+16u+32u+edge} 0
+ {second+16u} 0 {second+16u+edge} {vddl} {second+16u+32u} {vddl} {second+16u+32u+edge} 0)
vdump dump_drive 0 pwl(0 0 {start+48u} 0 {start+48u+edge} {vddl} {start+48u+4u} {vddl} {start+48u+4u+edge} 0
+ {second+48u} 0 {second+48u+edge} {vddl} {second+48u+4u} {vddl} {second+48u+4u+edge} 0)
vphase2 phase2_drive 0 pwl(0 0 {start+52u} 0 {start+52u+edge} {vddl} {start+52u+32u} {vddl} {start+52u+32u+edge} 0
+ {second+52u} 0 {second+52u+edge} {vddl} {second+52u+32u} {vddl} {second+52u+32u+edge} 0)

* trim off
vmag0 mag0_drive 0 0
vmag1 mag1_drive 0 0
vmag2 mag2_drive 0 0
vmag3 mag3_drive 0 0
vremove remove_drive 0 0
vadd add_drive 0 0

* known loads, zero unless a run sets them
cextra_src src 0 {extra_src}
cextra_snk snk 0 {extra_snk}

* charge sweeps: SRC, then SNK, then DRAIN, each driven both ways by the same current
* A pair of opposite ramps lets a steady leak at the node cancel in the charge taken from them.
* SRC is kept above about 0.8 V, because below 0 V the source-to-sink switch would pull SNK down.
* DRAIN, MID and SNK move together until the stack lets go, about 0.3 V above SNK's rest and near
* 2.7 V on DRAIN. DRAIN then runs into its PMOS junctions at VDDA, so its falling ramp starts above
* the phase-2 range at every corner.
isweep_src 0 src pwl(0 0 {sweep_src} 0 {sweep_src+edge} {-i_src_sweep} {sweep_src+9u} {-i_src_sweep}
+ {sweep_src+9u+edge} {i_src_sweep} {sweep_src+23u} {i_src_sweep} {sweep_src+23u+edge} 0)
isweep_snk 0 snk pwl(0 0 {sweep_snk} 0 {sweep_snk+edge} {i_snk_sweep} {sweep_snk+3u} {i_snk_sweep}
+ {sweep_snk+3u+edge} {-i_snk_sweep} {sweep_snk+6u} {-i_snk_sweep} {sweep_snk+6u+edge} 0)
isweep_drain 0 xbridge.drain pwl(0 0 {sweep_drain} 0 {sweep_drain+edge} {i_drain_sweep} {sweep_drain+12u} {i_drain_sweep}
+ {sweep_drain+12u+edge} {-i_drain_sweep} {sweep_drain+18u} {-i_drain_sweep} {sweep_drain+18u+edge} 0)

.ic v(hold)=0
.csparam t_make={second+16u} t_close={second+88u} t_stop={sweep_drain+19u}

.control
set num_threads=1
save i(vsense) v(dl) v(ea) v(eb) v(src) v(snk) v(hold) v(vref) v(xbridge.drain) v(xbridge.xstack.mid) v(xbridge.gate_ss)
+ v(source_to_a_h) v(a_to_sink_h) v(supply_to_b_h) v(short_open_h) v(sample_h) v(sink_on_h)
tran 20n $&t_stop 0 0.2u
meas tran q_second_c integ i(vsense) from=$&t_make to=$&t_close
let q_second_pc = 1e12*q_second_c
print q_second_pc
let i_el = i(vsense)
let v_dl = v(dl) - v(eb)
let m_p1 = v(source_to_a_h)
let m_p2 = v(supply_to_b_h)
let m_short = v(short_open_h)
let m_a2s = v(a_to_sink_h)
let m_sample = v(sample_h)
let v_ea = v(ea)
let v_src = v(src)
let v_snk = v(snk)
let v_hold = v(hold)
let v_vref = v(vref)
let v_drain = v(xbridge.drain)
let v_mid = v(xbridge.xstack.mid)
let v_gate_ss = v(xbridge.gate_ss)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata waveforms.txt i_el v_dl m_p1 m_p2 m_short m_a2s m_sample v_ea v_src v_snk v_hold v_vref v_drain v_mid v_gate_ss
.endc
.end
