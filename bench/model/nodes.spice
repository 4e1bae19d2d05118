Bucbal model block run: operating points and node capacitances of the sink, the phase-2 path and the trim
* The blocks of a pulse with their controls held at VDDA levels. HOLD, SNK, SRC, EA and INT are
* driven by the bench, so each figure comes from one operating point or one small-signal run at
* 100 kHz, where the capacitance of a node is the imaginary part of its source current over 2 pi f.
* HOLD is read at 1 kHz instead, because the hold capacitor sits behind the 117 kohm zero resistor,
* which at 100 kHz would hide about 12 % of it.
* The hold and SNK levels come from the phase-1 block run of the same corner. In the gap and in
* phase 2 SNK is held at the level that the stack gave it in that run's gap, because the phase-2
* path has a second operating point with SNK near 0.2 V that a pulse never reaches. The current
* that SNK's source then supplies is what EA would give with SNK free.
.param v_hold=1.75 v_snk=1.6 v_snk_gap=1.65 v_src=3.1 v_ea2=3.5 pad=1p

* supplies and bench bias
vvdda vdda 0 {vdd}
iibias vdda ibias 1u
ribias vdda ibias 1g
iiref iref 0 0.5u
riref iref 0 1g
vvref vref 0 1.6

* driven nodes, each with its own source for currents and small-signal runs
vhold hold 0 {v_hold} ac 0
vsnk snk_force 0 {v_snk} ac 0
rsnk snk_force snk 1
vsrc src 0 {v_src} ac 0
vea ea_force 0 {v_ea2} ac 0
rea ea_force ea 1e12
vint int 0 1.6 ac 0

* controls: source, sink and OTA on, sample open, every bridge switch open, trim off
vhigh high 0 {vdd}
vsource_on source_on 0 {vdd}
vsource_on_b source_on_b 0 0
vsample sample 0 0
vsample_b sample_b 0 {vdd}
vsource_to_a source_to_a 0 0
vsource_to_a_b source_to_a_b 0 {vdd}
vb_to_sink b_to_sink 0 0
vb_to_sink_b b_to_sink_b 0 {vdd}
vsupply_to_b supply_to_b 0 0
vsupply_to_b_b supply_to_b_b 0 {vdd}
va_to_sink a_to_sink 0 0
va_to_sink_b a_to_sink_b 0 {vdd}
vshort_open short_open 0 {vdd}
vshort_open_b short_open_b 0 0
vsource_to_sink source_to_sink 0 0
vsource_to_sink_b source_to_sink_b 0 {vdd}
vdump dump 0 0
vdump_b dump_b 0 {vdd}
vmag0 mag0 0 0
vmag1 mag1 0 0
vmag2 mag2 0 0
vmag3 mag3 0 0
vmag0_b mag0_b 0 {vdd}
vmag1_b mag1_b 0 {vdd}
vmag2_b mag2_b 0 {vdd}
vmag3_b mag3_b 0 {vdd}
vadd add 0 0
vadd_b add_b 0 {vdd}
vremove remove 0 0
vremove_b remove_b 0 {vdd}

* blocks
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource vdda 0 iref isource source_on source_on source_on source_on source_on source_on source_on
+ source_on_b source_on_b source_on_b source_on_b source_on_b source_on_b source_on_b src bucbal_source_dac
xcore vdda 0 vref snk snk hold iota isink high 0 sample sample_b high 0 bucbal_core
xbridge vdda 0 vref src snk ea eb source_to_a source_to_a_b b_to_sink b_to_sink_b supply_to_b supply_to_b_b
+ a_to_sink a_to_sink_b short_open short_open_b source_to_sink source_to_sink_b dump dump_b
+ 0 high istack hold 0 bucbal_bridge
xtrim vdda 0 itrim snk mag0 mag1 mag2 mag3 mag0_b mag1_b mag2_b mag3_b add add_b remove remove_b bucbal_trim_dac
xintegrator vdda 0 vref snk int 0 high 0 high bucbal_integrator

