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
# tap lines: code, fb, fix, the current into vvout and the reference, all with
# vout at 1.2 V, then fb again with the reference at 0 V. The amplifier's input
# network loads fb, so fb = beta(code) vout + ref_share vref.
proc divider_parameters {tap_lines lead_line vout} {
    set beta {}
    set expected 0
    foreach line $tap_lines {
        lassign $line code fb fix current ref fb_without_ref
        if {$code != $expected} {
            error "tap line for code $code where $expected was due"
        }
        lappend beta [expr {$fb_without_ref / $vout}]
        if {$code == 16} {
            if {$ref <= 0} {
                error "reference at $ref V in the tap line of code 16"
            }
            set ref_share [expr {($fb - $fb_without_ref) / $ref}]
            if {$ref_share < 0 || $ref_share >= 1} {
                error "fb takes a share of [format %.3g $ref_share] of the reference"
            }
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
    return [dict create beta_code $beta ref_share $ref_share fix_ratio $fix_ratio divider_r $divider_r \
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

# Resistors and capacitors reached from one net without passing the bounds,
# the nets that the deck drives. Each line stands as in the netlist.
proc passive_network {lines start bounds} {
    set devices {}
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "] " "]
        if {[lsearch -regexp $words {^(rhigh|rppd|rsil|cap_cmim)$}] >= 0} {
            lappend devices [list [lrange $words 1 2] [join $words " "]]
        }
    }
    set nets [list $start]
    set found {}
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set net [lindex $nets $k]
        foreach device $devices {
            lassign $device ends line
            if {$net ni $ends || $line in $found} {
                continue
            }
            lappend found $line
            foreach end $ends {
                if {$end ni $nets && $end ni $bounds} {
                    lappend nets $end
                }
            }
        }
    }
    if {![llength $found]} {
        error "no resistor or capacitor on $start"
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

# BOOST
# Rows of (time, boost current into the gate, time, fb - fbs, time, fb - ref)
# from a run of fb steps. A step is where |fb - ref| exceeds the threshold,
# given as the indices of its first and last rows.
proc boost_steps {rows {threshold 2e-3}} {
    set steps {}
    set first {}
    set index 0
    foreach row $rows {
        set step [lindex $row 5]
        if {abs($step) > $threshold && $first eq ""} {
            set first $index
        } elseif {abs($step) <= $threshold && $first ne ""} {
            lappend steps [list $first [expr {$index - 1}]]
            set first {}
        }
        incr index
    }
    if {$first ne ""} {
        error "the waveform ends within a step"
    }
    if {![llength $steps]} {
        error "no fb step in the waveform"
    }
    return $steps
}

proc step_size {rows first last} {
    return [lindex $rows [expr {($first + $last) / 2}] 5]
}

proc largest_current {rows first last} {
    set largest 0.0
    foreach row [lrange $rows $first $last] {
        set largest [expr {max($largest, abs([lindex $row 1]))}]
    }
    return $largest
}

# The step's peak current and fb - fbs at the peak. Under the floor the peak is
# noise, so the current is taken as 0 up to the largest error of the step.
proc boost_peak {rows first last floor} {
    set size [step_size $rows $first $last]
    set peak 0.0
    set error_at_peak 0.0
    set largest_error 0.0
    foreach row [lrange $rows $first $last] {
        lassign $row time current - pair_error
        if {abs($current) > abs($peak)} {
            set peak $current
            set error_at_peak $pair_error
        }
        if {abs($pair_error) > abs($largest_error)} {
            set largest_error $pair_error
        }
    }
    if {abs($peak) < $floor} {
        return [list 0.0 $largest_error]
    }
    if {$peak * $size < 0 || $error_at_peak * $size < 0} {
        error [format "a step of %.1f mV gives %.3g uA at an error of %.1f mV" \
            [expr {1000 * $size}] [expr {1e6 * $peak}] [expr {1000 * $error_at_peak}]]
    }
    return [list $peak $error_at_peak]
}

# On time from the step to half the peak and off time from the step's end to
# a tenth of the current it left, both as first-order time constants.
proc boost_times {rows first last stop} {
    set peak [largest_current $rows $first $last]
    if {$peak <= 0} {
        error "no boost current in the timing step"
    }
    set start [lindex $rows $first 0]
    set on {}
    foreach row [lrange $rows $first $last] {
        if {abs([lindex $row 1]) >= 0.5 * $peak} {
            set on [expr {([lindex $row 0] - $start) / log(2)}]
            break
        }
    }
    set end [lindex $rows $last 0]
    set left [expr {abs([lindex $rows $last 1])}]
    set off {}
    foreach row [lrange $rows [expr {$last + 1}] $stop] {
        if {abs([lindex $row 1]) <= 0.1 * $left} {
            set off [expr {([lindex $row 0] - $end) / log(10)}]
            break
        }
    }
    if {$off eq ""} {
        error "the boost does not fall to a tenth after the timing step"
    }
    return [list $on $off]
}

# fbs follows fb with one time constant, read from the decay of fb - fbs
# between a tenth and nine tenths of the step, clear of both edges.
proc high_pass_tau {rows first last} {
    set start [lindex $rows $first 0]
    set end [lindex $rows $last 0]
    set samples {}
    foreach share {0.1 0.9} {
        foreach row [lrange $rows $first $last] {
            if {[lindex $row 0] >= $start + $share * ($end - $start)} {
                lappend samples [lindex $row 0] [lindex $row 3]
                break
            }
        }
    }
    lassign $samples early early_error late late_error
    if {$early_error * $late_error <= 0 || abs($late_error) >= abs($early_error)} {
        error [format "fb - fbs goes from %.3g mV to %.3g mV over the step" \
            [expr {1000 * $early_error}] [expr {1000 * $late_error}]]
    }
    return [expr {($late - $early) / log($early_error / $late_error)}]
}

# Boost current against the error the pair sees: nothing within the dead zone,
# then the slope, bending over to the limit as the pair's tail current runs out.
proc boost_current {dead slope limit error} {
    set beyond [expr {$error - $dead}]
    if {$beyond <= 0} {
        return 0.0
    }
    return [expr {$limit * tanh($slope * $beyond / $limit)}]
}

proc boost_residuals {points scale dead slope limit} {
    lmap point $points {
        lassign $point error current
        expr {([boost_current $dead $slope $limit $error] - $current) / $scale}
    }
}

proc sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    return $sum
}

# Three linear equations by elimination with the largest pivot.
proc solve_three {matrix vector} {
    set rows [lmap row $matrix value $vector {concat $row $value}]
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set k $column} {$k < 3} {incr k} {
            if {abs([lindex $rows $k $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $k
            }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set head [lindex $rows $column $column]
        if {$head == 0} {
            error "singular fit"
        }
        for {set k 0} {$k < 3} {incr k} {
            if {$k == $column} {
                continue
            }
            set factor [expr {[lindex $rows $k $column] / $head}]
            lset rows $k [lmap a [lindex $rows $k] b [lindex $rows $column] {expr {$a - $factor * $b}}]
        }
    }
    return [lmap k {0 1 2} {expr {[lindex $rows $k 3] / [lindex $rows $k $k]}}]
}

# Least squares over (error, current) points of one side, both positive, by
# Levenberg-Marquardt steps on the dead zone in mV and the logarithms of slope
# and limit. The start is the line through the two smallest currents beyond
# the dead zone, bending over at one and a half times the largest current.
proc boost_curve {points what} {
    set beyond [lsort -real -index 0 [lmap point $points {
        if {[lindex $point 1] > 0} {set point} else continue
    }]]
    if {[llength $beyond] < 3} {
        error "$what side: [llength $beyond] steps beyond the dead zone, 3 needed"
    }
    lassign [lindex $beyond 0] x1 y1
    lassign [lindex $beyond 1] x2 y2
    set largest [tcl::mathfunc::max {*}[lmap point $beyond {lindex $point 1}]]
    set slope [expr {$x2 > $x1 && $y2 > $y1 ? ($y2 - $y1) / ($x2 - $x1) : $y2 / $x2}]
    set guess [list [expr {1000 * max(0.0, $x1 - $y1 / $slope)}] [expr {log($slope)}] [expr {log(1.5 * $largest)}]]

    set residuals [boost_residuals $points $largest {*}[fit_values $guess]]
    set cost [sum_of_squares $residuals]
    set damping 1e-3
    for {set round 0} {$round < 500 && $damping < 1e12 && $cost > 1e-24} {incr round} {
        set jacobian {}
        foreach k {0 1 2} {
            set moved $guess
            lset moved $k [expr {[lindex $guess $k] + 1e-6}]
            lappend jacobian [lmap high [boost_residuals $points $largest {*}[fit_values $moved]] low $residuals {
                expr {($high - $low) / 1e-6}
            }]
        }
        set normal {}
        set gradient {}
        foreach a $jacobian {
            lappend normal [lmap b $jacobian {
                set sum 0.0
                foreach x $a y $b {set sum [expr {$sum + $x * $y}]}
                set sum
            }]
            set sum 0.0
            foreach x $a r $residuals {set sum [expr {$sum - $x * $r}]}
            lappend gradient $sum
        }
        foreach k {0 1 2} {
            lset normal $k $k [expr {[lindex $normal $k $k] * (1 + $damping) + 1e-30}]
        }
        set trial [lmap value $guess change [solve_three $normal $gradient] {expr {$value + $change}}]
        # Slope and limit stay within wide bounds, so a hopeless fit ends in
        # the misfit check rather than an overflow.
        lset trial 0 [expr {max(0.0, [lindex $trial 0])}]
        lset trial 1 [expr {min(max([lindex $trial 1], log(1e-7)), log(10.0))}]
        lset trial 2 [expr {min(max([lindex $trial 2], log(1e-9)), log(0.1))}]
        set trial_residuals [boost_residuals $points $largest {*}[fit_values $trial]]
        set trial_cost [sum_of_squares $trial_residuals]
        if {$trial_cost < $cost} {
            set settled [expr {$cost - $trial_cost < 1e-12 * $cost}]
            set guess $trial
            set residuals $trial_residuals
            set cost $trial_cost
            set damping [expr {$damping / 10}]
            if {$settled} {
                break
            }
        } else {
            set damping [expr {$damping * 10}]
        }
    }
    set rms [expr {$largest * sqrt($cost / [llength $points])}]
    if {$rms > 0.1 * $largest} {
        error [format "%s side: the steps miss a dead zone, slope and limit by %.3g uA rms" $what [expr {1e6 * $rms}]]
    }
    return [fit_values $guess]
}

proc fit_values {guess} {
    lassign $guess dead slope limit
    return [list [expr {$dead / 1000}] [expr {exp($slope)}] [expr {exp($limit)}]]
}

# Model parameters from the rows of the boost run. The timing step is the one
# of each side nearest the timing size, and fbs's time constant comes from the
# largest step.
proc boost_parameters {rows {timing 0.06}} {
    set steps [boost_steps $rows]
    foreach side {sink source} {
        set largest($side) 0.0
    }
    foreach step $steps {
        lassign $step first last
        set side [expr {[step_size $rows $first $last] < 0 ? "sink" : "source"}]
        set largest($side) [expr {max($largest($side), [largest_current $rows $first $last])}]
    }
    set parameters [dict create]
    foreach side {sink source} sign {-1 1} {
        if {$largest($side) <= 0} {
            error "no boost current on the $side side"
        }
        set points {}
        set nearest {}
        set widest {}
        foreach step $steps {
            lassign $step first last
            set size [step_size $rows $first $last]
            if {$size * $sign < 0} {
                continue
            }
            lassign [boost_peak $rows $first $last [expr {0.02 * $largest($side)}]] peak pair_error
            lappend points [list [expr {abs($pair_error)}] [expr {abs($peak)}]]
            if {$nearest eq "" || abs(abs($size) - $timing) < abs(abs([step_size $rows {*}$nearest]) - $timing)} {
                set nearest $step
            }
        }
        lassign [boost_curve $points $side] dead slope limit
        set index [lsearch -exact $steps $nearest]
        set stop [expr {$index + 1 < [llength $steps] ? [lindex $steps $index+1 0] - 1 : [llength $rows] - 1}]
        lassign [boost_times $rows {*}$nearest $stop] on off
        dict set parameters boost_${side}_dead $dead
        dict set parameters boost_${side}_slope $slope
        dict set parameters boost_${side}_limit $limit
        dict set parameters boost_${side}_on $on
        dict set parameters boost_${side}_off $off
    }
    set widest [lindex $steps 0]
    foreach step $steps {
        if {abs([step_size $rows {*}$step]) > abs([step_size $rows {*}$widest])} {
            set widest $step
        }
    }
    dict set parameters boost_tau [high_pass_tau $rows {*}$widest]
    return $parameters
}

# PARAMETER FILE
proc write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name values} $parameters {
        puts $channel "$name [llength $values] $values"
    }
    close $channel
}
