package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set driver [file normalize [file join $here .. flow trim_ctrl.tcl]]
source [file normalize [file join $here .. flow reports.tcl]]

proc case {name} { file join $::cases $name }

# ROUTE VIOLATIONS
test flow-route-1 {count after the last iteration, not an earlier one} -body {
    read_route_violations [case flow_route.json]
} -result 3

test flow-route-2 {metrics without the final count fail} -body {
    read_route_violations [case flow_route_no_total.json]
} -returnCodes error -match glob -result {no detailedroute__route__drc_errors in *}

test flow-route-3 {a negative count fails} -body {
    read_route_violations [case flow_route_garbled.json]
} -returnCodes error -match glob -result {*not a count}

test flow-route-4 {a missing metrics file fails} -body {
    read_route_violations [case flow_route_missing.json]
} -returnCodes error -match glob -result {missing report *}

# WORST SLACK
test flow-slack-1 {setup, worse path second} -body {
    read_worst_slack [case flow_setup.rpt] max
} -result 149.1588

test flow-slack-2 {setup, worse path first} -body {
    read_worst_slack [case flow_setup_reversed.rpt] max
} -result 149.1588

test flow-slack-3 {hold, violated path second} -body {
    read_worst_slack [case flow_hold_violated.rpt] min
} -result -0.1330

test flow-slack-4 {hold, violated path first} -body {
    read_worst_slack [case flow_hold_violated_reversed.rpt] min
} -result -0.1330

test flow-slack-5 {hold, one path} -body {
    read_worst_slack [case flow_hold.rpt] min
} -result 0.1589

test flow-slack-6 {a setup report read as hold fails} -body {
    read_worst_slack [case flow_setup.rpt] min
} -returnCodes error -match glob -result {*holds a max path where min paths were expected}

test flow-slack-7 {a garbled number fails} -body {
    read_worst_slack [case flow_hold_garbled.rpt] min
} -returnCodes error -match glob -result {garbled slack line *}

test flow-slack-8 {a negative slack marked MET fails} -body {
    read_worst_slack [case flow_hold_sign.rpt] min
} -returnCodes error -match glob -result {slack -0.1589 * is marked MET}

test flow-slack-9 {a report with no path fails} -body {
    read_worst_slack [case flow_no_paths.rpt] max
} -returnCodes error -match glob -result {no constrained path in *}

test flow-slack-10 {a report without its time unit fails} -body {
    read_worst_slack [case flow_hold_no_units.rpt] min
} -returnCodes error -match glob -result {no time unit *}

test flow-slack-11 {a missing report fails} -body {
    read_worst_slack [case flow_hold_missing.rpt] min
} -returnCodes error -match glob -result {missing report *}

# FAILED FLOW
# Stand-in flow homes: one whose make fails, one whose make writes nothing.
# Both print a figure-like line that must stay in the flow's log.
proc run_driver {flow_home} {
    set work [makeDirectory flow_work]
    set errors [file join $work stderr.txt]
    set status [catch {
        exec env FLOW_HOME=$flow_home tclsh $::driver $work 2> $errors
    } output]
    set channel [open $errors r]
    append output \n [read $channel]
    close $channel
    removeDirectory flow_work
    list $status $output
}

test flow-driver-1 {a failed flow exits non-zero with no figure} -body {
    lassign [run_driver [case flow_home_fails]] status output
    list $status [regexp -line {^\S+ = } $output] [string match "*stock flow failed*" $output]
} -result {1 0 1}

test flow-driver-2 {a flow that leaves no design exits non-zero with no figure} -body {
    lassign [run_driver [case flow_home_empty]] status output
    list $status [regexp -line {^\S+ = } $output] [string match "*missing *6_final.odb*" $output]
} -result {1 0 1}

test flow-driver-3 {a missing flow exits non-zero with no figure} -body {
    lassign [run_driver [case nokit_flow]] status output
    list $status [regexp -line {^\S+ = } $output] [string match "*missing *Makefile*" $output]
} -result {1 0 1}

cleanupTests
