# ============================================================================
# report.tcl
# Slack per corner and antenna count of the routed block
# ============================================================================

set results $::env(RESULTS_DIR)
set figures [open $::env(FIGURES_FILE) w]

# ----------------------------------------------------------------------------
# Load the routed block at both corners
# ----------------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)

# One extracted set of parasitics serves both corners
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Constraint check
# ----------------------------------------------------------------------------

# rst_n has no input delay on purpose, so that check is left out
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
    -loops -generated_clocks > $::env(CONSTRAINTS_FILE)

# ----------------------------------------------------------------------------
# Slack with the derates of the constraints
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    puts $figures [format "setup_slack %s %.4f" $corner [sta::worst_slack -scene $corner -max]]
    puts $figures [format "hold_slack %s %.4f"  $corner [sta::worst_slack -scene $corner -min]]
    report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock
    report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock
}

report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Antenna rule on the final routing
# ----------------------------------------------------------------------------

puts $figures "antenna_nets [check_antennas]"
close $figures
