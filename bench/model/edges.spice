Bucbal model block run: switch edges of the two phases through their level shifters
* Source, sink and trim are left out, so only the shifters and the bridge's switch gates move.
* The phase-1 controls rise at 1 us and fall at 3 us, the phase-2 control at 5 us and 7 us, each
* with the logic's 2 ns edges through 50 ohm.
.param edge=2n

* supplies and bench bias
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
iibias vdda ibias 1u
ribias vdda ibias 1g
vvref vref_source 0 1.6
rvref vref_source vref 10k
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
rota vdda iota 1meg
rsinkbias vdda isink 1meg
rsource vdda isource 1meg
rtrim vdda itrim 1meg
rcomp vdda icomp 1meg
rtimer vdda itimer 1meg

* the two phases through their shifters
vsource_to_a source_to_a_drive 0 pwl(0 0 1u 0 {1u+edge} {vddl} 3u {vddl} {3u+edge} 0)
vb_to_sink b_to_sink_drive 0 pwl(0 0 1u 0 {1u+edge} {vddl} 3u {vddl} {3u+edge} 0)
vphase2 phase2_drive 0 pwl(0 0 5u 0 {5u+edge} {vddl} 7u {vddl} {7u+edge} 0)
rsource_to_a source_to_a_drive source_to_a_l 50
rb_to_sink b_to_sink_drive b_to_sink_l 50
rsupply_to_b phase2_drive supply_to_b_l 50
ra_to_sink phase2_drive a_to_sink_l 50
xup_source_to_a vddl vdda 0 source_to_a_l 0 source_to_a_h source_to_a_hb bucbal_level_up
xup_b_to_sink vddl vdda 0 b_to_sink_l 0 b_to_sink_h b_to_sink_hb bucbal_level_up
xup_supply_to_b vddl vdda 0 supply_to_b_l 0 supply_to_b_h supply_to_b_hb bucbal_level_up
xup_a_to_sink vddl vdda 0 a_to_sink_l 0 a_to_sink_h a_to_sink_hb bucbal_level_up

* bridge with the other switches open and the short closed; SRC, SNK and HOLD at their levels
vsrc src 0 3
vsnk snk 0 1.6
vhold hold 0 1.75
vlow low 0 0
vhigh high 0 {vdd}
xbridge vdda 0 vref src snk ea eb source_to_a_h source_to_a_hb b_to_sink_h b_to_sink_hb supply_to_b_h supply_to_b_hb
+ a_to_sink_h a_to_sink_hb low high low high low high low high istack hold low bucbal_bridge
rseries ea dl 20k
cdl dl eb 15n
cpad_a ea 0 1p
cpad_b eb 0 1p

.control
set num_threads=1
save v(source_to_a_drive) v(phase2_drive) v(b_to_sink_h) v(supply_to_b_hb) v(a_to_sink_hb)
tran 1n 8u 0 20n
let d_p1 = v(source_to_a_drive)
let d_p2 = v(phase2_drive)
let g_b_to_sink = v(b_to_sink_h)
let g_supply_to_b_b = v(supply_to_b_hb)
let g_a_to_sink_b = v(a_to_sink_hb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata edges.txt d_p1 d_p2 g_b_to_sink g_supply_to_b_b g_a_to_sink_b
.endc
.end
