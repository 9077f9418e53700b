package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools layout_rules.py]
set builder [file join $here layout_case.py]

# PYTHON WITH KLAYOUT
# CI may run without PYTHON_EXE, so python3 on the PATH and the machine's EDA Python
# are tried next.
proc find_python {} {
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        lappend candidates $::env(PYTHON_EXE)
    }
    foreach name {python3 /opt/eda/bin/python3} {
        set path [auto_execok $name]
        if {$path ne ""} { lappend candidates $path }
    }
    foreach candidate $candidates {
        if {![catch {exec {*}$candidate -c "import klayout.db" 2>@1}]} {
            return $candidate
        }
    }
    return {}
}
set python [find_python]

# KIT LAYERS
# The numbers come from the kit's own layer properties, not from the script's table,
# so a wrong number in the script shows up as a wrong answer below.
proc kit_layers {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set root $::env(PDK_ROOT) }
    set path [file join $root ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    if {![file readable $path]} { return {} }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layers {}
    foreach {-> name source} [regexp -all -inline {<name>([^<]+)</name>\s*<source>([^<@]+)} $text] {
        dict set layers $name [string trim $source]
    }
    set short {}
    foreach {name kit} {
        Activ Activ.drawing  pSD pSD.drawing  nSDblock nSD.block  NWell NWell.drawing
        PWellblock PWell.block  Metal1 Metal1.drawing  Metal2 Metal2.drawing
        Metal3 Metal3.drawing  Metal4 Metal4.drawing  Metal5 Metal5.drawing
        TopMetal2 TopMetal2.drawing
    } {
        if {![dict exists $layers $kit]} { return {} }
        dict set short $name [dict get $layers $kit]
    }
    return $short
}
set layers [kit_layers]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} { set temporary $::env(TMPDIR) }
set root [file join $temporary layout_rules_[pid]]
file delete -force $root
file mkdir $root

# Names become GDS numbers, and "cell NAME DX DY" and "dbu UM" pass through to the builder.
proc words {items} {
    set result {}
    set position 0
    while {$position < [llength $items]} {
        set word [lindex $items $position]
        if {$word eq "dbu"} {
            lappend result {*}[lrange $items $position $position+1]
            incr position 2
            continue
        }
        if {$word eq "cell"} {
            lappend result {*}[lrange $items $position $position+3]
            incr position 4
            continue
        }
        lappend result [dict get $::layers $word] {*}[lrange $items $position+1 $position+4]
        incr position 5
    }
    return $result
}

proc build {name items} {
    if {$::python eq ""} { error "no Python with the klayout module (set PYTHON_EXE)" }
    if {$::layers eq ""} { error "the kit's layer properties of ihp-sg13g2 are not readable under PDK_ROOT" }
    set path [file join $::root $name.gds]
    file delete $path
    exec {*}$::python $::builder $path ota {*}[words $items] 2>@1
    return $path
}

