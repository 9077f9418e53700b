package require tcltest 2
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. tools tian_pm.tcl]]
set pi [expr {acos(-1)}]

# LOOP MODEL
# The break sees an amplifier output with impedance zo and an input admittance y,
# so the four responses are not trivial. gain is a command returning T(f) as {re im}.
proc write_runs {folder gain {zo 2e3} {y 5e-6}} {
    file mkdir $folder
    set voltage [open [file join $folder tian_v.txt] w]
    set current [open [file join $folder tian_i.txt] w]
    foreach channel [list $voltage $current] {
        puts $channel " frequency       v(x)            v(x)            i(vinject)      i(vinject)"
    }
    for {set k 0} {$k <= 360} {incr k} {
        set frequency [expr {10.0 ** ($k / 40.0)}]
        lassign [{*}$gain $frequency] tr ti

        # amplifier gain a = T (1 + zo y), then delta = 1 + a + zo y
        set load [expr {$zo * $y}]
        set ar [expr {$tr * (1.0 + $load)}]
        set ai [expr {$ti * (1.0 + $load)}]
        set dr [expr {1.0 + $ar + $load}]
        set di $ai
        set den [expr {$dr*$dr + $di*$di}]
        set inv_r [expr {$dr / $den}]
        set inv_i [expr {-$di / $den}]

        set xv [list $inv_r $inv_i]
        set iv [list [expr {-$y * $inv_r}] [expr {-$y * $inv_i}]]
        set xi [list [expr {$zo * $inv_r}] [expr {$zo * $inv_i}]]
        set ii [list [expr {(1.0 + $ar) * $inv_r - $ai * $inv_i}] [expr {(1.0 + $ar) * $inv_i + $ai * $inv_r}]]

        puts $voltage [format "%.8e %.8e %.8e %.8e %.8e" $frequency {*}$xv {*}$iv]
        puts $current [format "%.8e %.8e %.8e %.8e %.8e" $frequency {*}$xi {*}$ii]
    }
    close $voltage
    close $current
}

proc run_script {folder} {
    set status [catch {exec tclsh $::script $folder 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        return {}
    }
    return $value
}

# TWO-POLE LOOP
proc two_pole {a0 p1 p2 frequency} {
    set x1 [expr {$frequency / $p1}]
    set x2 [expr {$frequency / $p2}]
    set dr [expr {1.0 - $x1 * $x2}]
    set di [expr {$x1 + $x2}]
    set den [expr {$dr*$dr + $di*$di}]
    list [expr {$a0 * $dr / $den}] [expr {-$a0 * $di / $den}]
}

proc two_pole_expected {a0 p1 p2} {
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [two_pole $a0 $p1 $p2 $middle] tr ti
        if {hypot($tr, $ti) > 1.0} { set low $middle } else { set high $middle }
    }
    set ugf [expr {sqrt($low * $high)}]
    set margin [expr {180.0 - (atan($ugf / $p1) + atan($ugf / $p2)) * 180.0 / $::pi}]
    list $ugf $margin
}

