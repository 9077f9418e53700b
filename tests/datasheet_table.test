package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tools datasheet_table.py]
set case [file join $root tests cases datasheet]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

# Runs from the project's root, where the case's include path points
proc run_table {run {config {}}} {
    if {$config eq {}} { set config [file join $::case config.toml] }
    set here [pwd]
    cd $::root
    set status [catch {exec $::python $::script $run $config --name "test run" 2>@1} output]
    cd $here
    return [list $status $output]
}

# Min, Typ, Max and Status of one row of the table
proc cells {output row} {
    foreach line [split $output \n] {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[lindex $fields 1] eq $row} {
            return [list [lindex $fields 3] [lindex $fields 4] [lindex $fields 5] [lindex $fields 8] [lindex $fields 9]]
        }
    }
    return {}
}

# Copy of the case's run with values.csv replaced
proc garbled_run {name text} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::case run] $folder
    set channel [open [file join $folder spec values.csv] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

set scratch [makeDirectory datasheet_cases]
set good [run_table [file join $case run]]

test runs {the case's run gives a table} -body {
    lindex $good 0
} -result 0

test rising {values rising over the corners give min, the tt value and max} -body {
    cells [lindex $good 1] rising
} -result {1.5 2.5 9.5 met {extracted ota}}

test falling {the same values falling over the corners give the same min and max} -body {
    cells [lindex $good 1] falling
} -result {1.5 2.5 9.5 {**missed**, pending} {extracted ota}}

test samples {with only samples at tt the typical value is their mean} -body {
    cells [lindex $good 1] spread
} -result {0.25 {2 (mean)} 8 **missed** {extracted ota}}

test grid {several conditions at tt leave no typical value} -body {
    cells [lindex $good 1] grid
} -result {30 – 60 **missed** {extracted ota}}

test schematic {a bench without an extracted cell is a schematic figure} -body {
    cells [lindex $good 1] {offset (own)}
} -result {-0.5 -0.5 0.75 met schematic}

test model_source {the model bench's rows name the netlist its parameters come from} -body {
    cells [lindex $good 1] agreement
} -result {1.5 1.5 3.5 met {model, from extracted ota}}

test logic_source {the controller's bench is a figure of the model} -body {
    cells [lindex $good 1] unknown
} -result {0 0 0 met model}

test flow_source {the flow's rows come from the routed layout} -body {
    cells [lindex $good 1] slack
} -result {149.5 149.5 149.5 met {routed layout}}

test stretch {a stretch row takes its status from the notes} -body {
    cells [lindex $good 1] {offset_stretch (stretch)}
} -result {-0.5 -0.5 0.75 {**missed**, stretch} schematic}

test absent {a row without values is named below the table} -body {
    regexp {Not measured in this run: absent\.} [lindex $good 1]
} -result 1

test missing_values {a run without values.csv fails} -body {
    set folder [garbled_run missing ""]
    file delete [file join $folder spec values.csv]
    lindex [run_table $folder] 0
} -result 1

test garbled_value {a value that is not a number fails} -body {
    lindex [run_table [garbled_run word "row,where,value,unit,netlist\nrising,tt,2.5x,mV,schematic\n"]] 0
} -result 1

test garbled_place {a place that cannot be read fails} -body {
    lindex [run_table [garbled_run place "row,where,value,unit,netlist\nrising,tt at 3.3 V,2.5,mV,schematic\n"]] 0
} -result 1

test no_header {a file without its header fails} -body {
    lindex [run_table [garbled_run header "rising,tt,2.5,mV,schematic\n"]] 0
} -result 1

test stray_row {a row that the configuration lacks fails} -body {
    lindex [run_table [garbled_run stray "row,where,value,unit,netlist\nnoise,tt,2.5,mV,schematic\n"]] 0
} -result 1

test missing_report {a run without report.json fails} -body {
    set folder [garbled_run report "row,where,value,unit,netlist\nrising,tt,2.5,mV,schematic\n"]
    file delete [file join $folder report.json]
    lindex [run_table $folder] 0
} -result 1

test missing_config {a configuration that is not there fails} -body {
    lindex [run_table [file join $case run] [file join $case nothing.toml]] 0
} -result 1

removeDirectory datasheet_cases
cleanupTests
