set corner $::env(CAL_CORNER)
set results $::env(CAL_RESULTS)

# ROUTED DESIGN
foreach library $::env(CAL_LIBERTY) {
    read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# CONSTRAINTS
# The SDC's set_load comes after the parasitics, and OpenSTA times a later load wrongly until the
# SPEF is read again.
set ::sta_preset_clear_arcs_enabled 1
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC)
read_spef $results/6_final.spef

# CHECKS
check_setup -verbose > $::env(CAL_REPORT).setup
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} > $::env(CAL_REPORT)
report_clock_latency -include_internal_latency >> $::env(CAL_REPORT)

# FIGURES
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "$corner setup_slack_ns = [format %.4f $setup]"
puts "$corner hold_slack_ns = [format %.4f $hold]"

# SIZE
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] in {CORE CORE_ANTENNACELL}} {
        incr cells
    }
}
lassign [ord::get_die_area] left bottom right top
puts "$corner cells = $cells"
puts "$corner die_um = [format {%.2f x %.2f} [expr {$right - $left}] [expr {$top - $bottom}]]"
