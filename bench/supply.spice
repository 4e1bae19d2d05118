Bucbal supply loss: VDDA power-up with VDDL absent, then VDDL lost during phase 1
* VDDA ramps up at 10 us with VDDL at 0; VDDL comes up at 60 us and reset ends at 80 us. After the
* calibration a full-scale pulse is triggered, and VDDL falls to 0 in 1 us while phase 1 runs. The short
* then discharges the double layer through 22 kohm (tau about 0.34 ms), so the current left afterwards is
* read 2.8 to 3 ms after the loss, once that discharge is down to a fraction of a nanoampere.
.include circuit/bucbal_channel.spice
.include circuit/bucbal_digital.spice
.include circuit/bucbal_core.spice
.include bench/fixture.spice

.param vdda_start=0 t_vdda=10u vddl_start=0 t_vddl_on=60u t_reset=80u t_trig=640u t_vddl_off=684u vddl_end=0
.param t_amp=630u
vtrig trig_drive 0 pwl(0 0 {t_trig} 0 {t_trig+2n} {vddl} {t_trig+8u} {vddl} {t_trig+8u+2n} 0)
vcal cal_drive 0 0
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
save i(vsense) v(vddl) v(xchan.short_open_h) v(xchan.source_to_a_h)
tran 50n 3.7m 0 2u

* power-up with VDDL absent
meas tran short_powerup find v(xchan.short_open_h) at=50u
meas tran i_powerup avg i(vsense) from=25u to=55u
let short_open_powerup_v = short_powerup
let i_powerup_na = i_powerup * 1e9

* VDDL lost in phase 1
meas tran t_loss when v(vddl)=1.0 fall=1
meas tran phase1 find v(xchan.source_to_a_h) when v(vddl)=1.5 fall=1
meas tran t_short when v(xchan.short_open_h)=2.0 fall=1
let short_closed_us = (t_short - t_loss) * 1e6
let phase1_at_loss_v = phase1
let from = t_loss + 2.8m
let to = t_loss + 3m
meas tran i_after avg i(vsense) from=$&from to=$&to
let i_after_na = i_after * 1e9
print short_open_powerup_v i_powerup_na phase1_at_loss_v short_closed_us i_after_na
.endc
.end
