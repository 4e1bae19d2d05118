Bucbal pulse sequence: low codes, stored trims and VDDL sags after calibration at code 127
* After the start-up calibration, triggers come at codes 0, 1, 2, 127 and 64. A CAL pulse then starts
* a second calibration, and VDDL sags to 1.3 V for 1 us in the integrate step of its second step, so
* the calibration is dropped and runs again once the force has gone. Stored trims of -8, -15 and +15
* are then loaded for pulses at codes 1 and 10, and a last full-scale pulse meets a sag in phase 1.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param t_sag1=1390u t_sag2=2552u
.csparam t_phase1_sag={t_sag2}
.param t_cal2=1200u t_load1=1960u t_load2=2230u t_load3=2360u t_end_pulses=2500u
vtrig trig_drive 0 pwl(0 0 560u 0 {560u+2n} {vddl} 568u {vddl} {568u+2n} 0
+ 690u 0 {690u+2n} {vddl} 698u {vddl} {698u+2n} 0
+ 820u 0 {820u+2n} {vddl} 828u {vddl} {828u+2n} 0
+ 950u 0 {950u+2n} {vddl} 958u {vddl} {958u+2n} 0
+ 1080u 0 {1080u+2n} {vddl} 1088u {vddl} {1088u+2n} 0
+ 1980u 0 {1980u+2n} {vddl} 1988u {vddl} {1988u+2n} 0
+ 2110u 0 {2110u+2n} {vddl} 2118u {vddl} {2118u+2n} 0
+ 2250u 0 {2250u+2n} {vddl} 2258u {vddl} {2258u+2n} 0
+ 2380u 0 {2380u+2n} {vddl} 2388u {vddl} {2388u+2n} 0
+ 2510u 0 {2510u+2n} {vddl} 2518u {vddl} {2518u+2n} 0)
vcal cal_drive 0 pwl(0 0 {t_cal2} 0 {t_cal2+2n} {vddl} {t_cal2+8u} {vddl} {t_cal2+8u+2n} 0)
vload load_drive 0 pwl(0 0 {t_load1} 0 {t_load1+2n} {vddl} {t_load1+8u} {vddl} {t_load1+8u+2n} 0
+ {t_load2} 0 {t_load2+2n} {vddl} {t_load2+8u} {vddl} {t_load2+8u+2n} 0
+ {t_load3} 0 {t_load3+2n} {vddl} {t_load3+8u} {vddl} {t_load3+8u+2n} 0)

* AMP: 0, 1, 2, 127, 64, then 1, 10, 1, 1 and 127, each set 10 us ahead of its trigger
vamp0 amp0_drive 0 pwl(0 0 680u 0 {680u+2n} {vddl} 810u {vddl} {810u+2n} 0 940u 0 {940u+2n} {vddl} 1070u {vddl}
+ {1070u+2n} 0 1970u 0 {1970u+2n} {vddl} 2100u {vddl} {2100u+2n} 0 2240u 0 {2240u+2n} {vddl})
vamp1 amp1_drive 0 pwl(0 0 810u 0 {810u+2n} {vddl} 1070u {vddl} {1070u+2n} 0 2100u 0 {2100u+2n} {vddl} 2240u {vddl}
+ {2240u+2n} 0 2500u 0 {2500u+2n} {vddl})
vamp2 amp2_drive 0 pwl(0 0 940u 0 {940u+2n} {vddl} 1070u {vddl} {1070u+2n} 0 2500u 0 {2500u+2n} {vddl})
vamp3 amp3_drive 0 pwl(0 0 940u 0 {940u+2n} {vddl} 1070u {vddl} {1070u+2n} 0 2100u 0 {2100u+2n} {vddl} 2240u {vddl}
+ {2240u+2n} 0 2500u 0 {2500u+2n} {vddl})
vamp4 amp4_drive 0 pwl(0 0 940u 0 {940u+2n} {vddl} 1070u {vddl} {1070u+2n} 0 2500u 0 {2500u+2n} {vddl})
vamp5 amp5_drive 0 pwl(0 0 940u 0 {940u+2n} {vddl} 1070u {vddl} {1070u+2n} 0 2500u 0 {2500u+2n} {vddl})
vamp6 amp6_drive 0 pwl(0 0 940u 0 {940u+2n} {vddl} 1970u {vddl} {1970u+2n} 0 2500u 0 {2500u+2n} {vddl})

* TRIM: 01000 (remove 8), 01111 (remove 15), 11111 (add 15)
vtrim0 trim0_drive 0 pwl(0 0 2225u 0 {2225u+2n} {vddl})
vtrim1 trim1_drive 0 pwl(0 0 2225u 0 {2225u+2n} {vddl})
vtrim2 trim2_drive 0 pwl(0 0 2225u 0 {2225u+2n} {vddl})
vtrim3 trim3_drive 0 pwl(0 0 1955u 0 {1955u+2n} {vddl})
vtrim4 trim4_drive 0 pwl(0 0 2355u 0 {2355u+2n} {vddl})

.control
set num_threads=1
save i(vsense) v(dl) v(eb) v(xchan.source_to_a_h) v(xchan.supply_to_b_h) v(xchan.short_open_h)
+ v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(cal_done) v(fault) v(vddl)
tran 50n 2.62m 0 1u

* trim and flags after the start-up calibration and after the calibration that met the sag
let bit = 0.8
meas tran start0 find v(trim_out0) at=550u
meas tran start1 find v(trim_out1) at=550u
meas tran start2 find v(trim_out2) at=550u
meas tran start3 find v(trim_out3) at=550u
meas tran start4 find v(trim_out4) at=550u
meas tran again0 find v(trim_out0) at=1950u
meas tran again1 find v(trim_out1) at=1950u
meas tran again2 find v(trim_out2) at=1950u
meas tran again3 find v(trim_out3) at=1950u
meas tran again4 find v(trim_out4) at=1950u
let trim_start = ((start0 gt bit) + 2*(start1 gt bit) + 4*(start2 gt bit) + 8*(start3 gt bit)) * (2*(start4 gt bit) - 1)
let trim_after_sag = ((again0 gt bit) + 2*(again1 gt bit) + 4*(again2 gt bit) + 8*(again3 gt bit)) * (2*(again4 gt bit) - 1)
let trim_change_after_sag = trim_after_sag - trim_start
meas tran done_start find v(cal_done) at=550u
meas tran done_again find v(cal_done) at=1950u
meas tran fault_before find v(fault) at=1190u
meas tran fault_after find v(fault) at=1950u
let cal_done_after_sag = (done_start gt bit) * (done_again gt bit)
let fault_before_sag = fault_before gt bit
let fault_after_sag = fault_after gt bit
print trim_start trim_after_sag trim_change_after_sag cal_done_after_sag fault_before_sag fault_after_sag

* the pulse that meets the phase-1 sag must end in the short state
meas tran short_close when v(xchan.short_open_h)=2.5 fall=1 from=$&t_phase1_sag
meas tran phase2_peak max v(xchan.supply_to_b_h) from=$&t_phase1_sag to=2.62m
meas tran fault_end find v(fault) at=2.61m
let short_after_phase1_sag_us = (short_close - t_phase1_sag) * 1e6
let phase2_after_phase1_sag = phase2_peak gt 2.5
let fault_after_phase1_sag = fault_end gt bit
print short_after_phase1_sag_us phase2_after_phase1_sag fault_after_phase1_sag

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
