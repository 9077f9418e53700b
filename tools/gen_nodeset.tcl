#!/usr/bin/env tclsh
# Types out benches/nodeset.inc: first guesses (.nodeset) for the operating
# point of the analog core at code 16, one value a node for each corner of the
# specification and each of two loads, 10 uA and 20 mA. The deck picks them by
# its supply and its load at t = 0, given as the parameters guess_vin (V) and
# guess_ma (mA). The gate and vout guesses are written as the parameters
# guess_gate and guess_vout, since each deck names its own gate net.
#
# Usage: tclsh tools/gen_nodeset.tcl ROOT
# For each corner and load it runs benches/settle.sp (a start-up transient)
# with the kit's models in build/nodeset/CORNER_LOAD and reads the last point
# of the ASCII raw file. Circuit nodes under xdut. are kept; the internal nodes of
# the kit's compact models (names with #) are left out, and so are the nodes inside
# the kit devices of the drawn amplifier (xdut.xota.X.N), which its extracted
# netlist does not have. Any missing file, failed run or unread line stops the
# script with an error.

proc fail {msg} { puts stderr "gen_nodeset: $msg"; exit 1 }

# Reads the last complete point of an ASCII raw file: dict node -> value.
proc last_point {raw} {
    if {[catch {open $raw r} f]} { fail "cannot read $raw" }
    set names {}
    set nvars -1
    set state header
    set values {}
    set last {}
    while {[gets $f line] >= 0} {
        switch $state {
            header {
                if {[regexp {^No\. Variables:\s+(\d+)} $line -> nvars]} continue
                if {[string match "Flags:*complex*" $line]} { fail "$raw holds a complex plot" }
                if {$line eq "Variables:"} { set state vars }
            }
            vars {
                if {$line eq "Values:"} {
                    if {[llength $names] != 2 * $nvars} { fail "$raw names [expr {[llength $names] / 2}] of $nvars variables" }
                    set state values
                    continue
                }
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] != 3} { fail "unread variable line in $raw: $line" }
                lappend names [lindex $fields 1] [lindex $fields 2]
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] == 0} continue
                if {[llength $fields] == 2} {
                    if {[llength $values] == $nvars} { set last $values }
                    set values [list [lindex $fields 1]]
                } elseif {[llength $fields] == 1} {
                    lappend values [lindex $fields 0]
                } else {
                    fail "unread value line in $raw: $line"
                }
            }
        }
    }
    close $f
    if {[llength $values] == $nvars} { set last $values }
    if {$nvars < 1 || [llength $last] != $nvars} { fail "$raw has no complete point" }
    set point [dict create]
    foreach {name kind} $names value $last {
        if {$kind ne "voltage"} continue
        if {![regexp {^v\((.*)\)$} $name -> node]} continue
        if {[string first "#" $node] >= 0} continue
        if {[string match "xdut.xota.*.*" $node]} continue
        if {![string match "xdut.*" $node] && $node ni {gate vout}} continue
        if {![string is double -strict $value]} { fail "value of $node in $raw is not a number: $value" }
        dict set point $node $value
    }
    if {[dict size $point] == 0} { fail "no node under xdut. in $raw" }
    return $point
}

if {[llength $argv] != 1} { fail "usage: gen_nodeset.tcl ROOT" }
set root [file normalize [lindex $argv 0]]
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
foreach need [list $models/cornerMOShv.lib $cells $root/benches/settle.sp] {
    if {![file exists $need]} { fail "missing $need" }
}

# The corners of the specification: name, process, models, temperature, VIN.
set corners {
    tt        tt  {res_typ cap_typ hbt_typ dio_tt}  27 3.3
    slow_cold ss  {res_wcs cap_wcs hbt_wcs dio_ss} -40 2.5
    fast_hot  ff  {res_bcs cap_bcs hbt_bcs dio_ff} 125 3.6
}

set deck [open $root/benches/settle.sp r]
set body [read $deck]
close $deck
set body [string map [list "../spice/" "$root/spice/"] $body]