proc check {path {top ota}} {
    if {$::python eq ""} { error "no Python with the klayout module (set PYTHON_EXE)" }
    set status 0
    if {[catch {exec {*}$::python $::script $path $top 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} { error "layout_rules did not run: $output" }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc run_case {name items} {
    check [build $name [concat $::base $items]]
}

proc figure {output name} {
    if {![regexp -line "^$name=(\\S+)$" $output -> value]} {
        return {}
    }
    return $value
}

proc fmt {value} { format %.4f $value }

# A substrate tie and a scrap of Metal1 far from every case, since Activ and Metal1
# must be present.
set base {Activ 500 500 501 501  pSD 499.9 499.9 501.1 501.1  Metal1 500 500 500.2 500.2}

# A wide line at the origin and a 0.2 um line at the given space. Both are run long
# unless the wide line is given its own length.
proc pair {layer width space {run 5.0} {narrow 0.2} {length {}}} {
    if {$length eq ""} { set length $run }
    set near [expr {$width + $space}]
    list $layer 0 0 [fmt $width] [fmt $length] $layer [fmt $near] 0 [fmt [expr {$near + $narrow}]] [fmt $run]
}

# WIDE METAL: SPACE LIMITS
test m1_at_limit {Metal1 at 0.22 um beside a wide line passes} -body {
    lassign [run_case m1_at_limit [pair Metal1 0.5 0.22]] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um] \
        [figure $output wide_space_violations]
} -result {0 0 0.220 0}

test m1_inside {Metal1 at 0.21 um beside a wide line is one violation} -body {
    lassign [run_case m1_inside [pair Metal1 0.5 0.21]] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um] \
        [figure $output wide_space_violations] [regexp {M1.e: Metal1 space 0.210 um} $output]
} -result {1 1 0.210 1 1}

test m3_at_limit {Metal3 at 0.24 um beside a wide line passes} -body {
    lassign [run_case m3_at_limit [pair Metal3 0.5 0.24]] status output
    list $status [figure $output Metal3_wide_space_violations] [figure $output Metal3_wide_space_min_um]
} -result {0 0 0.240}

test m3_inside {Metal3 at 0.23 um beside a wide line is one violation} -body {
    lassign [run_case m3_inside [pair Metal3 0.5 0.23]] status output
    list $status [figure $output Metal3_wide_space_violations] [figure $output Metal3_wide_space_min_um] \
        [figure $output wide_space_violations]
} -result {1 1 0.230 1}

test m1_keeps_own_limit {0.23 um passes on Metal1, where Metal3 would fail} -body {
    lassign [run_case m1_own_limit [pair Metal1 0.5 0.23]] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um]
} -result {0 0 0.230}

test tm2_at_limit {TopMetal2 at 5 um beside a 6 um line over 60 um passes} -body {
    lassign [run_case tm2_at_limit [pair TopMetal2 6.0 5.0 60.0 2.0]] status output
    list $status [figure $output TopMetal2_wide_space_violations] [figure $output TopMetal2_wide_space_min_um]
} -result {0 0 5.000}

test tm2_inside {TopMetal2 at 4.99 um beside a 6 um line over 60 um is one violation} -body {
    lassign [run_case tm2_inside [pair TopMetal2 6.0 4.99 60.0 2.0]] status output
    list $status [figure $output TopMetal2_wide_space_violations] [figure $output TopMetal2_wide_space_min_um] \
        [figure $output wide_space_violations]
} -result {1 1 4.990 1}

test tm2_short_run {TopMetal2 at 4.99 um beside a 6 by 80 um line over exactly 50 um passes} -body {
    lassign [run_case tm2_short_run [pair TopMetal2 6.0 4.99 50.0 2.0 80.0]] status output
    list $status [figure $output TopMetal2_wide_space_violations] [figure $output TopMetal2_wide_space_min_um]
} -result {0 0 none}

test tm2_narrow {TopMetal2 at 4.99 um beside a line of exactly 5 um passes} -body {
    lassign [run_case tm2_narrow [pair TopMetal2 5.0 4.99 60.0 2.0]] status output
    list $status [figure $output TopMetal2_wide_space_violations] [figure $output TopMetal2_wide_lines]
} -result {0 0 0}

# WIDE METAL: 0.6 UM ABOVE 10 UM
test m1_very_wide_at_limit {Metal1 at 0.6 um beside a 10.5 um line over 12 um passes} -body {
    lassign [run_case m1_f_at_limit [pair Metal1 10.5 0.6 12.0]] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um]
} -result {0 0 0.600}

test m1_very_wide_inside {Metal1 at 0.59 um beside a 10.5 um line over 12 um is one M1.f violation} -body {
    lassign [run_case m1_f_inside [pair Metal1 10.5 0.59 12.0]] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um] \
        [regexp {M1.f: Metal1 space 0.590 um \(at least 0.60\)} $output]
} -result {1 1 0.590 1}

