package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set case [file join $root tests cases plots]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

# The readers need no matplotlib, so plain python3 imports the script
proc call {expression} {
    set code "import sys; sys.path.insert(0, '[file join $::root tools]'); import plots; print($expression)"
    set status [catch {exec $::python -c $code 2>@1} output]
    return [list $status $output]
}

test wave_columns {a wrdata file gives its columns by name} -body {
    call "plots.read_wrdata('[file join $case wave.txt]', \['time', 'v(vout)', 'v(out)'\])\['v(out)'\]"
} -result {0 {[2.5, 1.5, 2.0]}}

test wave_short_line {a line with a missing column fails} -body {
    lindex [call "plots.read_wrdata('[file join $case wave_short_line.txt]', \['time', 'v(vout)', 'v(out)'\])"] 0
} -result 1

test wave_missing {a wrdata file that is not there fails} -body {
    lindex [call "plots.read_wrdata('[file join $case nothing.txt]', \['time'\])"] 0
} -result 1

test wave_wrong_names {a header of another width fails} -body {
    lindex [call "plots.read_wrdata('[file join $case wave.txt]', \['time', 'v(vout)'\])"] 0
} -result 1

test code_bits {the code is decoded with trim_code0 as the least significant bit} -body {
    # 19 and 25 are each other's bit reversal, so a swapped order reads 25 and 19
    call "plots.decode_code({'v(trim_code0)': \[1.2, 1.2\], 'v(trim_code1)': \[1.2, 0\], 'v(trim_code2)': \[0, 0\], 'v(trim_code3)': \[0, 1.2\], 'v(trim_code4)': \[1.2, 1.2\]})"
} -result {0 {[19, 25]}}

test first_rise {the first rise through the threshold is taken, not a later one} -body {
    call "plots.first_rise(\[0, 1, 2, 3, 4\], \[0, 0.2, 1.0, 0.1, 1.2\], 0.5)"
} -result {0 2}

test no_rise {a trace that only falls fails} -body {
    lindex [call "plots.first_rise(\[0, 1, 2\], \[1.0, 0.5, 0.0\], 0.7)"] 0
} -result 1

test model_pairs {the model's vout is read in seconds and volts} -body {
    call "plots.read_pairs('[file join $case model_vout.txt]')"
} -result {0 {([0.0, 1e-05, 2e-05], [1.2, 1.1, 1.25])}}

test model_garbled {a model file with a third column fails} -body {
    lindex [call "plots.read_pairs('[file join $case model_vout_garbled.txt]')"] 0
} -result 1

test model_missing {a model file that is not there fails} -body {
    lindex [call "plots.read_pairs('[file join $case nothing.txt]')"] 0
} -result 1

test board_values {capacitor and current values carry their prefixes} -body {
    call "\[plots.value(text) for text in ('300p', '1u', '20m', '1f')\]"
} -result {0 {[3e-10, 1e-06, 0.02, 1e-15]}}

cleanupTests
