# ==============================================================================
# slack.tcl  Worst slack of the routed block at each library corner
# ==============================================================================
# One corner is loaded at a time, with the extracted parasitics and the SDC
# and its derate, and the worst setup and hold slack are printed in ns.

set results $::env(RESULTS_DIR)
set corner  $::env(STA_CORNER)

foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db   $results/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "slack $corner setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "slack $corner hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