* electrode pads and the wire loads of the block fixture
veb eb 0 {vdd}
cpad_a ea 0 {pad}
cwire_snk snk 0 60f
cwire_src src 0 60f
cwire_ea ea 0 80f
cwire_int int 0 30f

.csparam v_hold_base={v_hold} v_hold_up={v_hold+1m} v_snk_base={v_snk} v_snk_gap_level={v_snk_gap}
.csparam v_src_base={v_src} v_src_up={v_src+0.2}
.csparam high_v={vdd}


.control
set num_threads=1
option reltol=1e-6 abstol=1e-15
set numdgt=10

* sink with SNK driven at its sampling level, then at VREF; the source at two SRC levels
op
echo "model_nodes i_sink $&i(vsnk) i_src $&i(vsrc)"
alter vhold dc = $&v_hold_up
op
echo "model_nodes i_sink_up $&i(vsnk)"
alter vhold dc = $&v_hold_base
alter vsnk dc = 1.6
op
echo "model_nodes i_sink_vref $&i(vsnk)"
alter vsnk dc = $&v_snk_base
alter vsrc dc = $&v_src_up
op
echo "model_nodes i_src_up $&i(vsrc)"
alter vsrc dc = $&v_src_base

* node capacitances, one driven node at a time
alter vsrc acmag = 1
ac lin 1 100k 100k
let y_src = imag(i(vsrc))
echo "model_nodes y_src $&y_src"
alter vsrc acmag = 0
alter vhold acmag = 1
ac lin 1 1k 1k
let y_hold = imag(i(vhold))
echo "model_nodes y_hold $&y_hold"
alter vhold acmag = 0
alter vint acmag = 1
ac lin 1 100k 100k
let y_int = imag(i(vint))
echo "model_nodes y_int $&y_int"
alter vint acmag = 0
alter rea = 1
alter vea acmag = 1
ac lin 1 100k 100k
let y_ea = imag(i(vea))
echo "model_nodes y_ea $&y_ea"

* gap: SNK at its gap level, the stack's drain on the dump switch to VDDA
alter vsnk dc = $&v_snk_gap_level
alter vdump dc = $&high_v
alter vdump_b dc = 0
op
echo "model_nodes i_snk_gap $&i(vsnk) drain_gap $&v(xbridge.drain)"

* phase 2: the stack's drain on EA
alter vdump dc = 0
alter vdump_b dc = $&high_v
alter va_to_sink dc = $&high_v
alter va_to_sink_b dc = 0
op
echo "model_nodes i_ea $&i(vea) i_snk_phase2 $&i(vsnk) drain_phase2 $&v(xbridge.drain)"
ac lin 1 100k 100k
let y_ea_drain = imag(i(vea))
echo "model_nodes y_ea_drain $&y_ea_drain"
alter vea acmag = 0

* trim in phase 2, -15 removing to +15 adding
foreach code -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let magnitude = abs($code)
  let b0 = magnitude - 2*floor(magnitude/2)
  let b1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let b2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let b3 = floor(magnitude/8)
  let on_add = $code gt 0
  let on_remove = $code lt 0
  alter vmag0 dc = $&high_v*b0
  alter vmag1 dc = $&high_v*b1
  alter vmag2 dc = $&high_v*b2
  alter vmag3 dc = $&high_v*b3
  alter vmag0_b dc = $&high_v*(1-b0)
  alter vmag1_b dc = $&high_v*(1-b1)
  alter vmag2_b dc = $&high_v*(1-b2)
  alter vmag3_b dc = $&high_v*(1-b3)
  alter vadd dc = $&high_v*on_add
  alter vadd_b dc = $&high_v*(1-on_add)
  alter vremove dc = $&high_v*on_remove
  alter vremove_b dc = $&high_v*(1-on_remove)
  op
  echo "model_trim $code $&i(vea) $&i(vsnk)"
end
.endc
.end
