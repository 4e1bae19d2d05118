Bucbal model block run: leakage of the held gate
* The core holds: OTA on with SNK a little above VREF, so its output rails as in a pulse's hold, the
* sample switch open and the sink on. HOLD is driven at its sampled level, and the current that its
* source gives is what drains the hold capacitor.
.param v_hold=1.75 v_snk_gap=1.65

vvdda vdda 0 {vdd}
iibias vdda ibias 1u
ribias vdda ibias 1g
vvref vref 0 1.6
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias
rsource vdda isource 1meg
rtrim vdda itrim 1meg
rcomp vdda icomp 1meg
rstack vdda istack 1meg
rtimer vdda itimer 1meg

vhold hold 0 {v_hold}
vsnk snk 0 {v_snk_gap}
vhigh high 0 {vdd}
xcore vdda 0 vref snk snk hold iota isink high 0 0 high high 0 bucbal_core

* The simulator's default 1 pS across each junction would pass for leakage on HOLD.
.options gmin=1e-15

.control
set num_threads=1
set numdgt=10
option reltol=1e-6 abstol=1e-16
op
echo "model_leak i_hold $&i(vhold)"
.endc
.end