test m2_very_wide_inside {Metal2 at 0.59 um beside a 10.5 um line over 12 um is one violation} -body {
    lassign [run_case m2_f_inside [pair Metal2 10.5 0.59 12.0]] status output
    list $status [figure $output Metal2_wide_space_violations] [regexp {M2.f: Metal2} $output]
} -result {1 1 1}

test m1_width_ten {Metal1 at 0.59 um beside a line of exactly 10 um passes} -body {
    lassign [run_case m1_width_ten [pair Metal1 10.0 0.59 12.0]] status output
    list $status [figure $output Metal1_wide_space_violations]
} -result {0 0}

test m1_run_ten {Metal1 at 0.59 um beside a 10.5 by 20 um line over exactly 10 um passes} -body {
    lassign [run_case m1_run_ten [pair Metal1 10.5 0.59 10.0 0.2 20.0]] status output
    list $status [figure $output Metal1_wide_space_violations]
} -result {0 0}

# WIDE METAL: WIDTH AND RUN THRESHOLDS
test m1_width_limit {a Metal1 line of exactly 0.3 um is not wide} -body {
    lassign [run_case m1_width_limit [pair Metal1 0.3 0.21]] status output
    list $status [figure $output Metal1_wide_lines] [figure $output Metal1_wide_space_violations] \
        [figure $output Metal1_wide_space_min_um]
} -result {0 0 0 none}

test m1_width_above {a Metal1 line of 0.305 um is wide} -body {
    lassign [run_case m1_width_above [pair Metal1 0.305 0.21]] status output
    list $status [figure $output Metal1_wide_lines] [figure $output Metal1_wide_space_violations]
} -result {1 1 1}

test m2_width_limit {a Metal2 line of exactly 0.39 um is not wide, one of 0.395 um is} -body {
    lassign [run_case m2_width_limit [pair Metal2 0.39 0.23]] status_at output_at
    lassign [run_case m2_width_above [pair Metal2 0.395 0.23]] status_above output_above
    list $status_at [figure $output_at Metal2_wide_space_violations] \
        $status_above [figure $output_above Metal2_wide_space_violations]
} -result {0 0 1 1}

test m1_run_limit {beside a 0.5 by 5 um line, a run of exactly 1 um is not checked, one of 1.005 um is} -body {
    lassign [run_case m1_run_limit [pair Metal1 0.5 0.21 1.0 0.2 5.0]] status_at output_at
    lassign [run_case m1_run_above [pair Metal1 0.5 0.21 1.005 0.2 5.0]] status_above output_above
    list $status_at [figure $output_at Metal1_wide_space_violations] \
        $status_above [figure $output_above Metal1_wide_space_violations]
} -result {0 0 1 1}

test every_metal {one violation on each of Metal2, Metal4 and Metal5 is counted on its own layer} -body {
    set items [concat [pair Metal2 0.5 0.23] [pair Metal4 0.5 0.23] [pair Metal5 0.5 0.23]]
    lassign [run_case every_metal $items] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal2_wide_space_violations] \
        [figure $output Metal3_wide_space_violations] [figure $output Metal4_wide_space_violations] \
        [figure $output Metal5_wide_space_violations] [figure $output TopMetal2_wide_space_violations] \
        [figure $output wide_space_violations]
} -result {1 0 1 0 1 1 0 3}

# WIDE METAL: WORST OF SEVERAL
# A wide line from x = 0 to 0.5 um with a 0.2 um line on each side.
proc sides {layer left right} {
    list $layer 0 0 0.5 5 \
        $layer [fmt [expr {-$left - 0.2}]] 0 [fmt [expr {-$left}]] 5 \
        $layer [fmt [expr {0.5 + $right}]] 0 [fmt [expr {0.7 + $right}]] 5
}

test smallest_on_right {0.30 um left and 0.25 um right give 0.25 um} -body {
    lassign [run_case smallest_right [sides Metal1 0.30 0.25]] status output
    list $status [figure $output Metal1_wide_space_min_um]
} -result {0 0.250}

