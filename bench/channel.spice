Bucbal channel: calibration, two full-scale periods, then forced states and a capped trim
* AMP stays at 0 until calibration is over, so the calibration's code cannot come from AMP. After the
* second period a trigger at AMP 0 must give no pulse, and a CAL pulse starts a second calibration
* in whose second integrate step VDDL sags to 1.3 V for 1 us, so it is dropped and runs again once
* the force has gone. A stored trim of -15 is then loaded for a code-1 pulse, which the logic caps at
* -6, and a last full-scale pulse meets a sag in phase 1 and must end in the short state.
* Charges, mean current, power and headroom are computed from waveforms.txt by bucbal.charge.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param t_one=3370u t_amp=545u t_first=560u t_second=1560u t_zero=2595u t_cal2=2620u t_load=3370u t_code1=3390u t_last=3500u
.param t_sag1=2812u t_sag2=3542u
.csparam t_phase1_sag={t_sag2}
vtrig trig_drive 0 pwl(0 0 {t_first} 0 {t_first+2n} {vddl} {t_first+8u} {vddl} {t_first+8u+2n} 0
+ {t_second} 0 {t_second+2n} {vddl} {t_second+8u} {vddl} {t_second+8u+2n} 0
+ {t_zero} 0 {t_zero+2n} {vddl} {t_zero+8u} {vddl} {t_zero+8u+2n} 0
+ {t_code1} 0 {t_code1+2n} {vddl} {t_code1+8u} {vddl} {t_code1+8u+2n} 0
+ {t_last} 0 {t_last+2n} {vddl} {t_last+8u} {vddl} {t_last+8u+2n} 0)
vcal cal_drive 0 pwl(0 0 {t_cal2} 0 {t_cal2+2n} {vddl} {t_cal2+8u} {vddl} {t_cal2+8u+2n} 0)
vload load_drive 0 pwl(0 0 {t_load} 0 {t_load+2n} {vddl} {t_load+8u} {vddl} {t_load+8u+2n} 0)

* AMP: 127 for the two periods, 0, then 1, then 127
vamp0 amp0_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_one} 0 {t_one+2n} {vddl})
vamp1 amp1_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp2 amp2_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp3 amp3_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp4 amp4_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp5 amp5_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp6 amp6_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl} {t_zero-5u} {vddl} {t_zero-5u+2n} 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})

* TRIM: 01111 (remove 15), written before the code-1 pulse
vtrim0 trim0_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim1 trim1_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim2 trim2_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim3 trim3_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim4 trim4_drive 0 0

.control
set num_threads=1
* XSPICE devices drop trtol to 1 for the whole circuit. At 7 the time step grew past the 20 ns of
* the pad's charging through the electrode at each phase edge, and the charge integrated from the
* series resistor missed the double layer's by up to 0.15 pC (codes bench, tt); at 2 it stays
* within 0.09 pC for 14 % less CPU time than at 1 (codes bench, tt).
set xtrtol=2
save i(vsense) v(dl) v(eb) v(vdda) i(vvdda) v(vddl) i(vvddl) v(vref_source) i(vvref) v(fault)
+ v(xchan.source_to_a_h) v(xchan.supply_to_b_h) v(xchan.short_open_h) v(xchan.reset_h)
+ v(xchan.integrate_h) v(xchan.int) v(xchan.src) v(xchan.hold) v(xchan.snk)
+ v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(cal_done)
tran 50n 3.6m 0 0.5u

* trim register and flags after each calibration, signed
let bit = 0.8
meas tran b0 find v(trim_out0) at=550u
meas tran b1 find v(trim_out1) at=550u
meas tran b2 find v(trim_out2) at=550u
meas tran b3 find v(trim_out3) at=550u
meas tran b4 find v(trim_out4) at=550u
meas tran done find v(cal_done) at=550u
meas tran again0 find v(trim_out0) at=3365u
meas tran again1 find v(trim_out1) at=3365u
meas tran again2 find v(trim_out2) at=3365u
meas tran again3 find v(trim_out3) at=3365u
meas tran again4 find v(trim_out4) at=3365u
meas tran done_again find v(cal_done) at=3365u
meas tran fault_before find v(fault) at=2615u
meas tran fault_after find v(fault) at=3365u
let trim_code = ((b0 gt bit) + 2*(b1 gt bit) + 4*(b2 gt bit) + 8*(b3 gt bit)) * (2*(b4 gt bit) - 1)
let trim_after_sag = ((again0 gt bit) + 2*(again1 gt bit) + 4*(again2 gt bit) + 8*(again3 gt bit)) * (2*(again4 gt bit) - 1)
let trim_change_after_sag = trim_after_sag - trim_code
let cal_done_v = done
let cal_done_after_sag = (done gt bit) * (done_again gt bit)
let fault_before_sag = fault_before gt bit
let fault_after_sag = fault_after gt bit
print trim_code cal_done_v trim_after_sag trim_change_after_sag cal_done_after_sag fault_before_sag fault_after_sag

* the pulse that meets the phase-1 sag must end in the short state
meas tran short_close when v(xchan.short_open_h)=2.5 fall=1 from=$&t_phase1_sag
meas tran phase2_peak max v(xchan.supply_to_b_h) from=$&t_phase1_sag to=3.6m
meas tran fault_end find v(fault) at=3.59m
let short_after_phase1_sag_us = (short_close - t_phase1_sag) * 1e6
let phase2_after_phase1_sag = phase2_peak gt 2.5
let fault_after_phase1_sag = fault_end gt bit
print short_after_phase1_sag_us phase2_after_phase1_sag fault_after_phase1_sag

let i_el = i(vsense)
let v_dl = v(dl) - v(eb)
let m_p1 = v(xchan.source_to_a_h)
let m_p2 = v(xchan.supply_to_b_h)
let m_short = v(xchan.short_open_h)
let m_reset = v(xchan.reset_h)
let m_integrate = v(xchan.integrate_h)
let v_int = v(xchan.int)
let v_src = v(xchan.src)
let v_hold = v(xchan.hold)
let v_snk = v(xchan.snk)
let vdda = v(vdda)
let i_vdda = -i(vvdda)
let vddl = v(vddl)
let i_vddl = -i(vvddl)
let vref = v(vref_source)
let i_vref = -i(vvref)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata waveforms.txt i_el v_dl m_p1 m_p2 m_short m_reset m_integrate v_int v_src v_hold v_snk vdda i_vdda vddl i_vddl vref i_vref
.endc
.end
