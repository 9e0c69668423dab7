# ---------------------------------------------------------------------------
# figures.tcl  Routing violations and slack of the routed block
# ---------------------------------------------------------------------------

package require json

set figures_file $::env(REPORTS_DIR)/figures.txt
file delete -force $figures_file

# Detailed routing
set route_metrics $::env(LOG_DIR)/5_2_route.json
if { ![file exists $route_metrics] } {
  error "no routing metrics in $route_metrics"
}
set channel [open $route_metrics]
set metrics [json::json2dict [read $channel]]
close $channel
if { ![dict exists $metrics detailedroute__route__drc_errors] } {
  error "no violation count in $route_metrics"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if { ![string is integer -strict $violations] } {
  error "violation count '$violations' is not a number"
}

# Final database at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# An unclocked register or a port without a delay would drop out of the
# worst slack, so every check_setup warning stops the run.
if { ![check_setup -verbose] } {
  error "timing constraints incomplete"
}

foreach corner $::env(CORNERS) {
  puts [format "%-5s setup %.3f ns  hold %.3f ns" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
set setup_slack [worst_slack -max]
set hold_slack  [worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "slack '$slack' has no timed path behind it"
  }
}

set channel [open $figures_file w]
puts $channel "violations = $violations"
puts $channel [format "setup_slack_ns = %.3f" $setup_slack]
puts $channel [format "hold_slack_ns = %.3f" $hold_slack]
close $channel