test smallest_on_left {0.25 um left and 0.30 um right give 0.25 um} -body {
    lassign [run_case smallest_left [sides Metal1 0.25 0.30]] status output
    list $status [figure $output Metal1_wide_space_min_um]
} -result {0 0.250}

test violation_on_right {Metal2 at 0.25 um left and 0.23 um right is one violation at 0.23 um} -body {
    lassign [run_case violation_right [sides Metal2 0.25 0.23]] status output
    list $status [figure $output Metal2_wide_space_violations] [figure $output Metal2_wide_space_min_um] \
        [regexp {M2.e: Metal2 space 0.230 um \(at least 0.24\) beside a wide line over 5.000 um, \(0.500, 0.000\) to \(0.730, 5.000\) um} $output]
} -result {1 1 0.230 1}

test violation_on_left {Metal2 at 0.23 um left and 0.25 um right is one violation at 0.23 um} -body {
    lassign [run_case violation_left [sides Metal2 0.23 0.25]] status output
    list $status [figure $output Metal2_wide_space_violations] [figure $output Metal2_wide_space_min_um] \
        [regexp {M2.e: Metal2 space 0.230 um \(at least 0.24\) beside a wide line over 5.000 um, \(-0.230, 0.000\) to \(0.000, 5.000\) um} $output]
} -result {1 1 0.230 1}

test two_wide_lines {two wide lines at 0.21 um are one violation, not one for each} -body {
    lassign [run_case two_wide {Metal1 0 0 0.5 5  Metal1 0.71 0 1.21 5}] status output
    list $status [figure $output Metal1_wide_lines] [figure $output Metal1_wide_space_violations]
} -result {1 2 1}

test shielded {a line behind a narrow neighbour is not measured through it} -body {
    # 10.5 um line, 0.20 um space, 0.16 um line, 0.18 um space, third line at 0.54 um from the wide one
    set items {Metal1 0 0 10.5 12  Metal1 10.7 0 10.86 12  Metal1 11.04 0 11.24 12}
    lassign [run_case shielded $items] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um] \
        [regexp {M1.e, M1.f: Metal1 space 0.200 um \(at least 0.60\) beside a wide line over 12.000 um} $output]
} -result {1 1 0.200 1}

test wide_in_subcell {a violation inside a placed cell is found at its placed position} -body {
    lassign [run_case subcell [concat {cell child 100 50} [pair Metal1 0.5 0.21]]] status output
    list $status [figure $output Metal1_wide_space_violations] \
        [regexp {\(100.500, 50.000\) to \(100.710, 55.000\) um} $output]
} -result {1 1 1}

# LU.B
# A tie of 1 by 20 um at the origin, so the space to an N+ square at y = 10 um is horizontal.
set tie {Activ 0 0 1 20  pSD -0.1 -0.1 1.1 20.1}

test lub_19 {N+ active 19 um from a tie passes} -body {
    lassign [run_case lub_19 [concat $tie {Activ 20 10 20.5 10.5}]] status output
    list $status [figure $output lub_violations] [figure $output lub_ties] [figure $output lub_nplus_um2] \
        [figure $output lub_far_um2]
} -result {0 0 2 0.250 0.000}

test lub_21 {N+ active 21 um from a tie is one violation} -body {
    lassign [run_case lub_21 [concat $tie {Activ 22 10 22.5 10.5}]] status output
    list $status [figure $output lub_violations] [figure $output lub_far_um2] \
        [regexp {LU.b: 0.250 um2 of N\+ active farther than 20 um from a substrate tie, \(22.000, 10.000\) to \(22.500, 10.500\) um} $output]
} -result {1 1 0.250 1}

test lub_partial {of N+ active from 20 to 24 um, the part beyond 21 um is far} -body {
    lassign [run_case lub_partial [concat $tie {Activ 20 10 24 11}]] status output
    list $status [figure $output lub_violations] [figure $output lub_nplus_um2] [figure $output lub_far_um2]
} -result {1 1 4.000 3.000}

