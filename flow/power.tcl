# Power of the routed logic at typical, from the switching of a gate-level run

read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(BUCBAL_SDC)

read_vcd -scope activity_tb/dut $::env(BUCBAL_VCD)
report_activity_annotation
report_power -digits 6
