source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK AT EACH CORNER
# A corner with no constrained path gives an infinite slack, which must not pass.
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    report_checks -corner $corner -path_delay min_max -format end
    puts "$corner corner: setup slack [format %.3f $setup] ns, hold slack [format %.3f $hold] ns"
    puts "setup_slack_ns = [format %.3f $setup]"
    puts "hold_slack_ns = [format %.3f $hold]"
}

# VIOLATIONS
# The detailed router writes one "violation type" line for each violation left.
set report [open $::env(REPORTS_DIR)/5_route_drc.rpt]
set routing [regexp -all -line {^\s*violation type:} [read $report]]
close $report
set antenna [check_antennas]
set drc $::env(DRC_COUNT)
puts "routing $routing, antenna $antenna, KLayout DRC $drc"
puts "violations = [expr {$routing + $antenna + $drc}]"
