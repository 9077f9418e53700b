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
# Taps of 0.5 / (1 + 0.004 (code - 16)) with 0.45 of the 0.6 V reference on top,
# and a lead beta(s) = 0.55 + (0.5 - 0.55) / (1 + s tau).
proc tap_lines {} {
    set lines {}
    for {set code 0} {$code < 32} {incr code} {
        set fb [expr {1.2 * 0.5 / (1 + 0.004 * ($code - 16))}]
        lappend lines [list $code [expr {$fb + 0.45 * 0.6}] 0.5988 -2e-6 0.6 $fb]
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

test divider-known {taps, share of the reference, fixed tap, divider resistance and lead} -body {
    set result [divider_parameters [tap_lines] [lead_line 400e-9] 1.2]
    list [format %.4f [lindex [dict get $result beta_code] 16]] \
        [format %.4f [lindex [dict get $result beta_code] 31]] [format %.4f [dict get $result ref_share]] \
        [format %.4f [dict get $result fix_ratio]] [format %.0f [dict get $result divider_r]] \
        [format %.3g [dict get $result lead_tau]] [format %.3g [dict get $result fix_tau]]
} -result {0.5000 0.4717 0.4500 0.4990 600000 4e-07 7.96e-08}

test divider-ref-swapped {fb with the reference below fb without it fails} -body {
    set lines [lmap line [tap_lines] {
        lassign $line code fb fix current ref without
        list $code $without $fix $current $ref $fb
    }]
    divider_parameters $lines [lead_line 400e-9] 1.2
} -returnCodes error -match glob -result {*share of -0.45 of the reference}

test divider-no-ref {a reference of 0 V in the tap line of code 16 fails} -body {
    divider_parameters [lreplace [tap_lines] 16 16 {16 0.6 0.5988 -2e-6 0.0 0.6}] [lead_line 400e-9] 1.2
} -returnCodes error -match glob -result {reference at 0.0 V*}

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

test network-schematic {the input network from fb, up to ref and vss} -body {
    set lines [subcircuit_lines [file join $cases model_ota.spice] ota]
    lsort [lmap line [passive_network $lines fb {ref vss vin vout}] {lindex $line 0}]
} -result {xclp xratt xrlp xrref}

test network-extracted {extracted units with their ends either way round} -body {
    set lines [subcircuit_lines [file join $cases model_ota_extracted.spice] ota]
    lsort [lmap line [passive_network $lines fb {ref vss vin vout}] {lindex $line 0}]
} -result {X201 X202 X203 X204}

test network-absent {a net without resistors or capacitors fails} -body {
    passive_network [subcircuit_lines [file join $cases model_ota.spice] ota] da {ref vss vin vout}
} -returnCodes error -match glob -result {no resistor or capacitor on da}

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

# BOOST
# A synthetic boost run: each step holds fb - ref for 0.5 us, fb - fbs decays
# with the step's tau, and the current follows dead zone, slope and limit with
# first-order on and off times. Sizes in mV; rows every nanosecond.
proc boost_rows {steps} {
    set rows {}
    set time 0.0
    set current 0.0
    foreach step $steps {
        lassign $step size tau on off dead slope limit
        set size [expr {$size * 1e-3}]
        for {set k 0} {$k < 3000} {incr k} {
            set step_at [expr {$k >= 1000 && $k < 1500 ? $size : 0.0}]
            set pair_error [expr {$step_at == 0 ? 0.0 : $size * exp(-($k - 1000) * 1e-9 / $tau)}]
            set sign [expr {$size < 0 ? -1 : 1}]
            set target [expr {$sign * [boost_current $dead $slope $limit [expr {abs($pair_error)}]]}]
            set constant [expr {abs($target) > abs($current) ? $on : $off}]
            set current [expr {$current + ($target - $current) * (1 - exp(-1e-9 / $constant))}]
            lappend rows [list $time $current $time $pair_error $time $step_at]
            set time [expr {$time + 1e-9}]
        }
    }
    return $rows
}

# Sink: 8 mV, 0.5 mA/V, 30 uA; source: 15 mV, 2 mA/V, 120 uA.
proc boost_run {sizes {tau 2e-6}} {
    boost_rows [lmap size $sizes {
        if {$size < 0} {
            list $size $tau 40e-9 20e-9 8e-3 0.5e-3 30e-6
        } else {
            list $size $tau 50e-9 25e-9 15e-3 2e-3 120e-6
        }
    }]
}

test boost-steps {steps are found by their size} -body {
    set rows [boost_run {-60 30}]
    lmap step [boost_steps $rows] {
        lassign $step first last
        list $first $last [format %.3f [step_size $rows $first $last]]
    }
} -result {{1000 1499 -0.060} {4000 4499 0.030}}

test boost-steps-open {a waveform that ends within a step fails} -body {
    boost_steps [lrange [boost_run {-60}] 0 1200]
} -returnCodes error -match glob -result {*ends within a step}

test boost-steps-none {a waveform without steps fails} -body {
    boost_steps [lrange [boost_run {-60}] 0 900]
} -returnCodes error -result {no fb step in the waveform}

test boost-peak {the peak lies on the static curve at the error of its time} -body {
    set rows [boost_run {60}]
    lassign [boost_peak $rows 1000 1499 1e-6] peak pair_error
    set expected [boost_current 15e-3 2e-3 120e-6 $pair_error]
    list [format %.1f [expr {1e6 * $peak}]] [expr {abs($peak - $expected) < 0.01 * $expected}]
} -result {69.4 1}

test boost-peak-order {the larger of two peaks and its own error, in either order} -body {
    set first {{0 5e-6 0 0.040 0 0.05} {1e-9 8e-6 1e-9 0.030 1e-9 0.05}}
    set second {{0 8e-6 0 0.030 0 0.05} {1e-9 5e-6 1e-9 0.040 1e-9 0.05}}
    list [boost_peak $first 0 1 1e-7] [boost_peak $second 0 1 1e-7]
} -result {{8e-6 0.030} {8e-6 0.030}}

test boost-peak-dead-zone {under the floor the current is 0 up to the largest error} -body {
    lassign [boost_peak [boost_run {-6}] 1000 1499 1e-6] peak pair_error
    list $peak [format %.4f $pair_error]
} -result {0.0 -0.0060}

test boost-peak-sign {a source current on a negative step fails} -body {
    set rows [lmap row [boost_run {-60}] {lreplace $row 5 5 [expr {-[lindex $row 5]}]}]
    boost_peak $rows 1000 1499 1e-6
} -returnCodes error -match glob -result {a step of 60.0 mV gives -*}

test boost-times {on and off time constants of a first-order response} -body {
    lassign [boost_times [boost_run {60} 1.0] 1000 1499 2999] on off
    list [expr {abs($on - 50e-9) < 2e-9}] [expr {abs($off - 25e-9) < 1e-9}]
} -result {1 1}

test boost-times-no-fall {a current that does not fall after the step fails} -body {
    set rows [boost_run {60} 1.0]
    boost_times $rows 1000 1499 1510
} -returnCodes error -match glob -result {*does not fall*}

test high-pass {fbs's time constant from the decay of fb - fbs} -body {
    format %.3g [high_pass_tau [boost_run {60}] 1000 1499]
} -result 2e-06

test high-pass-growing {an error that grows over the step fails} -body {
    high_pass_tau [boost_run {60} -2e-6] 1000 1499
} -returnCodes error -match glob -result {fb - fbs goes from*}

proc curve_points {errors} {
    lmap error $errors {list $error [boost_current 0.01 2e-3 100e-6 $error]}
}

test boost-curve {dead zone, slope and limit come back from their own curve} -body {
    lassign [boost_curve [curve_points {0.008 0.015 0.02 0.03 0.045 0.06 0.09 0.12}] test] dead slope limit
    list [format %.2f [expr {1000 * $dead}]] [format %.2f [expr {1000 * $slope}]] [format %.1f [expr {1e6 * $limit}]]
} -result {10.00 2.00 100.0}

test boost-curve-few {two steps beyond the dead zone are too few} -body {
    boost_curve [curve_points {0.005 0.008 0.02 0.03}] test
} -returnCodes error -match glob -result {test side: 2 steps beyond the dead zone, 3 needed}

test boost-curve-garbled {currents that fall as the error grows fail} -body {
    boost_curve {{0.015 100e-6} {0.02 1e-6} {0.03 90e-6} {0.045 2e-6} {0.06 80e-6}} test
} -returnCodes error -match glob -result {test side: the steps miss*}

# Both sides at once, with the 2 us of fbs on the 120 mV steps and 1 us on the
# others, so only the largest step gives 2 us.
proc boost_full {sizes} {
    boost_rows [lmap size $sizes {
        set tau [expr {abs($size) == 120 ? 2e-6 : 1e-6}]
        if {$size < 0} {
            list $size $tau 40e-9 20e-9 8e-3 0.5e-3 30e-6
        } else {
            list $size $tau 50e-9 25e-9 15e-3 2e-3 120e-6
        }
    }]
}

proc boost_summary {parameters} {
    set result {}
    foreach side {sink source} {
        lappend result [format %.1f [expr {1000 * [dict get $parameters boost_${side}_dead]}]] \
            [format %.2f [expr {1000 * [dict get $parameters boost_${side}_slope]}]] \
            [format %.0f [expr {1e6 * [dict get $parameters boost_${side}_limit]}]]
    }
    lappend result [format %.2g [dict get $parameters boost_tau]]
}

test boost-parameters {both sides and fbs from one run} -body {
    boost_summary [boost_parameters [boost_full {-120 -60 -30 -15 -5 5 15 30 60 120}]]
} -result {8.0 0.50 30 15.0 2.00 120 2e-06}

test boost-parameters-reversed {the largest step is found in either order} -body {
    boost_summary [boost_parameters [boost_full {-5 -15 -30 -60 -120 120 60 30 15 5}]]
} -result {8.0 0.50 30 15.0 2.00 120 2e-06}

# The 60 mV steps switch twice as slowly as the others, so only the step
# nearest 60 mV gives 80 ns on and 40 ns off.
proc boost_timed {sizes} {
    boost_rows [lmap size $sizes {
        set scale [expr {abs($size) == 60 ? 2 : 1}]
        list $size 1.0 [expr {$scale * 40e-9}] [expr {$scale * 20e-9}] 8e-3 0.5e-3 30e-6
    }]
}

test boost-timing-step {on and off times of the step nearest 60 mV} -body {
    set forward [boost_parameters [boost_timed {-90 -60 -45 -30 30 45 60 90}]]
    set backward [boost_parameters [boost_timed {90 60 45 30 -30 -45 -60 -90}]]
    lmap parameters [list $forward $backward] {
        lmap name {boost_sink_on boost_sink_off boost_source_on boost_source_off} expected {80 40 80 40} {
            expr {abs(1e9 * [dict get $parameters $name] - $expected) < 2}
        }
    }
} -result {{1 1 1 1} {1 1 1 1}}

test boost-no-source {a run without source current fails} -body {
    boost_parameters [lmap row [boost_full {-60 -30 -15 15 30 60}] {
        if {[lindex $row 5] > 0} {lreplace $row 1 1 0.0} else {set row}
    }]
} -returnCodes error -result {no boost current on the source side}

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
} -returnCodes error -match glob -result {*holds 2 of the 42 parameters*}

cleanupTests
