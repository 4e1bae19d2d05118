# Final timing of the routed logic at each flow corner

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# The flow extracts one SPEF with the platform's nominal rules, and it serves both corners.
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(BUCBAL_SDC)

set worst_setup {}
set worst_hold {}
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]

  # An endpoint-free corner reports an infinite slack, which must never pass as a figure.
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "corner $corner has no timed paths"
  }

  set lib [file rootname [file tail [lindex $::env([string toupper $corner]_LIB_FILES) 0]]]
  regsub {^sky130_fd_sc_hd__} $lib {} lib
  puts [format "corner %s (%s): setup %.3f ns, hold %.3f ns" $corner $lib $setup $hold]

  if {$worst_setup eq "" || $setup < $worst_setup} { set worst_setup $setup }
  if {$worst_hold eq "" || $hold < $worst_hold} { set worst_hold $hold }
}

puts [format "setup_slack_ns = %.3f" $worst_setup]
puts [format "hold_slack_ns = %.3f" $worst_hold]
