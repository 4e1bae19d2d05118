Bucbal trim DAC start-up: full-scale add and remove currents after a VDDA ramp
* VDDA rises from 0 in {ramp} after 1 us with IBIAS already flowing. The magnitude bits are high
* from the start and follow VDDA; ADD is on first and REMOVE after it, and each current into SNK
* (held at VREF) is read once the ramp is well over. A cascode bias that failed to start reads near 0.
.include circuit/bucbal_bias.spice
.include circuit/bucbal_trim_dac.spice

.param ramp=1u
.param t_on={1u+ramp} t_add={t_on+100u} t_remove={t_on+110u} t_read={t_on+210u}
vvdda vdda 0 pwl(0 0 1u 0 {t_on} {vdd})
iibias vdda ibias 1u
ribias vdda ibias 1g
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
rstack vdda istack 1meg
rota vdda iota 1meg
rsinkbias vdda isink 1meg
rsource vdda isource 1meg
rcomp vdda icomp 1meg
vsnk snk 0 1.6

* magnitude 15, ADD until t_add and REMOVE from t_remove, through 200 ohm
rmag0 vdda mag0 200
rmag1 vdda mag1 200
rmag2 vdda mag2 200
rmag3 vdda mag3 200
rmag0_b mag0_b 0 200
rmag1_b mag1_b 0 200
rmag2_b mag2_b 0 200
rmag3_b mag3_b 0 200
vadd add_drive 0 pwl(0 0 1u 0 {t_on} {vdd} {t_add} {vdd} {t_add+2n} 0)
radd add_drive add 200
vadd_b add_b_drive 0 pwl(0 0 {t_add} 0 {t_add+2n} {vdd})
radd_b add_b_drive add_b 200
vremove remove_drive 0 pwl(0 0 {t_remove} 0 {t_remove+2n} {vdd})
rremove remove_drive remove 200
vremove_b remove_b_drive 0 pwl(0 0 1u 0 {t_on} {vdd} {t_remove} {vdd} {t_remove+2n} 0)
rremove_b remove_b_drive remove_b 200
xtrim vdda 0 itrim snk mag0 mag1 mag2 mag3 mag0_b mag1_b mag2_b mag3_b add add_b remove remove_b bucbal_trim_dac

.csparam t_add_read={t_add-1u} t_remove_read={t_read} t_stop={t_read+1u}

.control
set num_threads=1
tran 10n $&t_stop 0 2u
meas tran add_a find i(vsnk) at=$&t_add_read
meas tran remove_a find i(vsnk) at=$&t_remove_read
let add_na = -add_a*1e9
let remove_na = remove_a*1e9
print add_na remove_na
.endc
.end
