Bucbal pulse sequence: codes 0, 1, 2 and 127 after calibration at code 127
* A trigger at code 0 must give no pulse. The full-scale pulse right after the code-1 pulse starts
* from the low gate that the code-1 pulse left on the hold capacitor.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param t_zero=560u t_one=700u t_two=840u t_full=980u
vtrig trig_drive 0 pwl(0 0 {t_zero} 0 {t_zero+2n} {vddl} {t_zero+8u} {vddl} {t_zero+8u+2n} 0
+ {t_one} 0 {t_one+2n} {vddl} {t_one+8u} {vddl} {t_one+8u+2n} 0
+ {t_two} 0 {t_two+2n} {vddl} {t_two+8u} {vddl} {t_two+8u+2n} 0
+ {t_full} 0 {t_full+2n} {vddl} {t_full+8u} {vddl} {t_full+8u+2n} 0)
vcal cal_drive 0 0
vload load_drive 0 0
vamp0 amp0_drive 0 pwl(0 0 {t_one-10u} 0 {t_one-10u+2n} {vddl} {t_two-10u} {vddl} {t_two-10u+2n} 0
+ {t_full-10u} 0 {t_full-10u+2n} {vddl})
vamp1 amp1_drive 0 pwl(0 0 {t_two-10u} 0 {t_two-10u+2n} {vddl})
vamp2 amp2_drive 0 pwl(0 0 {t_full-10u} 0 {t_full-10u+2n} {vddl})
vamp3 amp3_drive 0 pwl(0 0 {t_full-10u} 0 {t_full-10u+2n} {vddl})
vamp4 amp4_drive 0 pwl(0 0 {t_full-10u} 0 {t_full-10u+2n} {vddl})
vamp5 amp5_drive 0 pwl(0 0 {t_full-10u} 0 {t_full-10u+2n} {vddl})
vamp6 amp6_drive 0 pwl(0 0 {t_full-10u} 0 {t_full-10u+2n} {vddl})
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
vtrim4 trim4_drive 0 0

.control
set num_threads=1
save i(vsense) v(dl) v(eb) v(xchan.source_to_a_h) v(xchan.supply_to_b_h) v(xchan.short_open_h)
tran 50n 1.1m 0 0.5u
let i_el = i(vsense)
let v_dl = v(dl) - v(eb)
let m_p1 = v(xchan.source_to_a_h)
let m_p2 = v(xchan.supply_to_b_h)
let m_short = v(xchan.short_open_h)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata waveforms.txt i_el v_dl m_p1 m_p2 m_short
.endc
.end
