Bucbal forced states and trim cap: a trigger at AMP 0, a capped trim at code 1, a VDDL sag in phase 1
* TRIM_LOAD is held through the release of reset, so a stored code 0 replaces the start-up calibration.
* A trigger at AMP 0 must give no pulse. A stored trim of -15 is then loaded for a code-1 pulse, which
* the logic caps at -6, and a full-scale pulse meets a 1 us sag of VDDL to 1.3 V in phase 1 and must end
* in the short state with FAULT set.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param t_zero=40u t_load=70u t_code1=90u t_last=200u t_sag1=242u
.csparam t_phase1_sag={t_sag1} vdd={vdd}
vtrig trig_drive 0 pwl(0 0 {t_zero} 0 {t_zero+2n} {vddl} {t_zero+8u} {vddl} {t_zero+8u+2n} 0
+ {t_code1} 0 {t_code1+2n} {vddl} {t_code1+8u} {vddl} {t_code1+8u+2n} 0
+ {t_last} 0 {t_last+2n} {vddl} {t_last+8u} {vddl} {t_last+8u+2n} 0)
vcal cal_drive 0 0
vload load_drive 0 pwl(0 {vddl} 30u {vddl} {30u+2n} 0 {t_load} 0 {t_load+2n} {vddl} {t_load+8u} {vddl} {t_load+8u+2n} 0)

* AMP: 0, then 1, then 127
vamp0 amp0_drive 0 pwl(0 0 {t_load} 0 {t_load+2n} {vddl})
vamp1 amp1_drive 0 pwl(0 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp2 amp2_drive 0 pwl(0 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp3 amp3_drive 0 pwl(0 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp4 amp4_drive 0 pwl(0 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp5 amp5_drive 0 pwl(0 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})
vamp6 amp6_drive 0 pwl(0 0 {t_last-5u} 0 {t_last-5u+2n} {vddl})

* TRIM: 0 through reset, then 01111 (remove 15)
vtrim0 trim0_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim1 trim1_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim2 trim2_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim3 trim3_drive 0 pwl(0 0 {t_load-5u} 0 {t_load-5u+2n} {vddl})
vtrim4 trim4_drive 0 0

.control
set num_threads=1
* XSPICE devices drop trtol to 1 for the whole circuit; 2 keeps the series-resistor charge within
* 0.09 pC of the double layer's (codes bench, tt), as in the channel bench.
set xtrtol=2
save i(vsense) v(dl) v(eb) v(xchan.source_to_a_h) v(xchan.supply_to_b_h) v(xchan.short_open_h) v(fault)
+ v(xchan.a_to_sink_h)
tran 50n 300u 0 0.5u

* FAULT before the sag, and the pulse that meets it
let bit = 0.8
meas tran fault_start find v(fault) at=$&t_phase1_sag
meas tran short_close when v(xchan.short_open_h)=2.5 fall=1 from=$&t_phase1_sag
meas tran phase2_peak max v(xchan.supply_to_b_h) from=$&t_phase1_sag to=300u
meas tran fault_end find v(fault) at=295u
let fault_before_sag = fault_start gt bit
let short_after_phase1_sag_us = (short_close - t_phase1_sag) * 1e6
let phase2_after_phase1_sag = phase2_peak gt 2.5
let fault_after_phase1_sag = fault_end gt bit
print fault_before_sag short_after_phase1_sag_us phase2_after_phase1_sag fault_after_phase1_sag

* Bridge and short held open once forced, until the end of the run; each control's window opens
* where it is first below 2 % of VDDA after the sag.
let low = 0.02*vdd
let reclose_v = 0
foreach control source_to_a_h supply_to_b_h a_to_sink_h short_open_h
  meas tran level_at find v(xchan.$control) at=$&t_phase1_sag
  if level_at gt low
    meas tran t_low when v(xchan.$control)=$&low fall=1 from=$&t_phase1_sag
  else
    let t_low = t_phase1_sag
  end
  * points strictly after the fall alone, since a max from a time also takes the point before it
  let inside = v(xchan.$control) * (time gt t_low)
  let level_max = vecmax(inside)
  if level_max gt reclose_v
    let reclose_v = level_max
  end
end
let phase1_sag_reclose_frac = reclose_v/vdd
print phase1_sag_reclose_frac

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