test lub_diagonal {N+ active 21.2 um away on the diagonal is far, 18.4 um is not} -body {
    set small {Activ 0 0 1 1  pSD -0.1 -0.1 1.1 1.1}
    lassign [run_case lub_diagonal_far [concat $small {Activ 16 16 16.5 16.5}]] status_far output_far
    lassign [run_case lub_diagonal_near [concat $small {Activ 14 14 14.5 14.5}]] status_near output_near
    list $status_far [figure $output_far lub_violations] $status_near [figure $output_near lub_violations]
} -result {1 1 0 0}

test lub_off_axis {at 22.5 degrees, N+ active 19.5 um from a tie passes and 20.5 um fails} -body {
    set small {Activ 0 0 1 1  pSD -0.1 -0.1 1.1 1.1}
    lassign [run_case lub_off_axis_near [concat $small {Activ 19.015 8.46 19.215 8.66}]] status_near output_near
    lassign [run_case lub_off_axis_far [concat $small {Activ 19.94 8.845 20.14 9.045}]] status_far output_far
    list $status_near [figure $output_near lub_violations] $status_far [figure $output_far lub_violations]
} -result {0 0 1 1}

test lub_nwell {N+ active inside NWell is not counted} -body {
    lassign [run_case lub_nwell [concat $tie {Activ 30 10 30.5 10.5  NWell 28 8 33 13}]] status output
    list $status [figure $output lub_violations] [figure $output lub_nplus_um2]
} -result {0 0 0.000}

test lub_pwell_block {N+ active under PWell:block is not counted} -body {
    lassign [run_case lub_pwell_block [concat $tie {Activ 30 10 30.5 10.5  PWellblock 28 8 33 13}]] status output
    list $status [figure $output lub_violations] [figure $output lub_nplus_um2]
} -result {0 0 0.000}

test lub_nsd_block {active under nSD:block is not N+} -body {
    lassign [run_case lub_nsd_block [concat $tie {Activ 30 10 30.5 10.5  nSDblock 29.5 9.5 31 11}]] status output
    list $status [figure $output lub_violations] [figure $output lub_nplus_um2]
} -result {0 0 0.000}

test lub_pplus_in_nwell {P+ active inside NWell is no tie} -body {
    set items {Activ 0 0 1 1  pSD -0.5 -0.5 1.5 1.5  NWell -1 -1 2 2  Activ 5 0 5.5 0.5}
    lassign [run_case lub_pplus_nwell $items] status output
    list $status [figure $output lub_violations] [figure $output lub_ties] \
        [regexp {LU.b: 0.250 um2 of N\+ active} $output]
} -result {1 1 1 1}

test lub_no_tie {N+ active with no tie in the layout is a violation} -body {
    lassign [check [build lub_no_tie {Metal1 500 500 500.2 500.2  Activ 5 0 5.5 0.5}]] status output
    list $status [figure $output lub_violations] [figure $output lub_ties] \
        [regexp {LU.b: no substrate tie in cell ota} $output]
} -result {1 1 0 1}

