# Model bench: block runs at the corner, the model's parameters from them, the
# model's load step and the same step on the transistors.

set root [pwd]
source [file join $root benches model parameters.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set dir [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set vdd [number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# NGSPICE
# A deck's first line is its title; the corner's models and the cells under
# test go in after it.
proc simulate {name text} {
    global dir header netlist
    set lines [split $text \n]
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join [lrange $lines 1 end] \n]
    puts $channel ".end"
    close $channel

    set log [file join $dir $name.log]
    set failed [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set output [read_file $log]
    if {$failed} {
        error "ngspice failed on $name.sp: $message"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error\y|fatal\y)|timestep too small|simulation\(s\) aborted|unable to open|no such command} $line]} {
            error "ngspice on $name.sp: [string trim $line]"
        }
    }
    return $output
}

# Lines put in right after a deck's title.
proc after_title {text extra} {
    set lines [split $text \n]
    return [join [linsert $lines 1 $extra] \n]
}

proc template {name} {
    global root
    return [read_file [file join $root benches model $name]]
}

if {[catch {
    # PASS DEVICE
    set log [simulate pass [template pass.sp]]
    lassign [current_table [read_rows [file join $dir pass_current.txt]] "pass current"] vsg current
    set parameters [dict create pass_vsg $vsg pass_id $current]
    set parameters [dict merge $parameters [gate_capacitances [echoed $log pass_capacitance 3]]]
    # The main path is read with the gate where the pass device carries 10 uA
    # and 20 mA, or at ground where it cannot carry 20 mA at all.
    set gate_high [expr {$vdd - [voltage_for_current $vsg $current 10e-6]}]
    if {[lindex $current end] >= 20e-3} {
        set gate_low [expr {$vdd - [voltage_for_current $vsg $current 20e-3]}]
    } else {
        set gate_low 0.0
        puts [format "note: the pass device carries %.3g mA at most" [expr {1000 * [lindex $current end]}]]
    }

    # AMPLIFIER
    set log [simulate ota [after_title [template ota.sp] ".param gate_low=$gate_low gate_high=$gate_high"]]
    lassign [lindex [echoed $log ota_rest 5] 0] nr ps da dl fr
    set low [read_rows [file join $dir ota_current_low.txt]]
    set high [read_rows [file join $dir ota_current_high.txt]]
    lassign [current_table $low "amplifier current"] input_error current_low
    lassign [current_table $high "amplifier current"] input_error_high current_high
    if {$input_error ne $input_error_high} {
        error "the two amplifier sweeps differ in their steps"
    }
    # i(vhold) flows from out into the source, so it is the current that lifts the gate.
    dict set parameters ota_error $input_error
    dict set parameters ota_current_low $current_low
    dict set parameters ota_current_high $current_high
    dict set parameters ota_out_low $gate_low
    dict set parameters ota_out_high $gate_high
    dict set parameters ota_pole [lindex [echoed $log ota_pole 1] 0 0]
    dict set parameters ota_cout [lindex [echoed $log ota_output 1] 0 0]
    dict set parameters nr_rest $nr
    dict set parameters ps_drop_rest [expr {$vdd - $ps}]
    dict set parameters myn_vgs_rest [expr {$da - $nr}]
    dict set parameters myp_vsg_rest [expr {$ps - $dl}]

    # FT&FC AND GATE ELEMENTS
    # The amplifier's own instances of C1, C2, Rn, Rp, MyN and MyP, and the pass
    # block's rz, cz, Cc and rc, each set alone.
    set lines [subcircuit_lines $netlist ota]
    set deck "* Ft&Fc and gate elements\n\nvc1 c1 0 dc 0 ac 1\nvc2 c2 0 dc 0 ac 1\nvrn rn 0 1\nvrp rp 0 1\n"
    append deck "vmyn_drain myn_drain 0 [expr {$fr - $nr}]\nvmyn_gate myn_gate 0 0\n"
    append deck "vmyp_supply myp_supply 0 $vdd\nvmyp_drain myp_drain 0 $gate_low\nvmyp_gate myp_supply myp_gate 0\n"
    set count 0
    set pass_lines [subcircuit_lines [file join $root spice pass.spice] pass]
    append deck "vcz cz 0 dc 0 ac 1\nvcc cc 0 dc 0 ac 1\nvrz rz 0 1\nvrc rc 0 1\n"
    foreach {block kind model nodes first second replacement} {
        amplifier c1 cap_cmim 2 nr vout "c1 0"
        amplifier c2 cap_cmim 2 ps vout "c2 0"
        amplifier rn rppd 3 nr vss "rn 0 0"
        amplifier rp rppd 3 ps vin "rp 0 0"
        pass cz cap_cmim 2 lag vin "cz 0"
        pass cc cap_cmim 2 gate miller "cc 0"
        pass rz rhigh 3 gate lag "rz 0 0"
        pass rc rppd 3 miller vout "rc 0 0"
    } {
        set found [devices_between [expr {$block eq "pass" ? $pass_lines : $lines}] $model $nodes $first $second]
        if {![llength $found]} {
            error "no $model between $first and $second in the $block"
        }
        foreach device $found {
            append deck "x$kind[incr count] $replacement $model [lindex $device 1]\n"
        }
    }
    foreach {kind model gate first second replacement} {
        myn sg13_hv_nmos da fr nr "myn_drain myn_gate 0 0"
        myp sg13_hv_pmos dl out ps "myp_drain myp_gate myp_supply myp_supply"
    } {
        set found [transistors $lines $model $gate $first $second]
        if {![llength $found]} {
            error "no $model with its gate on $gate between $first and $second in the amplifier"
        }
        foreach parameters_of $found {
            append deck "x$kind[incr count] $replacement $model $parameters_of\n"
        }
    }
    append deck {
.control
set num_threads=1
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vc1))) / (2 * pi * 1e6)
let c2 = abs(imag(i(vc2))) / (2 * pi * 1e6)
let cz = abs(imag(i(vcz))) / (2 * pi * 1e6)
let cc = abs(imag(i(vcc))) / (2 * pi * 1e6)
echo "element_capacitors $&c1 $&c2 $&cz $&cc"
destroy
op
echo "element_resistors $&i(vrn) $&i(vrp) $&i(vrz) $&i(vrc)"
destroy
dc vmyn_gate 0 1.5 0.005
wrdata myn_current.txt i(vmyn_drain)
destroy
dc vmyp_gate 0 1.5 0.005
wrdata myp_current.txt i(vmyp_drain)
.endc
}
    set log [simulate elements $deck]
    lassign [lindex [echoed $log element_capacitors 4] 0] c1 c2 cz cc
    lassign [lindex [echoed $log element_resistors 4] 0] current_rn current_rp current_rz current_rc
    dict set parameters c1 $c1
    dict set parameters c2 $c2
    dict set parameters rn [expr {1.0 / abs($current_rn)}]
    dict set parameters rp [expr {1.0 / abs($current_rp)}]
    dict set parameters lag_c $cz
    dict set parameters lag_r [expr {1.0 / abs($current_rz)}]
    dict set parameters miller_c $cc
    dict set parameters miller_r [expr {1.0 / abs($current_rc)}]
    lassign [current_table [read_rows [file join $dir myn_current.txt]] "MyN current" -1] x y
    dict set parameters myn_vgs $x
    dict set parameters myn_id $y
    lassign [current_table [read_rows [file join $dir myp_current.txt]] "MyP current"] x y
    dict set parameters myp_vsg $x
    dict set parameters myp_id $y

    # DIVIDER
    set wanted {}
    foreach line [subcircuit_lines [file join $root spice ambro_analog.spice] ambro_analog] {
        if {[lindex $line 0] in {xdivider xcff xmux}} {
            lappend wanted $line
        }
    }
    if {[llength $wanted] != 3} {
        error "the divider, its lead capacitor and the mux are not all in the analog core"
    }
    set log [simulate divider [after_title [template divider.sp] "vground vss 0 0\n[join $wanted \n]"]]
    set parameters [dict merge $parameters \
        [divider_parameters [echoed $log divider_tap 4] [lindex [echoed $log divider_lead 5] 0] 1.2]]
    write_parameters [file join $dir model.parameters] $parameters

    # MODEL
    set binary [file join $dir load_step_tb]
    exec -ignorestderr iverilog -g2012 -o $binary "-Pload_step_tb.PARAMETERS=\"[file join $dir model.parameters]\"" \
        [file join $root model ambro_model.sv] [file join $root rtl trim_ctrl.sv] \
        [file join $root benches model load_step_tb.sv] 2>@1
    set output [exec -ignorestderr vvp -n $binary +vin=$vdd "+waveform=[file join $dir model_vout.txt]" 2>@1]
    puts $output
    if {![regexp {model_final_code = \d+} $output]} {
        error "the model's run ended before its load step"
    }
    lassign [excursions [read_rows [file join $dir model_vout.txt]] 60e-6] model_under model_over

    # TRANSISTORS
    set core {}
    foreach line [split [read_file [file join $root spice ambro_analog.spice]] \n] {
        if {![string match -nocase .include* $line]} {
            lappend core $line
        }
    }
    set deck [read_file [file join $root benches load_step.sp]]
    foreach {old new} [list \
        ".include ../spice/ambro_analog.spice" ".include $cells\n[join $core \n]" \
        ".include nodeset.inc" ".include [file join $root benches nodeset.inc]" \
        "tran 5n 50u" "tran 5n 50u\nwrdata transistor_vout.txt v(vout)"] {
        if {[string first $old $deck] < 0} {
            error "the load-step bench has no line '$old'"
        }
        set deck [string map [list $old $new] $deck]
    }
    set log [simulate transistors $deck]
    if {![regexp {undershoot_mv\s*=} $log]} {
        error "the transistor load step printed no undershoot"
    }
    lassign [excursions [read_rows [file join $dir transistor_vout.txt]] 10e-6] transistor_under transistor_over
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# FIGURES
puts [format "model_undershoot_mv = %.4g" $model_under]
puts [format "model_overshoot_mv = %.4g" $model_over]
puts [format "transistor_undershoot_mv = %.4g" $transistor_under]
puts [format "transistor_overshoot_mv = %.4g" $transistor_over]
puts [format "undershoot_error_pct = %.4g" [error_pct $model_under $transistor_under]]
puts [format "overshoot_error_pct = %.4g" [error_pct $model_over $transistor_over]]
