package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model parameters.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory model_bench]

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# READING
test rows-read {wrdata columns come back as numbers} -body {
    lmap row [read_rows [write_text rows.txt " 0.0 1e-6\n 0.01 2e-6\n"]] {lmap value $row {format %.3g $value}}
} -result {{0 1e-06} {0.01 2e-06}}

test rows-missing {a missing file fails} -body {
    read_rows [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*is missing}

test rows-garbled {a word among the numbers fails} -body {
    read_rows [write_text garbled.txt "0.0 1e-6\n0.01 nan\n"]
} -returnCodes error -match glob -result {*not a number}

test rows-short {a row with a missing column fails} -body {
    read_rows [write_text short.txt "0.0 1e-6\n0.01\n"]
} -returnCodes error -match glob -result {*does not have 2 columns}

test echoed-values {only lines that start with the key are read} -body {
    echoed "pole = 3\nota_pole 1.5e6\nnoise\nota_pole 2e6\n" ota_pole 1
} -result {1500000.0 2000000.0}

test echoed-absent {a log without the key fails} -body {
    echoed "ota_rest 1 2 3\n" ota_pole 1
} -returnCodes error -match glob -result {no 'ota_pole' line*}

test echoed-count {a line with too few values fails} -body {
    echoed "ota_rest 1 2\n" ota_rest 3
} -returnCodes error -match glob -result {*does not have 3 values*}

# TABLES
test current-sign {a current read out of a source is turned positive} -body {
    lmap column [current_table {{0.0 -1e-6} {0.5 -4e-6}} test -1] {lmap value $column {format %.3g $value}}
} -result {{0 0.5} {1e-06 4e-06}}

test current-uneven {an uneven sweep fails} -body {
    current_table {{0.0 1e-6} {0.5 2e-6} {1.2 3e-6}} test
} -returnCodes error -match glob -result {*not evenly spaced*}

test current-falling {a falling sweep fails} -body {
    current_table {{0.5 1e-6} {0.0 2e-6}} test
} -returnCodes error -match glob -result {*does not rise}

# An exponential device, 1 uA at 0 V and a decade every 115 mV: 100 uA lies at 230 mV.
test voltage-exponential {the voltage for a current is read in the logarithm} -body {
    set xs {}
    set currents {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend xs [expr {0.05 * $k}]
        lappend currents [expr {1e-6 * exp(0.05 * $k / 0.05)}]
    }
    format %.4f [voltage_for_current $xs $currents 1e-4]
} -result 0.2303

test voltage-unreached {a current the table never reaches fails} -body {
    voltage_for_current {0.0 0.1} {1e-6 2e-6} 1e-3
} -returnCodes error -match glob -result {*never reaches*}

# PASS DEVICE
test capacitance-split {the gate's share to VIN is the whole less the share to vout} -body {
    set result [gate_capacitances {{0.0 5e-12 4e-12} {0.3 7e-12 4.5e-12}}]
    list [dict get $result cap_vsg] [lmap value [dict get $result cap_gate] {format %.3g $value}] \
        [dict get $result cap_miller]
} -result {{0.0 0.3} {1e-12 2.5e-12} {4e-12 4.5e-12}}

test capacitance-swapped {a share to vout above the whole fails} -body {
    gate_capacitances {{0.0 4e-12 5e-12}}
} -returnCodes error -match glob -result {*to vout of*}

# DIVIDER
# Taps of 0.5 / (1 + 0.004 (code - 16)) and a lead beta(s) = 0.55 + (0.5 - 0.55) / (1 + s tau).
proc tap_lines {} {
    set lines {}
    for {set code 0} {$code < 32} {incr code} {
        set fb [expr {1.2 * 0.5 / (1 + 0.004 * ($code - 16))}]
        lappend lines [list $code $fb 0.5988 -2e-6]
    }
    return $lines
}

proc lead_line {tau} {
    set omega [expr {2 * acos(-1) * 1e5}]
    set denominator [expr {1 + ($omega * $tau) ** 2}]
    set real [expr {0.55 - 0.05 / $denominator}]
    set imaginary [expr {0.05 * $omega * $tau / $denominator}]
    return [list 0.5 0.55 $real $imaginary 2e6]
}

test divider-known {taps, fixed tap, divider resistance and lead} -body {
    set result [divider_parameters [tap_lines] [lead_line 400e-9] 1.2]
    list [format %.4f [lindex [dict get $result beta_code] 16]] \
        [format %.4f [lindex [dict get $result beta_code] 31]] \
        [format %.4f [dict get $result fix_ratio]] [format %.0f [dict get $result divider_r]] \
        [format %.3g [dict get $result lead_tau]] [format %.3g [dict get $result fix_tau]]
} -result {0.5000 0.4717 0.4990 600000 4e-07 7.96e-08}

test divider-lead-sign {a lag in place of a lead fails} -body {
    lassign [lead_line 400e-9] slow fast real imaginary pole
    divider_parameters [tap_lines] [list $slow $fast $real [expr {-$imaginary}] $pole] 1.2
} -returnCodes error -match glob -result {*negative time constant}

test divider-missing-code {a missing tap line fails} -body {
    divider_parameters [lreplace [tap_lines] 5 5] [lead_line 400e-9] 1.2
} -returnCodes error -match glob -result {*code 6 where 5 was due}

# NETLIST
test netlist-schematic {C1 and MyN of a hand-written subcircuit} -body {
    set lines [subcircuit_lines [file join $cases model_ota.spice] ota]
    list [devices_between $lines cap_cmim 2 nr vout] [transistors $lines sg13_hv_nmos da fr nr]
} -result {{{{nr vout} {w=164u l=164u}}} {{w=30u l=0.5u ng=6}}}

test netlist-extracted {extracted units with drain and source either way round} -body {
    set lines [subcircuit_lines [file join $cases model_ota_extracted.spice] ota]
    list [llength [devices_between $lines cap_cmim 2 nr vout]] [llength [transistors $lines sg13_hv_nmos da fr nr]] \
        [devices_between $lines rppd 3 nr vss]
} -result {2 2 {{{nr vss vss} {l=9u w=0.5u}}}}

test netlist-absent {a subcircuit that is not there fails} -body {
    subcircuit_lines [file join $cases model_ota.spice] pass
} -returnCodes error -match glob -result {no subcircuit pass*}

# LOAD STEP
# vout sits at 1.2 V, dips after the step at 10 us, settles at 1.19 V, then
# peaks after the return at 30 us and settles at 1.2 V again.
proc step_rows {dips peaks} {
    set rows {{0 1.2} {10e-6 1.2}}
    set time 11e-6
    foreach dip $dips {
        lappend rows [list $time $dip]
        set time [expr {$time + 2e-6}]
    }
    lappend rows {20e-6 1.19} {30e-6 1.19}
    set time 31e-6
    foreach peak $peaks {
        lappend rows [list $time $peak]
        set time [expr {$time + 2e-6}]
    }
    lappend rows {40e-6 1.2} {50e-6 1.2}
    return $rows
}

test excursion-known {undershoot from the level before, overshoot from the level at load} -body {
    lmap value [excursions [step_rows 1.1 1.25] 10e-6] {format %.1f $value}
} -result {100.0 60.0}

test excursion-deeper-first {the deepest dip and highest peak, coming first} -body {
    lmap value [excursions [step_rows {1.05 1.1} {1.3 1.25}] 10e-6] {format %.1f $value}
} -result {150.0 110.0}

test excursion-deeper-last {the deepest dip and highest peak, coming last} -body {
    lmap value [excursions [step_rows {1.1 1.05} {1.25 1.3}] 10e-6] {format %.1f $value}
} -result {150.0 110.0}

test excursion-short {a waveform that ends before the windows fails} -body {
    excursions [lrange [step_rows 1.1 1.25] 0 4] 10e-6
} -returnCodes error -match glob -result {*does not cover*}

test error-known {error of the model against the transistors} -body {
    list [error_pct 110.0 100.0] [error_pct 90.0 100.0]
} -result {10.0 10.0}

test error-no-step {no transistor excursion fails} -body {
    error_pct 10.0 0.0
} -returnCodes error -match glob -result {*transistor excursion*}

# PARAMETER FILE
test parameter-file {one line a parameter, with its count} -body {
    set path [file join $scratch model.parameters]
    write_parameters $path [dict create c1 4e-11 beta_code {0.5 0.49}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -result "c1 1 4e-11\nbeta_code 2 0.5 0.49\n"

# The model itself stops on a parameter file that it cannot use.
proc model_run {parameters} {
    global root scratch
    set binary [file join $scratch model_tb]
    exec iverilog -g2012 -o $binary "-Pload_step_tb.PARAMETERS=\"$parameters\"" \
        [file join $root model ambro_model.sv] [file join $root rtl trim_ctrl.sv] \
        [file join $root benches model load_step_tb.sv]
    exec vvp -n $binary +vin=3.3 "+waveform=[file join $scratch model_vout.txt]"
}

test model-missing-file {a missing parameter file stops the model} -body {
    model_run [file join $scratch absent.parameters]
} -returnCodes error -match glob -result {*cannot open*}

test model-garbled-file {a word in place of a value stops the model} -body {
    model_run [write_text garbled.parameters "c1 1 4e-11\nc2 1 fourty\n"]
} -returnCodes error -match glob -result {*too few values*}

test model-short-file {a file with a parameter missing stops the model} -body {
    model_run [write_text short.parameters "c1 1 4e-11\nc2 1 4e-11\n"]
} -returnCodes error -match glob -result {*holds 2 of the 34 parameters*}

cleanupTests
