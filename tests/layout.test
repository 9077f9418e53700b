package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set mark [file join $here .. tools mark_resistors.py]
set picture [file join $here .. tools layout_png.py]
set bench [file join $here .. benches ota_dc.sp]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set root [makeDirectory layout_cases]

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

# Writes a GDS with a top cell that holds the given cells, each {name {layer datatype x1 y1 x2 y2} ...}.
proc write_gds {path cells} {
    set script "import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\ntop = layout.create_cell('top')\n"
    foreach {name shapes} $cells {
        append script "cell = layout.create_cell('$name')\n"
        foreach shape $shapes {
            lassign $shape layer datatype x1 y1 x2 y2
            append script "cell.shapes(layout.layer($layer, $datatype)).insert(db.DBox($x1, $y1, $x2, $y2))\n"
        }
        append script "top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))\n"
    }
    append script "layout.write('$path')\n"
    exec $::python -c $script
}

# Bounding boxes in um of one layer, as "x1 y1 x2 y2" each, sorted.
proc boxes {path layer datatype} {
    set script "import klayout.db as db\nlayout = db.Layout()\nlayout.read('$path')\n"
    append script "top = layout.top_cells()\[0\]\n"
    append script "region = db.Region(top.begin_shapes_rec(layout.layer($layer, $datatype))).merged()\n"
    append script "print(' '.join(sorted('%.3f,%.3f,%.3f,%.3f' % (b.left, b.bottom, b.right, b.top) for b in (p.bbox().to_dtype(layout.dbu) for p in region.each()))))\n"
    return [exec $::python -c $script]
}

# RESISTOR MARKERS
# Poly 0.5 um by 10 um at the origin: EXTBlock must reach 0.18 um past it on every side.
set poly {5 0 0 0 0.5 10}
set guard {1 0 -2 -2 -1.5 12}

test extblock_rppd {an rppd body gets EXTBlock 0.18 um around its poly and no nSD} -body {
    write_gds $root/rppd.gds [list rppd_A [list $poly $guard]]
    lassign [run $python $mark $root/rppd.gds $root/rppd_out.gds] status output
    list $status [boxes $root/rppd_out.gds 111 0] [boxes $root/rppd_out.gds 7 0]
} -result {0 -0.180,-0.180,0.680,10.180 {}}

test extblock_rhigh {an rhigh body gets nSD on the same area as EXTBlock} -body {
    write_gds $root/rhigh.gds [list rhigh_B [list $poly]]
    lassign [run $python $mark $root/rhigh.gds $root/rhigh_out.gds] status output
    list $status [boxes $root/rhigh_out.gds 111 0] [boxes $root/rhigh_out.gds 7 0]
} -result {0 -0.180,-0.180,0.680,10.180 -0.180,-0.180,0.680,10.180}

test other_cells_untouched {a transistor's poly gets no EXTBlock} -body {
    write_gds $root/mixed.gds [list rppd_A [list $poly] sg13_hv_nmos_C [list {5 0 5 0 5.5 2}]]
    lassign [run $python $mark $root/mixed.gds $root/mixed_out.gds] status output
    list $status [boxes $root/mixed_out.gds 111 0]
} -result {0 -0.180,-0.180,0.680,10.180}

test no_resistor {a layout without resistor cells fails} -body {
    write_gds $root/none.gds [list sg13_hv_nmos_C [list {5 0 5 0 5.5 2}]]
    lassign [run $python $mark $root/none.gds $root/none_out.gds] status output
    list $status [string match "*no rppd or rhigh cell*" $output] [file exists $root/none_out.gds]
} -result {1 1 0}

test resistor_without_poly {a resistor cell without poly fails} -body {
    write_gds $root/empty.gds [list rppd_A [list $guard]]
    lassign [run $python $mark $root/empty.gds $root/empty_out.gds] status output
    list $status [string match "*rppd_A: no poly*" $output]
} -result {1 1}

test missing_gds {a missing layout fails} -body {
    lassign [run $python $mark $root/absent.gds $root/absent_out.gds] status output
    list $status [file exists $root/absent_out.gds]
} -result {1 0}

# LAYOUT PICTURE
test picture_size {a 100 um by 50 um layout gives a 1200 by 600 pixel picture} -body {
    write_gds $root/picture.gds [list block [list {8 0 0 0 100 50}]]
    lassign [run $python $picture $root/picture.gds $root/picture.png] status output
    set channel [open $root/picture.png rb]
    set header [read $channel 24]
    close $channel
    binary scan [string range $header 16 23] II width height
    list $status $width $height
} -result {0 1200 600}

test picture_missing {a missing layout gives no picture} -body {
    lassign [run $python $picture $root/absent.gds $root/absent.png] status output
    list $status [file exists $root/absent.png]
} -result {1 0}

test picture_empty {an empty top cell gives no picture} -body {
    write_gds $root/blank.gds {}
    lassign [run $python $picture $root/blank.gds $root/blank.png] status output
    list $status [string match "*empty*" $output] [file exists $root/blank.png]
} -result {1 1 0}

# QUIESCENT-CURRENT BENCH
# The amplifier is replaced by 412.5 kOhm from VIN to ground at 3.3 V (8 uA) and an output
# that is four times fb, so the bench's sense loop leaves no error.
set stand_in {
.subckt ota vin vss en ref fb out vout ip
rload vin vss 412.5k
eout out vss fb vss 4
rip ip vss 1meg
.ends
}

proc run_bench {folder subcircuit} {
    file mkdir $folder
    set channel [open $::bench r]
    set deck [read $channel]
    close $channel
    set deck [string map [list ".include ../spice/ota.spice" "$subcircuit\n.param vdd=3.3 vref=0.6"] $deck]
    set channel [open $folder/run.sp w]
    puts $channel $deck
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        return {}
    }
    return $value
}

test bench_known_current {the stand-in's 8 uA, 2.4 V and zero error are read back} -body {
    lassign [run_bench $root/bench $stand_in] status output
    list [expr {abs([figure $output iq_ua] - 8.0) < 0.01}] \
        [expr {abs([figure $output out_v] - 2.4) < 0.001}] \
        [expr {abs([figure $output error_mv]) < 0.01}]
} -result {1 1 1}

test bench_without_amplifier {a deck without the amplifier gives no figure} -body {
    lassign [run_bench $root/bench_empty ""] status output
    figure $output iq_ua
} -result {}

cleanupTests
