Bucbal trim DAC: DC sweep over its 31 corrections
* SNK is held at VREF (1.6 V), where the phase-2 stack keeps it, and ITRIM comes from the bias block.
* Each correction from -15 to +15 is one operating point, positive codes adding sink current.
* step_max_pc and step_min_pc are the largest and smallest change between adjacent codes, signed so
* that a negative step_min_pc shows a non-monotonic code, and taken as charge over a 32 us phase.
* zero_na is the current into SNK with ADD and REMOVE low and every magnitude bit high.
.include circuit/bucbal_bias.spice
.include circuit/bucbal_trim_dac.spice

.param vsink=1.6

* supplies and bias, the other bias outputs loaded by 1 Mohm to VDDA
vvdda vdda 0 {vdd}
iibias vdda ibias 1u
ribias vdda ibias 1g
rsource vdda isource 1meg
rota vdda iota 1meg
rsinkbias vdda isink 1meg
rcomp vdda icomp 1meg
rstack vdda istack 1meg
rtimer vdda itimer 1meg
xbias vdda 0 ibias iota isink isource itrim icomp istack itimer bucbal_bias

* SNK at its phase-2 level
vsnk snk 0 {vsink}

* controls, changed by the sweep below
vmag0 mag0 0 0
vmag1 mag1 0 0
vmag2 mag2 0 0
vmag3 mag3 0 0
vmagb0 mag0_b 0 {vdd}
vmagb1 mag1_b 0 {vdd}
vmagb2 mag2_b 0 {vdd}
vmagb3 mag3_b 0 {vdd}
vadd add 0 0
vaddb add_b 0 {vdd}
vremove remove 0 0
vremoveb remove_b 0 {vdd}

xtrim vdda 0 itrim snk mag0 mag1 mag2 mag3 mag0_b mag1_b mag2_b mag3_b add add_b remove remove_b bucbal_trim_dac

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15
op
let high = v(vdda)

* both halves off, magnitude at 15
alter vmag0 dc = high
alter vmag1 dc = high
alter vmag2 dc = high
alter vmag3 dc = high
alter vmagb0 dc = 0
alter vmagb1 dc = 0
alter vmagb2 dc = 0
alter vmagb3 dc = 0
op
let zero = -i(vsnk)*1e9
set zero_value = "$&zero"

* sweep the corrections, keeping each current in a list because every op starts a new plot
set currents = ( )
foreach code -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = v(vdda)
  let code = $code
  let magnitude = abs(code)
  let b0 = magnitude - 2*floor(magnitude/2)
  let b1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let b2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let b3 = floor(magnitude/8)
  let on_add = code gt 0
  let on_remove = code lt 0
  alter vmag0 dc = b0*high
  alter vmag1 dc = b1*high
  alter vmag2 dc = b2*high
  alter vmag3 dc = b3*high
  alter vmagb0 dc = (1-b0)*high
  alter vmagb1 dc = (1-b1)*high
  alter vmagb2 dc = (1-b2)*high
  alter vmagb3 dc = (1-b3)*high
  alter vadd dc = on_add*high
  alter vaddb dc = (1-on_add)*high
  alter vremove dc = on_remove*high
  alter vremoveb dc = (1-on_remove)*high
  op
  let drawn = -i(vsnk)
  set currents = ( $currents "$&drawn" )
end

* adjacent steps as charge over 32 us
let current = vector(31)
let index = 0
foreach value $currents
  let current[index] = $value
  let index = index + 1
end
let step = (current[1,30] - current[0,29])*32e-6*1e12
let step_max_pc = vecmax(abs(step))
let step_min_pc = vecmin(step)
let zero_na = $zero_value
let full_add_na = current[30]*1e9
let full_remove_na = current[0]*1e9
print step_max_pc step_min_pc zero_na full_add_na full_remove_na
print current step
.endc
.end
