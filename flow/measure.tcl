foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_SETUP_REPORT FLOW_HOLD_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "measure: $name is not set"
        exit 1
    }
}

# DESIGN
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
# The worst path of every group, so recovery and removal count as well.
foreach {path type} [list $::env(FLOW_SETUP_REPORT) max $::env(FLOW_HOLD_REPORT) min] {
    sta::redirect_file_begin $path
    report_units
    report_checks -path_delay $type -group_path_count 1 -digits 4
    sta::redirect_file_end
}
