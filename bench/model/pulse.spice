Bucbal model check: one full-scale pulse on transistors with a fixed trim
* The run starts in acquire, from its operating point, so it is the steady pulse that follows
* other full-scale pulses. Cycle times as in a pulse of the logic, shifted so that the short opens
* at 2 us: phase 1 from 4 us, sample open at 34 us, gap from 36 us, phase 2 from 40 us to 72 us,
* short closed at 76 us. The trim magnitude and sign come from trim_code.
.include bench/block_fixture.spice
.include bench/integrator_idle.spice

.param edge=2n trim_code=-3
.param magnitude={abs(trim_code)} adding={trim_code > 0} removing={trim_code < 0}
.param mag0={magnitude-2*floor(magnitude/2)} mag1={floor(magnitude/2)-2*floor(magnitude/4)}
.param mag2={floor(magnitude/4)-2*floor(magnitude/8)} mag3={floor(magnitude/8)}

* acquire controls high from the start
vsource_on0 source_on0_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsource_on1 source_on1_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsource_on2 source_on2_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsource_on3 source_on3_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsource_on4 source_on4_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsource_on5 source_on5_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsource_on6 source_on6_drive 0 pwl(0 {vddl} 36u {vddl} {36u+edge} 0)
vsink_on sink_on_drive 0 pwl(0 {vddl} 72u {vddl} {72u+edge} 0)
vota_on ota_on_drive 0 pwl(0 {vddl} 76u {vddl} {76u+edge} 0)
vsample sample_drive 0 pwl(0 {vddl} 34u {vddl} {34u+edge} 0)
vsource_to_sink source_to_sink_drive 0 pwl(0 {vddl} 4u {vddl} {4u+edge} 0)

* release, phase 1, gap and phase 2
vshort_open short_open_drive 0 pwl(0 0 2u 0 {2u+edge} {vddl} 76u {vddl} {76u+edge} 0)
vsource_to_a source_to_a_drive 0 pwl(0 0 4u 0 {4u+edge} {vddl} 36u {vddl} {36u+edge} 0)
vb_to_sink b_to_sink_drive 0 pwl(0 0 4u 0 {4u+edge} {vddl} 36u {vddl} {36u+edge} 0)
vdump dump_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl} 40u {vddl} {40u+edge} 0)
vphase2 phase2_drive 0 pwl(0 0 40u 0 {40u+edge} {vddl} 72u {vddl} {72u+edge} 0)

* trim from the gap to the end of phase 2
vmag0 mag0_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl*mag0} 72u {vddl*mag0} {72u+edge} 0)
vmag1 mag1_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl*mag1} 72u {vddl*mag1} {72u+edge} 0)
vmag2 mag2_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl*mag2} 72u {vddl*mag2} {72u+edge} 0)
vmag3 mag3_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl*mag3} 72u {vddl*mag3} {72u+edge} 0)
vremove remove_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl*removing} 72u {vddl*removing} {72u+edge} 0)
vadd add_drive 0 pwl(0 0 36u 0 {36u+edge} {vddl*adding} 72u {vddl*adding} {72u+edge} 0)

.control
set num_threads=1
save i(vsense) v(dl) v(eb) v(source_to_a_h) v(supply_to_b_h) v(short_open_h)
tran 20n 78u 0 0.2u
let i_el = i(vsense)
let v_dl = v(dl) - v(eb)
let m_p1 = v(source_to_a_h)
let m_p2 = v(supply_to_b_h)
let m_short = v(short_open_h)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata pulse.txt i_el v_dl m_p1 m_p2 m_short
.endc
.end
