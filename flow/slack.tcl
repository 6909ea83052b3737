# ============================================================================
#  slack.tcl               routed violations and slack at both corners
# ============================================================================
# Run by the platform's make through its run target, so every ORFS variable
# is in the environment.

proc fail {message} {
    puts stderr "slack.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
#  Routed design
# ----------------------------------------------------------------------------

set odb $::env(RESULTS_DIR)/5_route.odb
if {![file exists $odb]} {
    fail "no routed design $odb"
}

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $library
}
read_db $odb
read_sdc $::env(LASQUAD_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
#  Violations
# ----------------------------------------------------------------------------
# Detailed route writes one "violation type" entry for each DRC marker left
# after its last iteration. check_antennas counts the nets that break the
# antenna rule after the flow's own repair.

set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $drc_report]} {
    fail "no detailed route DRC report $drc_report"
}
set handle [open $drc_report]
set drc_markers [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle

set antenna_nets [check_antennas]
if {![string is integer -strict $antenna_nets]} {
    fail "check_antennas gave '$antenna_nets'"
}

if {![design_is_routed]} {
    fail "the design has unrouted nets"
}

# ----------------------------------------------------------------------------
#  Parasitics
# ----------------------------------------------------------------------------
# The platform has one set of extraction rules, which serves both corners.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/lasquad_ctrl.spef
read_spef $::env(RESULTS_DIR)/lasquad_ctrl.spef

# ----------------------------------------------------------------------------
#  Slack
# ----------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -digits 3 -corner slow
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -digits 3 -corner fast

puts "drc markers after detailed route: $drc_markers"
puts "nets with antenna violations: $antenna_nets"
puts "violations = [expr {$drc_markers + $antenna_nets}]"
foreach corner {slow fast} {
    set setup [worst_slack -max -corner $corner]
    set hold  [worst_slack -min -corner $corner]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no constrained path at the $corner corner"
    }
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}
