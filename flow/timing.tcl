# ============================================================================
# timing.tcl   routed elbrx_logic timed at one corner
# ============================================================================
# Run by ORFS's make run, so the flow's variables are in the environment.
# ELBRX_CORNER is slow or fast. Only that corner's libraries are loaded, so
# the simulated delays of one corner are never timed against the other's.
set corner  $::env(ELBRX_CORNER)
set results $::env(RESULTS_DIR)

# ---- design and parasitics
read_db $results/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
if {![file exists $results/6_final.spef]} {
    error "no extracted parasitics in $results/6_final.spef"
}
read_spef $results/6_final.spef
read_sdc $::env(ELBRX_SDC)
set_propagated_clock [all_clocks]

# ---- constraints as timed
write_sdc -no_timestamp $::env(ELBRX_REPORTS)/timing_$corner.sdc

# ---- checks
puts "unconstrained:"
check_setup -verbose -unconstrained_endpoints
report_checks -path_delay max -group_path_count 3 -digits 2 > $::env(ELBRX_REPORTS)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 3 -digits 2 > $::env(ELBRX_REPORTS)/hold_$corner.rpt

# ---- figures
# OpenSTA's slack is in seconds. The fanout count needs the checker that
# report_check_types sets up, and crashes without it.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(ELBRX_REPORTS)/checks_$corner.rpt
puts "figure setup_slack_ps [expr {1e12 * [sta::worst_slack_cmd max]}]"
puts "figure hold_slack_ps [expr {1e12 * [sta::worst_slack_cmd min]}]"
puts "figure setup_violations [sta::endpoint_violation_count max]"
puts "figure hold_violations [sta::endpoint_violation_count min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
report_power
report_design_area
