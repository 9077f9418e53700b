# Measurements of the model bench: block-run outputs to model parameters, and
# the excursions of a load step. Every proc fails with an error rather than
# return a figure it could not read.

# READING

proc number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Columns of a wrdata file, as a list of rows of numbers.
proc read_rows {path {columns 2}} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set text [read_file $path]
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            error "$path: '$line' does not have $columns columns"
        }
        lappend rows [lmap field $line {number $field $path}]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Fields after the key on every log line that starts with it.
proc echoed {log key count} {
    set found {}
    foreach line [split $log \n] {
        if {[lindex $line 0] ne $key} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $count} {
            error "'$line' does not have $count values after $key"
        }
        lappend found [lmap field $fields {number $field $key}]
    }
    if {![llength $found]} {
        error "no '$key' line in the log"
    }
    return $found
}

# TABLES

proc check_even {xs what} {
    set spacing [expr {[lindex $xs 1] - [lindex $xs 0]}]
    if {$spacing <= 0} {
        error "$what does not rise"
    }
    set first [lindex $xs 0]
    set k 0
    foreach x $xs {
        if {abs($x - $first - $k * $spacing) > 1e-3 * $spacing} {
            error "$what is not evenly spaced at point $k"
        }
        incr k
    }
}

# Rows of (x, current) with the current's sign made positive where it flows.
proc current_table {rows what {sign 1}} {
    set xs {}
    set currents {}
    foreach row $rows {
        lassign $row x current
        lappend xs $x
        lappend currents [expr {$sign * $current}]
    }
    check_even $xs $what
    return [list $xs $currents]
}

# VSG where a device table reaches a current, interpolated in the logarithm.
proc voltage_for_current {xs currents target} {
    set previous_x {}
    foreach x $xs current $currents {
        if {$current >= $target && $previous_x ne "" && $previous_current > 0} {
            set share [expr {log($target / $previous_current) / log($current / $previous_current)}]
            return [expr {$previous_x + $share * ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_current $current
    }
    error "the table never reaches [format %.3g $target] A"
}

# PASS DEVICE
# capacitance lines: VSG, whole gate capacitance, the share to vout.
proc gate_capacitances {lines} {
    set vsg {}
    set gate {}
    set miller {}
    foreach line $lines {
        lassign $line bias total to_vout
        if {$to_vout > $total || $to_vout <= 0} {
            error "gate capacitance at VSG $bias: [format %.3g $to_vout] F to vout of [format %.3g $total] F"
        }
        lappend vsg $bias
        lappend gate [expr {$total - $to_vout}]
        lappend miller $to_vout
    }
    check_even $vsg "gate capacitance"
    return [dict create cap_vsg $vsg cap_gate $gate cap_miller $miller]
}

# DIVIDER
# tap lines: code, fb, fix and the current into vvout, all with vout at 1.2 V.
proc divider_parameters {tap_lines lead_line vout} {
    set beta {}
    set expected 0
    foreach line $tap_lines {
        lassign $line code fb fix current
        if {$code != $expected} {
            error "tap line for code $code where $expected was due"
        }
        lappend beta [expr {$fb / $vout}]
        if {$code == 16} {
            set fix_ratio [expr {$fix / $vout}]
            set divider_r [expr {$vout / abs($current)}]
        }
        incr expected
    }
    if {$expected != 32} {
        error "$expected tap lines, 32 due"
    }

    # A first-order lead: beta(s) = fast + (slow - fast) / (1 + s tau), read at 100 kHz.
    lassign $lead_line slow fast real imaginary fix_pole
    if {$fix_pole <= 0} {
        error "fixed-tap pole at $fix_pole Hz"
    }
    set span [expr {$slow - $fast}]
    set tau 0.0
    if {abs($span) > 1e-6 * $slow} {
        set share_real [expr {($real - $fast) / $span}]
        set share_imaginary [expr {$imaginary / $span}]
        set magnitude [expr {$share_real ** 2 + $share_imaginary ** 2}]
        set tau [expr {-$share_imaginary / $magnitude / (2 * acos(-1) * 1e5)}]
        if {$tau < 0} {
            error "lead with a negative time constant"
        }
    }
    return [dict create beta_code $beta fix_ratio $fix_ratio divider_r $divider_r \
        beta_fast $fast lead_tau $tau fix_tau [expr {1 / (2 * acos(-1) * $fix_pole)}]]
}

# NETLIST
# Element lines of one subcircuit, continuations joined and comments cut.
proc subcircuit_lines {path name} {
    set joined {}
    foreach line [split [read_file $path] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    foreach line $joined {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "no subcircuit $name in $path"
}

# Instances of a kit device between two nets (either order), with their
# parameters: a list of {first second rest}, where rest holds the other nodes.
proc devices_between {lines model nodes first second} {
    set found {}
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        set index [lsearch -exact $words $model]
        if {$index != $nodes + 1} {
            continue
        }
        set terminals [lrange $words 1 $nodes]
        set parameters [lrange $words [expr {$index + 1}] end]
        lassign $terminals a b
        if {$a eq $first && $b eq $second} {
            lappend found [list $terminals $parameters]
        } elseif {$a eq $second && $b eq $first} {
            lappend found [list [lreplace $terminals 0 1 $b $a] $parameters]
        }
    }
    return $found
}

# MOS instances with a given gate whose channel joins two nets.
proc transistors {lines model gate first second} {
    set found {}
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        if {[lindex $words 5] ne $model} {
            continue
        }
        lassign [lrange $words 1 4] drain g source bulk
        if {$g ne $gate} {
            continue
        }
        if {($drain eq $first && $source eq $second) || ($drain eq $second && $source eq $first)} {
            lappend found [lrange $words 6 end]
        }
    }
    return $found
}

# LOAD STEP
# Rows of (time, vout). The step starts at start and returns 20 us later; the
# windows are those of the locked load-step bench.
proc window_average {rows from to} {
    set area 0.0
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {$previous ne ""} {
            lassign $previous t0 v0
            set low [expr {max($t0, $from)}]
            set high [expr {min($time, $to)}]
            if {$high > $low} {
                set slope [expr {($value - $v0) / ($time - $t0)}]
                set at_low [expr {$v0 + $slope * ($low - $t0)}]
                set at_high [expr {$v0 + $slope * ($high - $t0)}]
                set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous $row
    }
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "the waveform does not cover [format %.3g $from] s to [format %.3g $to] s"
    }
    return [expr {$area / ($to - $from)}]
}

proc window_extreme {rows from to kind} {
    set found {}
    foreach row $rows {
        lassign $row time value
        if {$time < $from || $time > $to} {
            continue
        }
        if {$found eq "" || ($kind eq "min" && $value < $found) || ($kind eq "max" && $value > $found)} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no sample from [format %.3g $from] s to [format %.3g $to] s"
    }
    return $found
}

proc excursions {rows start} {
    set low [window_average $rows [expr {$start - 1e-6}] $start]
    set dip [window_extreme $rows $start [expr {$start + 20e-6}] min]
    set high [window_average $rows [expr {$start + 19e-6}] [expr {$start + 20e-6}]]
    set peak [window_extreme $rows [expr {$start + 20e-6}] [expr {$start + 40e-6}] max]
    return [list [expr {1000 * ($low - $dip)}] [expr {1000 * ($peak - $high)}]]
}

proc error_pct {model transistors} {
    if {$transistors <= 0} {
        error "transistor excursion of $transistors mV"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# PARAMETER FILE
proc write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name values} $parameters {
        puts $channel "$name [llength $values] $values"
    }
    close $channel
}
