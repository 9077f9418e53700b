package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches logic summary.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# TRIM BENCH LOGS
test trim-count {one FAIL among three cases} -body {
    set result [trim_log [case_text logic_trim_one_fail.log]]
    list [dict get $result failures] [dict get $result cases] [llength [dict get $result lines]]
} -result {1 {nominal code_0 en_drop} 3}

test trim-no-summary {a log without failures = N is refused} -body {
    trim_log [case_text logic_trim_no_summary.log]
} -returnCodes error -match glob -result {no summary line*}

test trim-garbled {a summary that is not a count is refused} -body {
    trim_log [case_text logic_trim_garbled.log]
} -returnCodes error -match glob -result {garbled summary*}

test trim-miscount {a summary that disagrees with the FAIL lines is refused} -body {
    trim_log [case_text logic_trim_miscount.log]
} -returnCodes error -match glob -result {summary says 0 failures, the cases show 1}

test trim-no-verdict {a case that printed neither PASS nor FAIL is refused} -body {
    trim_log [case_text logic_trim_no_verdict.log]
} -returnCodes error -result {case code_0 printed neither PASS nor FAIL}

test trim-empty {an empty log is refused} -body {
    trim_log ""
} -returnCodes error -result {no case was announced}

# ONE RUN A CASE
test runs-count {a passing and a failing run, summed} -body {
    set result [trim_runs [list [case_text logic_run_1.log] [case_text logic_run_2.log]]]
    list [dict get $result failures] [dict get $result cases]
} -result {1 {nominal slow_board}}

test runs-order {runs out of order are refused} -body {
    trim_runs [list [case_text logic_run_2.log] [case_text logic_run_1.log]]
} -returnCodes error -result {run 2 where run 1 was due}

test runs-short {a missing run is refused} -body {
    trim_runs [list [case_text logic_run_1.log]]
} -returnCodes error -result {1 of 2 runs}

test runs-no-position {a run without its position is refused} -body {
    trim_runs [list [case_text logic_trim_one_fail.log]]
} -returnCodes error -result {no single line 'run K of N'}

# RESET TEST LOGS
test reset-count {three unknown outputs over three cases} -body {
    set result [reset_log [case_text logic_reset_three.log]]
    list [dict get $result unknown] [llength [dict get $result lines]]
} -result {3 3}

test reset-no-summary {a log without reset_unknown_outputs = N is refused} -body {
    reset_log [case_text logic_reset_no_summary.log]
} -returnCodes error -match glob -result {no summary line*}

test reset-garbled {a summary that is not a count is refused} -body {
    reset_log [case_text logic_reset_garbled.log]
} -returnCodes error -match glob -result {garbled summary*}

test reset-unreached {a state the test could not reach stops the log} -body {
    reset_log [case_text logic_reset_unreached.log]
} -returnCodes error -match glob -result {simulator message: FATAL*}

# RUNNER
# A folder with empty sources stands in for the project, so the runner gets as far as
# its tools. true as the compiler leaves no binary, which vvp must then refuse.
proc run_with_compiler {compiler} {
    set project [makeDirectory logic_project]
    foreach path {rtl/trim_ctrl.sv model/ambro_model.sv benches/logic/trim_tb.sv benches/logic/reset_tb.sv} {
        file mkdir [file join $project [file dirname $path]]
        close [open [file join $project $path] w]
    }
    set start [pwd]
    cd $project
    set status [catch {
        exec env IVERILOG=$compiler tclsh [file join $::root benches logic run.tcl] out 2>@1
    } output]
    cd $start
    removeDirectory logic_project
    return [list $status $output]
}

test run-no-compiler {a compiler that fails stops the run} -body {
    lassign [run_with_compiler false] status output
    list $status [string match {*iverilog failed on trim_0*} $output]
} -result {1 1}

test run-no-simulation {a simulation that fails stops the run} -body {
    lassign [run_with_compiler true] status output
    list $status [string match {*vvp failed on trim_0*} $output]
} -result {1 1}

cleanupTests