# A ring tie of 1 um width around an N+ square at its centre.
proc ring {side} {
    set items {}
    set inner [expr {$side - 1.0}]
    foreach {x1 y1 x2 y2} [list 0 0 $side 1  0 $inner $side $side  0 0 1 $side  $inner 0 $side $side] {
        lappend items Activ [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
        lappend items pSD [fmt [expr {$x1 - 0.1}]] [fmt [expr {$y1 - 0.1}]] [fmt [expr {$x2 + 0.1}]] [fmt [expr {$y2 + 0.1}]]
    }
    set low [fmt [expr {$side / 2.0 - 0.25}]]
    set high [fmt [expr {$side / 2.0 + 0.25}]]
    lappend items Activ $low $low $high $high
    return $items
}

test lub_ring {N+ at the centre of a ring tie passes 18.75 um from a 40 um ring and fails 28.75 um from a 60 um ring} -body {
    lassign [run_case lub_ring_40 [ring 40]] status_small output_small
    lassign [run_case lub_ring_60 [ring 60]] status_large output_large
    list $status_small [figure $output_small lub_violations] $status_large [figure $output_large lub_violations] \
        [figure $output_large lub_far_um2]
} -result {0 0 1 1 0.250}

test lub_count {two far N+ areas are two violations} -body {
    lassign [run_case lub_count [concat $tie {Activ 30 2 30.5 2.5  Activ 30 15 30.5 15.5}]] status output
    list $status [figure $output lub_violations] [figure $output lub_far_um2]
} -result {1 2 0.500}

test lub_tie_in_subcell {a tie inside a placed cell counts at its placed position} -body {
    set items [concat {Activ 40 10 40.5 10.5  cell tie_cell 30 0} $tie]
    lassign [run_case lub_subcell $items] status output
    list $status [figure $output lub_violations] [figure $output lub_ties]
} -result {0 0 2}

# LEGAL AND MISSING LAYERS
test legal_absences {a layout with Activ, pSD and Metal1 only is measured} -body {
    lassign [run_case legal_absences {}] status output
    list $status [figure $output lub_violations] [figure $output lub_nplus_um2] \
        [figure $output TopMetal2_wide_lines] [figure $output TopMetal2_wide_space_min_um] \
        [figure $output wide_space_violations]
} -result {0 0 0.000 0 none 0}

test no_activ {a top cell without Activ fails} -body {
    lassign [check [build no_activ [pair Metal1 0.5 0.22]]] status output
    list $status [string match "*no shapes on Activ (1/0) in cell ota*" $output] [figure $output lub_violations]
} -result {2 1 {}}

test no_metal1 {a top cell without Metal1 fails} -body {
    lassign [check [build no_metal1 [concat $tie {Metal2 0 0 1 1}]]] status output
    list $status [string match "*no shapes on Metal1 (8/0) in cell ota*" $output] [figure $output wide_space_violations]
} -result {2 1 {}}

# BAD INPUT
test missing_file {a missing layout fails} -body {
    lassign [check [file join $root no_such.gds]] status output
    list $status [string match "*missing layout file*" $output] [figure $output lub_violations]
} -result {2 1 {}}

test truncated_file {a layout cut short fails} -body {
    set path [build truncated [pair Metal1 0.5 0.21]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    lassign [check $path] status output
    list $status [string match "*unreadable layout file*" $output] [figure $output lub_violations]
} -result {2 1 {}}

test text_file {a text file in place of a layout fails} -body {
    set path [file join $root garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [check $path] status output
    list $status [string match "*unreadable layout file*" $output] [figure $output lub_violations]
} -result {2 1 {}}

test coarse_grid {a layout on a 10 nm database unit cannot resolve 0.195 um and fails} -body {
    lassign [check [build coarse_grid [concat dbu 0.01 $base [pair Metal1 0.5 0.22]]]] status output
    list $status [string match "*database unit 0.01 um*too coarse*" $output] [figure $output lub_violations]
} -result {2 1 {}}

test fine_grid {the same layout on a 5 nm database unit is measured} -body {
    lassign [check [build fine_grid [concat dbu 0.005 $base [pair Metal1 0.5 0.21]]]] status output
    list $status [figure $output Metal1_wide_space_violations] [figure $output Metal1_wide_space_min_um]
} -result {1 1 0.210}

test unknown_top {an unknown top cell fails} -body {
    lassign [check [build unknown_top [pair Metal1 0.5 0.22]] amplifier] status output
    list $status [string match "*no cell amplifier in*top cells: ota*" $output] [figure $output lub_violations]
} -result {2 1 {}}

file delete -force $root

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests

# all.tcl sources every file into one interpreter, so only a run of this file alone may exit
if {[file tail $::argv0] eq [file tail [info script]]} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
