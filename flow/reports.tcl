proc read_text {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}
}

# ROUTE VIOLATIONS
# The detailed router's metrics file holds the count after its last iteration.
proc read_route_violations {path} {
    set text [read_text $path]
    set key detailedroute__route__drc_errors
    set found [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)" $text]
    if {[llength $found] == 0} {
        error "no $key in $path"
    }
    if {[llength $found] != 2} {
        error "$key appears more than once in $path"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "$key in $path is '$value', not a count"
    }
    return [scan $value %d]
}

# WORST SLACK
# A report of report_checks with report_units ahead of it. type is max for
# setup or min for hold. Every path must be of that type, and its slack sign
# must agree with MET or VIOLATED.
proc read_worst_slack {path type} {
    set text [read_text $path]
    if {![regexp -line {^\s*time\s+1ns\s*$} $text]} {
        error "no time unit of 1ns in $path"
    }
    if {[regexp {No paths found} $text]} {
        error "no constrained path in $path"
    }

    set types [regexp -all -inline -line {^\s*Path Type:\s*(\S+)\s*$} $text]
    set worst {}
    set count 0
    foreach line [split $text \n] {
        if {![string match "*slack (*" $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]
                || ![is_number $value]} {
            error "garbled slack line in $path: [string trim $line]"
        }
        if {($verdict eq "MET") != ($value >= 0.0)} {
            error "slack $value in $path is marked $verdict"
        }
        incr count
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }

    if {$count == 0} {
        error "no slack line in $path"
    }
    if {[llength $types] != 2 * $count} {
        error "$path has [expr {[llength $types] / 2}] path types for $count slack lines"
    }
    foreach {line found} $types {
        if {$found ne $type} {
            error "$path holds a $found path where $type paths were expected"
        }
    }
    return $worst
}
