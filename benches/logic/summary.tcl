# LOG READERS

proc read_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line ne ""} { lappend lines $line }
    }
    return $lines
}

proc check_messages {line} {
    if {[regexp {^(FATAL|ERROR|Error|error)} $line]} {
        error "simulator message: $line"
    }
}

# TRIM BENCH
# Every case announces itself with "case NAME" before it runs and ends with exactly one
# "PASS NAME: ..." or "FAIL NAME: ..." line. The bench's own count must agree with the FAIL lines.
proc trim_log {text} {
    set cases {}
    set verdicts [dict create]
    set shown {}
    set summary {}
    foreach line [read_lines $text] {
        check_messages $line
        if {[regexp {^case (\S+)$} $line -> name]} {
            if {$name in $cases} { error "case $name announced twice" }
            lappend cases $name
        } elseif {[regexp {^(PASS|FAIL) ([^:\s]+): } $line -> verdict name]} {
            if {$name ni $cases} { error "verdict for case $name, which was not announced" }
            if {[dict exists $verdicts $name]} { error "two verdicts for case $name" }
            dict set verdicts $name $verdict
            lappend shown $line
        } elseif {[string match failures* $line]} {
            if {![regexp {^failures = (\d+)$} $line -> count]} { error "garbled summary: $line" }
            if {$summary ne ""} { error "two summary lines" }
            set summary $count
        } elseif {[regexp {^(PASS|FAIL|case)\M} $line]} {
            error "garbled case line: $line"
        }
    }

    if {[llength $cases] == 0} { error "no case was announced" }
    foreach name $cases {
        if {![dict exists $verdicts $name]} { error "case $name printed neither PASS nor FAIL" }
    }
    if {$summary eq ""} { error "no summary line (failures = N)" }
    set failed 0
    dict for {name verdict} $verdicts {
        if {$verdict eq "FAIL"} { incr failed }
    }
    if {$summary != $failed} { error "summary says $summary failures, the cases show $failed" }
    return [dict create failures $summary cases $cases lines $shown]
}

# ONE RUN A CASE
# Each run of the trim bench prints "run K of N" and one case. The runs must be 1 to N in
# order, and no case may appear twice.
proc run_position {text} {
    set found [regexp -all -inline -line {^run (\d+) of (\d+)$} $text]
    if {[llength $found] != 3} { error "no single line 'run K of N'" }
    lassign $found -> index total
    if {$index < 1 || $index > $total} { error "garbled position: run $index of $total" }
    return [list $index $total]
}

proc trim_runs {texts} {
    if {[llength $texts] == 0} { error "no run of the trim bench" }
    set failures 0
    set names {}
    set shown {}
    set expected 1
    set total {}
    foreach text $texts {
        lassign [run_position $text] index count
        if {$total eq ""} { set total $count }
        if {$count != $total} { error "run $index says $count cases, the first said $total" }
        if {$index != $expected} { error "run $index where run $expected was due" }
        incr expected
        set result [trim_log $text]
        foreach name [dict get $result cases] {
            if {$name in $names} { error "case $name ran twice" }
            lappend names $name
        }
        lappend shown {*}[dict get $result lines]
        incr failures [dict get $result failures]
    }
    if {$expected - 1 != $total} { error "[expr {$expected - 1}] of $total runs" }
    return [dict create failures $failures cases $names lines $shown]
}

# RESET TEST
# One line "reset NAME: N unknown (...)" a case, then the total of the cases.
proc reset_log {text} {
    set shown {}
    set sum 0
    set summary {}
    foreach line [read_lines $text] {
        check_messages $line
        if {[regexp {^reset (.+): (\d+) unknown } $line -> name count]} {
            incr sum $count
            lappend shown $line
        } elseif {[string match reset_unknown_outputs* $line]} {
            if {![regexp {^reset_unknown_outputs = (\d+)$} $line -> count]} {
                error "garbled summary: $line"
            }
            if {$summary ne ""} { error "two summary lines" }
            set summary $count
        } elseif {[string match {reset *} $line]} {
            error "garbled case line: $line"
        }
    }

    if {[llength $shown] == 0} { error "no reset case was reported" }
    if {$summary eq ""} { error "no summary line (reset_unknown_outputs = N)" }
    if {$summary != $sum} { error "summary says $summary unknown outputs, the cases add up to $sum" }
    return [dict create unknown $summary lines $shown]
}
