Bucbal residual: full-scale pulses with the trim register loaded at 0, -15 and +15
* TRIM_LOAD is held through the release of reset, so the stored code 0 replaces the start-up
* calibration. The first pulse starts from a discharged hold capacitor and is reported apart; the
* untrimmed charge is the second pulse, at 0, and bucbal.charge places it in the range that the two
* end codes, written before the last two pulses, span.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

* codes: 00000 = +0, 01111 = -15 (remove), 11111 = +15 (add)
.param t_first=40u t_pulse0=170u t_load1=280u t_pulse1=300u t_load2=410u t_pulse2=430u
vtrig trig_drive 0 pwl(0 0 {t_first} 0 {t_first+2n} {vddl} {t_first+8u} {vddl} {t_first+8u+2n} 0
+ {t_pulse0} 0 {t_pulse0+2n} {vddl} {t_pulse0+8u} {vddl} {t_pulse0+8u+2n} 0
+ {t_pulse1} 0 {t_pulse1+2n} {vddl} {t_pulse1+8u} {vddl} {t_pulse1+8u+2n} 0
+ {t_pulse2} 0 {t_pulse2+2n} {vddl} {t_pulse2+8u} {vddl} {t_pulse2+8u+2n} 0)
vload load_drive 0 pwl(0 {vddl} 30u {vddl} {30u+2n} 0
+ {t_load1} 0 {t_load1+2n} {vddl} {t_load1+8u} {vddl} {t_load1+8u+2n} 0
+ {t_load2} 0 {t_load2+2n} {vddl} {t_load2+8u} {vddl} {t_load2+8u+2n} 0)
vcal cal_drive 0 0
vtrim0 trim0_drive 0 pwl(0 0 {t_load1-5u} 0 {t_load1-5u+2n} {vddl})
vtrim1 trim1_drive 0 pwl(0 0 {t_load1-5u} 0 {t_load1-5u+2n} {vddl})
vtrim2 trim2_drive 0 pwl(0 0 {t_load1-5u} 0 {t_load1-5u+2n} {vddl})
vtrim3 trim3_drive 0 pwl(0 0 {t_load1-5u} 0 {t_load1-5u+2n} {vddl})
vtrim4 trim4_drive 0 pwl(0 0 {t_load2-5u} 0 {t_load2-5u+2n} {vddl})
vamp0 amp0_drive 0 {vddl}
vamp1 amp1_drive 0 {vddl}
vamp2 amp2_drive 0 {vddl}
vamp3 amp3_drive 0 {vddl}
vamp4 amp4_drive 0 {vddl}
vamp5 amp5_drive 0 {vddl}
vamp6 amp6_drive 0 {vddl}

.control
set num_threads=1
save i(vsense) v(dl) v(eb) v(xchan.source_to_a_h) v(xchan.supply_to_b_h) v(xchan.short_open_h) v(cal_done)
tran 50n 560u 0 0.5u

* the stored code must have replaced the start-up calibration
meas tran calibrated max v(cal_done)
let cal_done_max_v = calibrated
print cal_done_max_v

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