# BAND-SHAPED LOOP
# |T| is 20 dB at 10 kHz and falls 40 dB a decade on both sides, so it crosses
# 0 dB at 3.16 kHz and 31.6 kHz; the phase runs linearly in log f from
# phase_low at 1 Hz to phase_high at 1 GHz.
proc band {phase_low phase_high frequency} {
    set decade [expr {log10($frequency)}]
    set db [expr {20.0 - 40.0 * abs($decade - 4.0)}]
    set phase [expr {($phase_low + ($phase_high - $phase_low) * $decade / 9.0) * $::pi / 180.0}]
    set magnitude [expr {10.0 ** ($db / 20.0)}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

proc band_margin {phase_low phase_high frequency} {
    expr {180.0 + $phase_low + ($phase_high - $phase_low) * log10($frequency) / 9.0}
}

set root [makeDirectory tian_cases]

test two_pole_margin {an ideal two-pole loop gives its analytic margin} -body {
    set folder [file join $root two_pole]
    write_runs $folder {two_pole 1000.0 1e3 1e6}
    lassign [run_script $folder] status output
    lassign [two_pole_expected 1000.0 1e3 1e6] ugf margin
    set pm [figure $output pm_deg]
    set measured_ugf [figure $output ugf_hz]
    list $status [expr {abs($pm - $margin) < 0.2}] [expr {abs($measured_ugf / $ugf - 1.0) < 0.01}]
} -result {0 1 1}

test two_pole_low_margin {a loop with poles closer together gives a lower margin} -body {
    set folder [file join $root two_pole_tight]
    write_runs $folder {two_pole 1000.0 1e3 2e5}
    lassign [run_script $folder] status output
    lassign [two_pole_expected 1000.0 1e3 2e5] ugf margin
    set pm [figure $output pm_deg]
    list $status [expr {abs($pm - $margin) < 0.2}] [expr {$margin < 30.0}]
} -result {0 1 1}

test first_crossing_worse {of two crossings the first has the lower margin} -body {
    set folder [file join $root first_worse]
    write_runs $folder {band -180.0 -90.0}
    lassign [run_script $folder] status output
    set low [expr {10.0 ** 3.5}]
    set pm [figure $output pm_deg]
    set ugf [figure $output ugf_hz]
    list $status [expr {abs($pm - [band_margin -180.0 -90.0 $low]) < 0.2}] [expr {abs($ugf / $low - 1.0) < 0.01}]
} -result {0 1 1}

test second_crossing_worse {of two crossings the second has the lower margin} -body {
    set folder [file join $root second_worse]
    write_runs $folder {band -90.0 -180.0}
    lassign [run_script $folder] status output
    set high [expr {10.0 ** 4.5}]
    set pm [figure $output pm_deg]
    set ugf [figure $output ugf_hz]
    list $status [expr {abs($pm - [band_margin -90.0 -180.0 $high]) < 0.2}] [expr {abs($ugf / $high - 1.0) < 0.01}]
} -result {0 1 1}

test negative_margin {a crossing past -180 degrees reads as a negative margin} -body {
    set folder [file join $root negative]
    write_runs $folder {band -170.0 -215.0}
    lassign [run_script $folder] status output
    set high [expr {10.0 ** 4.5}]
    set pm [figure $output pm_deg]
    list $status [expr {abs($pm - [band_margin -170.0 -215.0 $high]) < 0.2}] [expr {$pm < 0.0}]
} -result {0 1 1}

test missing_file {a missing current-injection run fails} -body {
    set folder [file join $root missing]
    write_runs $folder {two_pole 1000.0 1e3 1e6}
    file delete [file join $folder tian_i.txt]
    lassign [run_script $folder] status output
    list $status [string match "*missing input file*" $output] [figure $output pm_deg]
} -result {1 1 {}}

test garbled_line {a damaged line fails} -body {
    set folder [file join $root garbled]
    write_runs $folder {two_pole 1000.0 1e3 1e6}
    set path [file join $folder tian_v.txt]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    lset lines 100 [string map {e-0 x-0} [lindex $lines 100]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [run_script $folder] status output
    list $status [string match "*garbled line 101*" $output] [figure $output pm_deg]
} -result {1 1 {}}

test short_line {a line with a missing column fails} -body {
    set folder [file join $root short]
    write_runs $folder {two_pole 1000.0 1e3 1e6}
    set path [file join $folder tian_i.txt]
    set channel [open $path a]
    puts $channel "1.1e9 0.1 0.2 0.3"
    close $channel
    lassign [run_script $folder] status output
    list $status [string match "*garbled line*" $output]
} -result {1 1}

test no_crossing {a loop gain below 0 dB everywhere fails} -body {
    set folder [file join $root below]
    write_runs $folder {two_pole 0.5 1e3 1e6}
    lassign [run_script $folder] status output
    list $status [string match "*never crosses 0 dB*" $output] [figure $output pm_deg]
} -result {1 1 {}}

# NGSPICE RUN
# The case deck holds an ideal two-pole loop behind a driver of 10 kOhm into
# 10 kOhm, so a margin from the voltage run alone, or with i(vinject) of the
# wrong sign, lands far from the closed form.
set case_deck [file normalize [file join [file dirname [info script]] cases tian_two_pole.sp]]
set loop_deck [file normalize [file join [file dirname [info script]] .. benches loop.sp]]

proc break_lines {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(vinject|vbuffer|iinject|alter|ac |wrdata|set wr_)} $line]} {
            lappend lines [string trim $line]
        }
    }
    close $channel
    return $lines
}

proc two_pole_closed_form {a0 f1 f2} {
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180.0 / $::pi}]
    list $ugf $margin
}

test ngspice_break_as_loop_bench {the case deck breaks its loop and writes its runs as the loop bench does} -body {
    set bench [break_lines $loop_deck]
    list [expr {[llength $bench] >= 9}] [expr {$bench eq [break_lines $case_deck]}]
} -result {1 1}

test ngspice_two_pole {a two-pole loop run through ngspice gives its closed-form margin} -body {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [file join $root ngspice_two_pole]
    file delete -force $folder
    file mkdir $folder
    file copy $case_deck [file join $folder two_pole.sp]
    set here [pwd]
    cd $folder
    set run_status [catch {exec {*}$ngspice -b two_pole.sp 2>@1} log]
    cd $here
    if {$run_status} {
        error "ngspice failed: $log"
    }

    lassign [run_script $folder] status output

    # poles of the case deck's R and C
    set f1 [expr {1.0 / (2.0 * $pi * 100e3 * 1.6e-9)}]
    set f2 [expr {1.0 / (2.0 * $pi * 10e3 * 16e-12)}]
    lassign [two_pole_closed_form 1000.0 $f1 $f2] ugf margin
    set pm [figure $output pm_deg]
    set measured_ugf [figure $output ugf_hz]
    if {$pm eq {} || $measured_ugf eq {}} {
        error "no margin from tian_pm: $output"
    }
    list $status [expr {abs($pm - $margin) < 0.2}] [expr {abs($measured_ugf / $ugf - 1.0) < 0.01}]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
