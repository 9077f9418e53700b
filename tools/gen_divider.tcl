#!/usr/bin/env tclsh
# Types out spice/divider.spice and spice/trim_mux.spice (regular netlists).

set root [lindex $argv 0]

# Unit and run geometry (w = 1 um rppd, tt fit R = 70.1 + 256.9 * l[um])
set unit_l 2.06
set run_bars 20
set run_l [lindex $argv 1]
if {$run_l eq ""} {set run_l 54.08}

# tap position (in units above vss) of each code
for {set code 0} {$code < 32} {incr code} {
    set position($code) [expr {round(500.0 / (1.0 + 0.004 * ($code - 16)))}]
    set tap_at($position($code)) t$code
}
set fix_position 499
set ladder_low 466
set ladder_high 534

proc node {n} {
    global tap_at fix_position ladder_low ladder_high run_bars
    if {[info exists tap_at($n)]} {return $tap_at($n)}
    if {$n == $fix_position} {return fix}
    return ladder$n
}

set f [open $root/spice/divider.spice w]
set taps {}
for {set code 0} {$code < 32} {incr code} {lappend taps t$code}
puts $f "* Typed out by tools/gen_divider.tcl. Edit the script, not this file."
puts $f ".subckt divider vout vss [join $taps] fix load ip_sink"
puts $f ""
puts $f "* UPPER RUN"
puts $f "* Each bar is 23.3 units. Its length keeps the resistance of the units it"
puts $f "* replaces, so the contacts of the missing joints are folded into it."
set previous vout
for {set i 1} {$i <= $run_bars} {incr i} {
    if {$i == $run_bars} {set next [node $ladder_high]} else {set next upper$i}
    set comment ""
    if {$i == 1} {set comment " ; 20 bars of 13.96 kOhm, 466 units in all"}
    puts $f "Xupper$i $previous $next vss rppd w=1u l=${run_l}u$comment"
    set previous $next
}
puts $f ""
puts $f "* TAP LADDER"
puts $f "* Unit 599 Ohm. Taps sit at round(500 / (1 + 0.004 * (code - 16))) units above vss."
for {set n $ladder_high} {$n > $ladder_low} {incr n -1} {
    set comment ""
    if {$n == $ladder_high} {set comment " ; 599 Ohm unit, 1000 in the string for 2 uA at 1.2 V"}
    puts $f "Xunit$n [node $n] [node [expr {$n - 1}]] vss rppd w=1u l=${unit_l}u$comment"
}
puts $f ""
puts $f "* LOWER RUN"
set previous [node $ladder_low]
for {set i 1} {$i <= $run_bars} {incr i} {
    if {$i == $run_bars} {set next vss} else {set next lower$i}
    puts $f "Xlower$i $previous $next vss rppd w=1u l=${run_l}u"
    set previous $next
}
puts $f ""
puts $f "* FIXED TAP"
puts $f "Xfix_filter fix vss cap_cmim w=36.5u l=36.5u ; 2 pF against comparator kickback and supply steps"
puts $f ""
puts $f "* SEARCH SINK"
puts $f "Xsink_diode ip_sink ip_sink vss vss sg13_hv_nmos w=1u l=1u ; one finger of the sink at the same density"
puts $f "Xsink_pass ip_sink load sink_gate vss sg13_hv_nmos w=1u l=0.45u"
puts $f "Xsink_clamp sink_gate load_n vss vss sg13_hv_nmos w=1u l=0.45u ; holds the sink gate at vss while load is low"
puts $f "Xload_inv_p load_n load vout vout sg13_hv_pmos w=1u l=0.45u"
puts $f "Xload_inv_n load_n load vss vss sg13_hv_nmos w=1u l=0.45u"
puts $f "Xsink vout sink_gate vss vss sg13_hv_nmos w=200u l=1u ng=200 ; 200 fingers, 100 uA from 0.5 uA"
puts $f ""
puts $f "* WIRE LOADS"
puts $f "* Taps are routed about 100 um to the trim mux."
for {set code 0} {$code < 32} {incr code} {
    puts $f "Cwire_t$code t$code vss 8f"
}
puts $f "Cwire_fix fix vss 15f ; route to the comparator"
puts $f ".ends divider"
close $f

# TRIM MUX
set f [open $root/spice/trim_mux.spice w]
set selects {}
for {set level 0} {$level < 5} {incr level} {lappend selects s$level s${level}b}
puts $f "* Typed out by tools/gen_divider.tcl. Edit the script, not this file."
puts $f ".subckt trim_mux vss vout [join $taps] [join $selects] fb"
for {set level 0} {$level < 5} {incr level} {
    set inputs [expr {32 >> $level}]
    puts $f ""
    puts $f "* LEVEL $level"
    for {set j 0} {$j < $inputs} {incr j} {
        if {$level == 0} {set in t$j} else {set in stage$level\_$j}
        set half [expr {$j / 2}]
        if {$level == 4} {set out fb} else {set out stage[expr {$level + 1}]_$half}
        if {$j % 2} {set gate s$level} else {set gate s${level}b}
        set comment ""
        if {$level == 0 && $j == 0} {set comment " ; gates swing to VIN, so VGS stays above 1.9 V"}
        puts $f "Xswitch${level}_$j $in $gate $out vss sg13_hv_nmos w=1u l=0.45u$comment"
    }
}
puts $f ""
puts $f "* FEEDBACK DIVIDER"
puts $f "* The bottom plates sit on vout and vss to keep their parasitics off fb."
puts $f "Xfb_upper fb vout cap_cmim w=25.8u l=25.8u ; 1 pF, flat feedback factor above 0.5 MHz"
puts $f "Xfb_lower fb vss cap_cmim w=25.8u l=25.8u ; 1 pF"
puts $f ""
puts $f "* WIRE LOADS"
for {set level 1} {$level < 5} {incr level} {
    for {set j 0} {$j < (32 >> $level)} {incr j} {
        puts $f "Cwire_stage${level}_$j stage${level}_$j vss 2f"
    }
}
puts $f "Cwire_fb fb vss 20f ; route to the amplifier input"
puts $f "* Each select pair runs along the switches of its level and back to its latch."
foreach level {0 1 2 3 4} load {30f 20f 15f 10f 8f} {
    puts $f "Cwire_s$level s$level vss $load"
    puts $f "Cwire_s${level}b s${level}b vss $load"
}
puts $f ".ends trim_mux"
close $f
