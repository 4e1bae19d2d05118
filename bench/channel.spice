Bucbal channel: start-up calibration, a calibration that meets a VDDL sag, two full-scale periods
* AMP stays at 0 until the start-up calibration is over, so the calibration's code cannot come from
* AMP. After the first pulse CAL calls a second calibration, and VDDL sags to 1.3 V for 1 us in the
* integrate window of its first magnitude step, so it is dropped and runs again once the force has
* gone, and FAULT stays set. Its trim must equal the start-up calibration's, and the second period
* runs on it. Charges, mean current, power and headroom are computed from waveforms.txt by
* bucbal.charge.
* The sag drains C_int to ground and ends 1.4 us before the integrate switch opens, so a calibration
* that went on would read C_int low, which agrees with the remove sign that the start-up calibration
* finds, and keep the trial of 8. Earlier in the window C_int recovers above VREF within about 3 us of
* the force, and in the sign step a low reading changes nothing, since every magnitude trial overshoots.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param t_amp=545u t_first=560u t_cal=680u t_second=1560u t_sag1=887.5u
vtrig trig_drive 0 pwl(0 0 {t_first} 0 {t_first+2n} {vddl} {t_first+8u} {vddl} {t_first+8u+2n} 0
+ {t_second} 0 {t_second+2n} {vddl} {t_second+8u} {vddl} {t_second+8u+2n} 0)
vcal cal_drive 0 pwl(0 0 {t_cal} 0 {t_cal+2n} {vddl} {t_cal+8u} {vddl} {t_cal+8u+2n} 0)
vload load_drive 0 0
vamp0 amp0_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vamp1 amp1_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vamp2 amp2_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vamp3 amp3_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vamp4 amp4_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vamp5 amp5_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vamp6 amp6_drive 0 pwl(0 0 {t_amp} 0 {t_amp+2n} {vddl})
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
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
+ v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(cal_done) v(busy)
tran 50n 2.6m 0 0.5u

* trim registers and flags of both calibrations
let bit = 0.8
meas tran a0 find v(trim_out0) at=550u
meas tran a1 find v(trim_out1) at=550u
meas tran a2 find v(trim_out2) at=550u
meas tran a3 find v(trim_out3) at=550u
meas tran a4 find v(trim_out4) at=550u
meas tran b0 find v(trim_out0) at=1500u
meas tran b1 find v(trim_out1) at=1500u
meas tran b2 find v(trim_out2) at=1500u
meas tran b3 find v(trim_out3) at=1500u
meas tran b4 find v(trim_out4) at=1500u
meas tran start_done find v(cal_done) at=550u
meas tran restart_done find v(cal_done) at=1260u
meas tran done find v(cal_done) at=1500u
meas tran fault_start find v(fault) at=670u
meas tran fault_after find v(fault) at=1500u
let trim_code = ((a0 gt bit) + 2*(a1 gt bit) + 4*(a2 gt bit) + 8*(a3 gt bit)) * (2*(a4 gt bit) - 1)
let trim_after_sag = ((b0 gt bit) + 2*(b1 gt bit) + 4*(b2 gt bit) + 8*(b3 gt bit)) * (2*(b4 gt bit) - 1)
let trim_change_after_sag = trim_after_sag - trim_code
let trim_add_at_start = a4 gt bit
let cal_done_at_start = start_done gt bit
let cal_done_after_sag = done gt bit
let cal_done_during_restart = restart_done gt bit
let fault_before_sag = fault_start gt bit
let fault_after_sag = fault_after gt bit
print trim_code trim_add_at_start trim_after_sag trim_change_after_sag cal_done_at_start cal_done_after_sag
print cal_done_during_restart fault_before_sag fault_after_sag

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
let m_busy = v(busy)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata waveforms.txt i_el v_dl m_p1 m_p2 m_short m_reset m_integrate v_int v_src v_hold v_snk vdda i_vdda vddl i_vddl vref i_vref m_busy
.endc
.end