# Writes a deck for each corner and load, runs the six in parallel (one
# ngspice thread each), then reads them.
set loads {low 0.01 high 20}
set jobs {}
foreach {corner process rest temp vdd} $corners {
  foreach {load ma} $loads {
    set dir $root/build/nodeset/${corner}_$load
    file mkdir $dir
    set f [open $dir/.spiceinit w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    foreach lib [lsort [glob $osdi/*.osdi]] { puts $f "osdi $lib" }
    close $f
    set f [open $dir/run.sp w]
    puts $f "* settle at $corner"
    puts $f ".lib $models/cornerMOSlv.lib mos_$process"
    puts $f ".lib $models/cornerMOShv.lib mos_$process"
    lassign $rest res cap hbt dio
    puts $f ".lib $models/cornerRES.lib $res"
    puts $f ".lib $models/cornerCAP.lib $cap"
    puts $f ".lib $models/cornerHBT.lib $hbt"
    puts $f ".lib $models/cornerDIO.lib $dio"
    puts $f ".include $cells"
    puts $f ".option seed=1 method=gear reltol=1e-4 rshunt=1e12"
    puts $f ".temp $temp"
    puts $f ".param vdd=$vdd vref=0.6 vclk=1.2 settle_ma=$ma"
    puts $f $body
    close $f
    file delete -force $dir/settle.raw $dir/rc
    lappend jobs "(cd '$dir' && ngspice -b run.sp > run.log 2>&1; echo \$? > rc) &"
  }
}
if {[catch {exec sh -c "[join $jobs { }] wait"} err]} { fail "could not run ngspice: $err" }

set points [dict create]
foreach {corner process rest temp vdd} $corners {
  foreach {load ma} $loads {
    set dir $root/build/nodeset/${corner}_$load
    if {[catch {open $dir/rc r} f]} { fail "no exit code from the run at $corner, $load load" }
    set rc [string trim [read $f]]
    close $f
    if {$rc ne "0"} { fail "ngspice failed at $corner, $load load, see $dir/run.log" }
    dict set points $corner $load [last_point $dir/settle.raw]
  }
}

# One guess a node: the slow corner below 2.9 V, the fast one above 3.45 V,
# else tt; the 20 mA state above 1 mA, else the 10 uA state.
proc pick {points node} {
    set v {}
    foreach corner {slow_cold fast_hot tt} {
        foreach load {high low} {
            if {![dict exists $points $corner $load $node]} { fail "node $node is missing at $corner, $load load" }
            dict set v $corner $load [format %.5g [dict get $points $corner $load $node]]
        }
    }
    set by_load {}
    foreach corner {slow_cold fast_hot tt} {
        dict set by_load $corner "(guess_ma > 1 ? [dict get $v $corner high] : [dict get $v $corner low])"
    }
    return "guess_vin < 2.9 ? [dict get $by_load slow_cold] : guess_vin > 3.45 ? [dict get $by_load fast_hot] : [dict get $by_load tt]"
}

set nodes [lsort [dict keys [dict get $points tt low]]]
foreach need {gate vout} { if {$need ni $nodes} { fail "no $need in the settled runs" } }
set out [open $root/benches/nodeset.inc w]
puts $out "* Typed out by tools/gen_nodeset.tcl from benches/settle.sp at tt, slow_cold and"
puts $out "* fast_hot, 10 uA and 20 mA. Edit the script or the deck, not this file. First"
puts $out "* guesses only: every bench still solves its own operating point and checks"
puts $out "* the state it needs. The deck sets guess_vin and guess_ma."
foreach node {gate vout} {
    puts $out ".param guess_$node={[pick $points $node]}"
}
foreach node $nodes {
    if {$node in {gate vout}} continue
    puts $out ".nodeset v($node)={[pick $points $node]}"
}
close $out
puts "gen_nodeset: [expr {[llength $nodes] - 2}] nodes written to benches/nodeset.inc"
