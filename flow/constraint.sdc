# bucbal_logic: one 250 kHz clock

source /opt/signoff/sdc.tcl

set period 4000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set requests [get_ports {rst_n trig cal trim_load forced}]
set static_inputs [get_ports {amp[*] trim[*]}]
set comparator [get_ports comparator]
set outputs [all_outputs]

# Electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_max_transition 1.5 [current_design]

# Port budgets
set outside [at_mean_arrival clk]

# COMPARATOR is read on the rising edge after the strobe, which rises on the falling edge. The
# budget allows the comparator 1 us to settle after the strobe.
set_input_delay -max [expr {0.75 * $period}] {*}$outside $comparator
set_input_delay -min 0.0 {*}$outside $comparator

set_output_delay -max [expr {0.25 * $period}] {*}$outside $outputs
set_output_delay -min 0.0 {*}$outside $outputs

# Asynchronous inputs
# RST_N, TRIG, CAL, TRIM_LOAD and FORCED change at any time and meet synchronisers or the force
# catcher's set pin. AMP and TRIM are quasi-static and are read only once TRIG or TRIM_LOAD has come
# through its synchroniser. Each keeps a 20 ns bound, far below one period, and no hold check.
set_input_delay 0.0 {*}$outside [concat $requests $static_inputs]
set_max_delay 20.0 -ignore_clock_latency -from [concat $requests $static_inputs]
set_false_path -hold -from [concat $requests $static_inputs]
