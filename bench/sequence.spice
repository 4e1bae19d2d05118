Bucbal pulse sequence: low codes, stored trims and VDDL sags after calibration at code 127
* After the start-up calibration, triggers come at codes 0, 1, 2, 127 and 64. A CAL pulse then starts
* a second calibration, and VDDL sags to 1.3 V for 1 us in the integrate step of its second step, so
* the calibration is dropped and runs again once the force has gone. Stored trims of -8, -15 and +15
* are then loaded for pulses at codes 1 and 10, and a last full-scale pulse meets a sag in phase 1.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param t_sag1=1290u t_sag2=2352u
.csparam t_phase1_sag={t_sag2}
vtrig trig_drive 0 pwl(0 0 550u 0 {550u+2n} {vddl} 558u {vddl} {558u+2n} 0 
+ 660u 0 {660u+2n} {vddl} 668u {vddl} {668u+2n} 0 770u 0 {770u+2n} {vddl} 778u {vddl} {778u+2n} 0 
+ 880u 0 {880u+2n} {vddl} 888u {vddl} {888u+2n} 0 990u 0 {990u+2n} {vddl} 998u {vddl} {998u+2n} 0 
+ 1870u 0 {1870u+2n} {vddl} 1878u {vddl} {1878u+2n} 0 
+ 1980u 0 {1980u+2n} {vddl} 1988u {vddl} {1988u+2n} 0 
+ 2090u 0 {2090u+2n} {vddl} 2098u {vddl} {2098u+2n} 0 
+ 2200u 0 {2200u+2n} {vddl} 2208u {vddl} {2208u+2n} 0 
+ 2310u 0 {2310u+2n} {vddl} 2318u {vddl} {2318u+2n} 0)
vcal cal_drive 0 pwl(0 0 1100u 0 {1100u+2n} {vddl} 1108u {vddl} {1108u+2n} 0)
vload load_drive 0 pwl(0 0 1850u 0 {1850u+2n} {vddl} 1858u {vddl} {1858u+2n} 0 
+ 2070u 0 {2070u+2n} {vddl} 2078u {vddl} {2078u+2n} 0 
+ 2180u 0 {2180u+2n} {vddl} 2188u {vddl} {2188u+2n} 0)

* AMP: 0, 1, 2, 127, 64, then 1, 10, 1, 1 and 127, each set 10 us ahead of its trigger
vamp0 amp0_drive 0 pwl(0 0 650u 0 {650u+2n} {vddl} 760u {vddl} {760u+2n} 0 870u 0 {870u+2n} {vddl} 
+ 980u {vddl} {980u+2n} 0 1860u 0 {1860u+2n} {vddl} 1970u {vddl} {1970u+2n} 0 
+ 2080u 0 {2080u+2n} {vddl})
vamp1 amp1_drive 0 pwl(0 0 760u 0 {760u+2n} {vddl} 980u {vddl} {980u+2n} 0 1970u 0 {1970u+2n} {vddl} 
+ 2080u {vddl} {2080u+2n} 0 2300u 0 {2300u+2n} {vddl})
vamp2 amp2_drive 0 pwl(0 0 870u 0 {870u+2n} {vddl} 980u {vddl} {980u+2n} 0 2300u 0 {2300u+2n} {vddl})
vamp3 amp3_drive 0 pwl(0 0 870u 0 {870u+2n} {vddl} 980u {vddl} {980u+2n} 0 1970u 0 {1970u+2n} {vddl} 
+ 2080u {vddl} {2080u+2n} 0 2300u 0 {2300u+2n} {vddl})
vamp4 amp4_drive 0 pwl(0 0 870u 0 {870u+2n} {vddl} 980u {vddl} {980u+2n} 0 2300u 0 {2300u+2n} {vddl})
vamp5 amp5_drive 0 pwl(0 0 870u 0 {870u+2n} {vddl} 980u {vddl} {980u+2n} 0 2300u 0 {2300u+2n} {vddl})
vamp6 amp6_drive 0 pwl(0 0 870u 0 {870u+2n} {vddl} 1860u {vddl} {1860u+2n} 0 
+ 2300u 0 {2300u+2n} {vddl})

* TRIM: 01000 (remove 8), 01111 (remove 15), 11111 (add 15)
vtrim0 trim0_drive 0 pwl(0 0 2065u 0 {2065u+2n} {vddl})
vtrim1 trim1_drive 0 pwl(0 0 2065u 0 {2065u+2n} {vddl})
vtrim2 trim2_drive 0 pwl(0 0 2065u 0 {2065u+2n} {vddl})
vtrim3 trim3_drive 0 pwl(0 0 1845u 0 {1845u+2n} {vddl})
vtrim4 trim4_drive 0 pwl(0 0 2175u 0 {2175u+2n} {vddl})

.control
set num_threads=1
* XSPICE devices drop trtol to 1 for the whole circuit. Keeping the default took 39 % fewer time
* points over 0.3 ms of calibration at tt and left HOLD within 20 uV of the reduced setting.
set xtrtol=7
save i(vsense) v(dl) v(eb) v(xchan.source_to_a_h) v(xchan.supply_to_b_h) v(xchan.short_open_h)
+ v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(cal_done) v(fault) v(vddl)
tran 50n 2.42m 0 1u

* trim and flags after the start-up calibration and after the calibration that met the sag
let bit = 0.8
meas tran start0 find v(trim_out0) at=550u
meas tran start1 find v(trim_out1) at=550u
meas tran start2 find v(trim_out2) at=550u
meas tran start3 find v(trim_out3) at=550u
meas tran start4 find v(trim_out4) at=550u
meas tran again0 find v(trim_out0) at=1850u
meas tran again1 find v(trim_out1) at=1850u
meas tran again2 find v(trim_out2) at=1850u
meas tran again3 find v(trim_out3) at=1850u
meas tran again4 find v(trim_out4) at=1850u
let trim_start = ((start0 gt bit) + 2*(start1 gt bit) + 4*(start2 gt bit) + 8*(start3 gt bit)) * (2*(start4 gt bit) - 1)
let trim_after_sag = ((again0 gt bit) + 2*(again1 gt bit) + 4*(again2 gt bit) + 8*(again3 gt bit)) * (2*(again4 gt bit) - 1)
let trim_change_after_sag = trim_after_sag - trim_start
meas tran done_start find v(cal_done) at=550u
meas tran done_again find v(cal_done) at=1850u
meas tran fault_before find v(fault) at=1090u
meas tran fault_after find v(fault) at=1850u
let cal_done_after_sag = (done_start gt bit) * (done_again gt bit)
let fault_before_sag = fault_before gt bit
let fault_after_sag = fault_after gt bit
print trim_start trim_after_sag trim_change_after_sag cal_done_after_sag fault_before_sag fault_after_sag

* the pulse that meets the phase-1 sag must end in the short state
meas tran short_close when v(xchan.short_open_h)=2.5 fall=1 from=$&t_phase1_sag
meas tran phase2_peak max v(xchan.supply_to_b_h) from=$&t_phase1_sag to=2.42m
meas tran fault_end find v(fault) at=2.41m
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
