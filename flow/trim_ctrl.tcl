set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir reports.tcl]

proc fail {message} {
    puts stderr "trim_ctrl flow: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# WORK FOLDER
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [env_or SIGNOFF_DIR ""] ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh flow/trim_ctrl.tcl FOLDER (or SIGNOFF_DIR set)"
}
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}

set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set cores [env_or NUM_CORES 2]
set liberty [file join [env_or PDK_ROOT /opt/pdk] ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set slow_lib [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach path [list $flow_home/Makefile $slow_lib $fast_lib] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

# FLOW CONFIGURATION
set settings {}
proc setting {name value} {
    lappend ::settings "export $name = $value"
}

setting DESIGN_NAME trim_ctrl
setting DESIGN_NICKNAME trim_ctrl
setting PLATFORM ihp-sg13g2
setting VERILOG_FILES $root/rtl/trim_ctrl.sv
setting SDC_FILE $flow_dir/trim_ctrl.sdc
setting SYNTH_HDL_FRONTEND slang
setting CORE_UTILIZATION 40
setting PLACE_DENSITY 0.6
setting OR_SEED 1

# Repair at both corners, not at the typical one alone
setting CORNERS "slow fast"
setting SLOW_LIB_FILES $slow_lib
setting FAST_LIB_FILES $fast_lib
setting HOLD_SLACK_MARGIN 0.1

# Liberty's fanout limit of 8 binds the clock tree as well
setting CTS_CLUSTER_SIZE 8
setting CTS_BUF_DISTANCE 100

setting MAKE_TRACKS $flow_dir/tracks.tcl
setting FASTROUTE_TCL $flow_dir/fastroute.tcl

# No decap cells in the fill, as signoff's closing notes advise for this kit
setting FILL_CELLS "sg13g2_fill_1 sg13g2_fill_2"

set config [file join $work config.mk]
set channel [open $config w]
puts $channel [join $settings \n]
close $channel

# STOCK FLOW
set log [file join $work flow.log]
set status [catch {
    exec make -f $flow_home/Makefile DESIGN_CONFIG=$config WORK_HOME=$work \
        NUM_CORES=$cores >& $log
}]
if {$status} {
    fail "the stock flow failed, see $log"
}

# MEASUREMENTS
set results [file join $work results ihp-sg13g2 trim_ctrl base]
set metrics [file join $work logs ihp-sg13g2 trim_ctrl base 5_2_route.json]
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

set figures {}
if {[catch {read_route_violations $metrics} value]} {
    fail $value
}
lappend figures route_violations $value

# One openroad session a corner, so that the generated clock's latency does
# not mix the slow and fast libraries.
foreach {corner lib} [list slow $slow_lib fast $fast_lib] {
    set setup_report [file join $work sta_${corner}_setup.rpt]
    set hold_report [file join $work sta_${corner}_hold.rpt]
    file delete $setup_report $hold_report
    set env(FLOW_LIBERTY) $lib
    set env(FLOW_ODB) $odb
    set env(FLOW_SDC) [file join $flow_dir trim_ctrl.sdc]
    set env(FLOW_SPEF) $spef
    set env(FLOW_SETUP_REPORT) $setup_report
    set env(FLOW_HOLD_REPORT) $hold_report
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit [file join $flow_dir measure.tcl] >& $sta_log}]} {
        fail "openroad failed at the $corner corner, see $sta_log"
    }
    foreach {name report type} [list setup $setup_report max hold $hold_report min] {
        if {[catch {read_worst_slack $report $type} value]} {
            fail $value
        }
        lappend figures ${name}_slack_${corner}_ns $value
    }
}

# FIGURES
foreach {name value} $figures {
    puts "$name = $value"
}
