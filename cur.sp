* currents at tt

.include ../scratch/supply_tt_runs/spec/supply/tt_5v00_27c_case_10.0/cells.spice
.param vdd=5.0
vbias vdda_bias 0 5
vmon vdda_mon 0 5
vtim vdda_tim 0 5
vvddl vddl 0 {vddlv}
.param vddlv=1.8 req=0
vreq req 0 {req*5}
iibias vdda_bias ibias 1u
vvref vref 0 1.6
xbias vdda_bias 0 ibias iota isink isource itrim icomp itimer bucbal_bias
rl1 vdda_bias iota 1meg
rl2 vdda_bias isink 1meg
rl3 vdda_bias isource 1meg
rl4 vdda_bias itrim 1meg
rl5 vdda_bias icomp 1meg
xmonitor vdda_mon 0 vddl vref expired_b force bucbal_supply_monitor
xtimeout vdda_tim 0 vref itimer req expired_b bucbal_timeout
.control
op
print -i(vmon) -i(vtim) v(force) v(expired_b) v(xmonitor.level) v(xtimeout.ramp)
alter vvddl dc=1.0
op
print -i(vmon) -i(vtim) v(force)
alter vvddl dc=1.8
alter vreq dc=5
op
print -i(vmon) -i(vtim) v(force) v(expired_b)
.endc
.end
