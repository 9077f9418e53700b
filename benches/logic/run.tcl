source [file join [file dirname [file normalize [info script]]] summary.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# WORKING FOLDER
if {[llength $argv] > 0} {
    set out [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out build/logic
}
file mkdir $out

set iverilog iverilog
if {[info exists env(IVERILOG)] && $env(IVERILOG) ne ""} { set iverilog $env(IVERILOG) }

set controller rtl/trim_ctrl.sv
set model model/ambro_model.sv
set bench benches/logic/trim_tb.sv
set reset benches/logic/reset_tb.sv
foreach source [list $controller $model $bench $reset] {
    if {![file readable $source]} { fail "missing $source" }
}

# BUILD AND RUN
proc build {out name args} {
    set binary [file join $out $name.vvp]
    set log [file join $out $name.build.log]
    file delete $binary
    if {[catch {exec $::iverilog -g2012 -o $binary {*}$args >& $log}]} {
        fail "iverilog failed on $name, see $log"
    }
}

proc simulate {out name} {
    set log [file join $out $name.log]
    set start [clock milliseconds]
    if {[catch {exec vvp -n [file join $out $name.vvp] >& $log}]} {
        fail "vvp failed on $name, see $log"
    }
    puts [format "%s: %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# TRIM BENCH
# The first run gives the count of cases.
set texts {}
set total 1
for {set index 0} {$index < $total} {incr index} {
    set name trim_$index
    build $out $name -Ptrim_tb.CASE=$index $bench $model $controller
    set text [simulate $out $name]
    if {$index == 0 && [catch {lindex [run_position $text] 1} total]} {
        fail "$name: $total"
    }
    lappend texts $text
}
if {[catch {trim_runs $texts} trim]} {
    fail "trim bench: $trim"
}

# RESET TEST
build $out reset $reset $controller
if {[catch {reset_log [simulate $out reset]} result]} {
    fail "reset test: $result"
}

foreach line [dict get $trim lines] { puts $line }
foreach line [dict get $result lines] { puts $line }
puts "failures = [dict get $trim failures]"
puts "reset_unknown_outputs = [dict get $result unknown]"
