# SIZES
# From spice/ota.spice. MOS: type, {d g s b}, {w l ng} with w over all fingers.
# Resistors: type, {end end bulk}, {w l n}, drawn as n equal segments in series.
# MIM: {top bottom}, {w l columns rows}, drawn as that grid of equal square units,
# since one MIM may not exceed 5625 um2.
set mos {
    xinv_p   pmos {en_n en vin vin}   {1 0.5 1}
    xinv_n   nmos {en_n en vss vss}   {1 0.5 1}
    xoff_nb  nmos {ip en_n vss vss}   {1 0.5 1}
    xoff_nc  nmos {nc en_n vss vss}   {1 0.5 1}
    xoff_g   nmos {g en_n vss vss}    {1 0.5 1}
    xoff_pb  pmos {pb en vin vin}     {1 0.5 1}
    xoff_pc  pmos {pc en vin vin}     {1 0.5 1}
    xoff_dl  pmos {dl en vin vin}     {1 0.5 1}
    xoff_yr  pmos {yr en vin vin}     {1 0.5 1}
    xoff_yf  pmos {yf en vin vin}     {1 0.5 1}
    xbn      nmos {ip ip vss vss}     {1.33 4 1}
    xpb_sink nmos {pb ip vss vss}     {4 4 1}
    xpb      pmos {pb pb vin vin}     {4 4 1}
    xnc_src  pmos {nc pb vin vin}     {2 4 1}
    xnc      nmos {nc nc vss vss}     {1 10 1}
    xpc_sink nmos {pc ip vss vss}     {2 4 1}
    xpc      pmos {pc pc vin vin}     {1 4 1}
    xs13r    pmos {xr ref sr sr}      {8 2 1}
    xsink_r  nmos {xr ip vss vss}     {8 4 2}
    xcg_r    nmos {yr nc xr vss}      {4 1 1}
    xload_r  pmos {yr pb vin vin}     {4 4 1}
    xf_r     pmos {sr yr vin vin}     {4 1 1}
    xs13f    pmos {xf fb sf sf}       {8 2 1}
    xsink_f  nmos {xf ip vss vss}     {8 4 2}
    xcg_f    nmos {yf nc xf vss}      {4 1 1}
    xload_f  pmos {yf pb vin vin}     {4 4 1}
    xf_f     pmos {sf yf vin vin}     {4 1 1}
    x1a      pmos {da fb sr sr}       {8 2 1}
    x1b      pmos {fl fb sr sr}       {8 2 1}
    x2a      pmos {db ref sf sf}      {8 2 1}
    x2b      pmos {fr ref sf sf}      {8 2 1}
    x3a      nmos {da g sa vss}       {5 0.5 1}
    x4a      nmos {db g sb vss}       {5 0.5 1}
    xmyn     nmos {fr da nr vss}      {30 0.5 6}
    x4b      nmos {fl db nl vss}      {30 0.5 6}
    xcn_l    nmos {dl nc fl vss}      {60 0.5 6}
    xcn_r    nmos {out nc fr vss}     {60 0.5 6}
    xcp_l    pmos {dl pc pl pl}       {60 0.5 6}
    x5       pmos {pl dl psl vin}     {40 0.5 4}
    xmyp     pmos {out dl ps vin}     {40 0.5 4}
}
set resistors {
    xrboost_a rppd  {da g vss}    {0.5 98 2}
    xrboost_b rppd  {db g vss}    {0.5 98 2}
    xrdeg_a   rppd  {sa vss vss}  {0.5 39 1}
    xrdeg_b   rppd  {sb vss vss}  {0.5 39 1}
    xrn       rppd  {nr vss vss}  {0.5 9 1}
    xrn_l     rppd  {nl vss vss}  {0.5 9 1}
    xrp       rppd  {vin ps vss}  {0.5 3.8 1}
    xrp_l     rppd  {vin psl vss} {0.5 3.8 1}
}
set capacitors {
    xc1    {nr vout}    {164 164 3 2}
    xc2    {ps vout}    {164 164 3 2}
}
set ports {vin vss en ref fb out vout ip}
# Nets that may not run under the capacitor plates, which sit on vout
set quiet {ref fb}

# FLOORPLAN
# Rows from the bottom. A name is one unit of that device; dn:X and dp:X are dummies of
# X's unit size tied to vss or vin; | leaves a wider gap. Every unit of a device has the
# same size, its share of the schematic width.
# The rows of plate_rows lie under the capacitor arrays. The rows of open_rows lie above the
# arrays, outside the plates; only they may carry a quiet net, and only on gates.
# A device that no row names is drawn as one unit in a row of its own, at the end of
# open_rows when it touches a quiet net and of plate_rows otherwise.
set plate_rows {
    {dn:xsink_r xsink_r xsink_f xpb_sink xsink_f xsink_r xbn xsink_r xsink_f xpb_sink xsink_f xsink_r dn:xsink_r
     | xpc_sink}
    {dp:xpb xload_r xload_f xpb xnc_src xpb xload_f xload_r dp:xpb | xpc
     | xinv_p xoff_pb xoff_pc xoff_dl xoff_yr xoff_yf}
    {dn:xcg_r xcg_r xcg_f xcg_f xcg_r dn:xcg_r | dn:x3a x3a x4a dn:x3a
     | dn:xmyn xmyn x4b x4b xmyn dn:xmyn}
    {dn:xcn_l xcn_l xcn_r xcn_r xcn_l dn:xcn_l | xnc | xinv_n xoff_nb xoff_nc xoff_g}
    {dp:xf_r xf_r xf_f xf_f xf_r dp:xf_r | dp:x5 x5 xmyp xmyp x5 dp:x5 | xcp_l}
    {xrboost_a xrboost_b | xrdeg_a xrdeg_b | xrn xrn_l | xrp xrp_l}
}
set open_rows {
    {dp:x1a x1a x2a x1b x2b xs13r xs13f xs13f xs13r x2b x1b x2a x1a dp:x1a}
}

# PITCHES (um)
set unit_gap 2.5
set group_gap 6.0
set stub 0.2
set track 0.9
set wire 0.4
set spine_pitch 1.0
set band_margin 1.5
set spine_gap 3.0
# Capacitor arrays: MIM space (MIM.b), Metal5 enclosure of MIM (MIM.c), largest MIM (MIM.g, um2),
# space between two arrays, height of a band of top-plate taps, the TopMetal1 space of a tap
# from the other array's plate (at least 1.64, TM1.b), and the clearance between the plates and
# the open rows. A band holds tap_space, a 1.6 um island and 0.6 um of Metal5 space (Mn.f).
set mim_space 0.6
set mim_enclosure 0.6
set mim_max 5625.0
set array_gap 2.0
set tap_band 4.0
set tap_space 1.7
set plate_clear 3.0

# HELPERS
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Box of a label in an instance, or {} when the cell has no such label.
proc label_at {instance name} {
    box -9999um -9999um -9999um -9999um
    findlabel $instance/$name
    set found [box values]
    if {[lindex $found 0] <= -9999} {
        return {}
    }
    return [list [lindex $found 0] [lindex $found 1]]
}

proc place {instance device x y parameters} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $instance {*}$parameters
    select cell $instance
    set bounds [box values]
    select clear
    return $bounds
}

# Moves an instance by dx, dy (um).
proc shift {instance dx dy} {
    select cell $instance
    if {abs($dx) > 0.0005} {
        move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um
    }
    if {abs($dy) > 0.0005} {
        move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um
    }
    select clear
}

# Nets of a device of either table.
proc device_nets {name} {
    global mos resistors
    if {[dict exists $mos $name]} {
        return [lindex [dict get $mos $name] 1]
    }
    return [lindex [dict get $resistors $name] 1]
}

# Terminal points of one unit: a list of {net side x y}, side up for gates and down for the rest.
set terminals {}
proc terminal {net side x y} {
    global terminals
    lappend terminals [list $net $side $x $y]
}

# Nets of the stubs that leave a row downward (sources, drains, bulks, resistor ends) or upward (gates).
proc row_nets {row side} {
    global mos resistors
    set nets {}
    foreach token $row {
        if {$token eq "|"} {
            continue
        }
        if {[string match d?:* $token]} {
            lappend nets [expr {[string index $token 1] eq "n" ? "vss" : "vin"}]
            continue
        }
        if {[dict exists $mos $token]} {
            lassign [lindex [dict get $mos $token] 1] d g s b
            if {$side eq "up"} {
                lappend nets $g
            } else {
                lappend nets $d $s $b
            }
        } else {
            lassign [dict get $resistors $token] type ends size
            lassign $ends a z bulk
            set odd [expr {[lindex $size 2] % 2}]
            if {$side eq "down"} {
                lappend nets $a $bulk
                if {!$odd} {
                    lappend nets $z
                }
            } elseif {$odd} {
                lappend nets $z
            }
        }
    }
    return [lsort -unique $nets]
}

proc via {layer x y {width 0.2} {height 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via from a guard ring's Metal1 to a Metal2 stub. The ring line is narrower than a via with its
# enclosure, so a Metal1 pad grows mostly outward and keeps 0.18 um from the bottom gate contact.
proc ring_tap {x y} {
    global stub
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.105}]
    via via1 $x $y $stub $stub
    rect metal2 [expr {$x - $stub / 2}] [expr {$y - 0.1}] [expr {$x + $stub / 2}] [expr {$y + 0.15}]
}

# The generator's gate contacts are too small for Metal1 area and for a via, and lie 0.21 um
# from the ring and the strips. They widen sideways, and the top one, which takes the via,
# also grows by 0.03 um toward both. The bottom one keeps its height for the ring tap below it.
proc gate_pad {x y height} {
    rect metal1 [expr {$x - 0.31}] [expr {$y - $height / 2}] [expr {$x + 0.31}] [expr {$y + $height / 2}]
}

# START
set table {}
foreach {name type nets size} $mos {
    dict set table $name [list $type $nets $size]
}
set mos $table
set table {}
foreach {name type nets size} $resistors {
    dict set table $name [list $type $nets $size]
}
set resistors $table
set table {}
foreach {name nets size} $capacitors {
    dict set table $name [list $nets $size]
}
set capacitors $table

drc off
load ota -force
select top cell
snap internal

array set device_count {}
foreach row [concat $plate_rows $open_rows] {
    foreach token $row {
        if {$token eq "|"} {
            continue
        }
        set name [expr {[string match d?:* $token] ? [string range $token 3 end] : $token}]
        if {![dict exists $mos $name] && ![dict exists $resistors $name]} {
            error "floorplan: $token names no device of the tables"
        }
        if {![string match d?:* $token]} {
            incr device_count($name)
        }
    }
}

# Devices that no row names, one unit each
set spare {}
set spare_open {}
foreach name [concat [dict keys $mos] [dict keys $resistors]] {
    if {[info exists device_count($name)]} {
        continue
    }
    set device_count($name) 1
    set touches 0
    foreach net [device_nets $name] {
        if {$net in $quiet} {
            set touches 1
        }
    }
    if {$touches} {
        lappend spare_open $name
    } else {
        lappend spare $name
    }
}
if {[llength $spare]} {
    puts "floorplan: not in a row, drawn in a row of their own under the plates: $spare"
    lappend plate_rows $spare
}
if {[llength $spare_open]} {
    puts "floorplan: not in a row, drawn in a row of their own above the plates: $spare_open"
    lappend open_rows $spare_open
}

# A quiet net stays off the rows under the plates, and off the down bands of the open rows,
# whose tracks lie under the plates' top edge
foreach row $plate_rows {
    foreach side {down up} {
        foreach net [row_nets $row $side] {
            if {$net in $quiet} {
                error "floorplan: a row under the plates carries $net: [join $row]"
            }
        }
    }
}
foreach row $open_rows {
    foreach net [row_nets $row down] {
        if {$net in $quiet} {
            error "floorplan: $net is a source, drain, bulk or resistor end in an open row, and its track would run under the plates"
        }
    }
}

# DEVICE ROWS
# Each row has a band of Metal3 tracks below it for its down stubs and one above it for its gates.
set bands {}
set row_top 0.0
set unit_index 0
set right_edge 0.0
set left_edge 1e9
set open_bottom 1e9
set row_index 0
foreach row [concat $plate_rows $open_rows] {
    set open [expr {$row_index >= [llength $plate_rows]}]
    incr row_index
    set down_nets [row_nets $row down]
    set up_nets [row_nets $row up]
    set row_y [expr {$row_top + 2 * $band_margin + [llength $down_nets] * $track + 2.0}]
    set terminals {}
    set x 0.0
    set row_top $row_y
    foreach token $row {
        if {$token eq "|"} {
            set x [expr {$x + $group_gap - $unit_gap}]
            continue
        }
        incr unit_index
        set instance u$unit_index
        set dummy ""
        set name $token
        if {[string match d?:* $token]} {
            set dummy [expr {[string index $token 1] eq "n" ? "vss" : "vin"}]
            set name [string range $token 3 end]
        }
        set units $device_count($name)

        if {[dict exists $mos $name]} {
            lassign [dict get $mos $name] type nets size
            lassign $size w l ng
            lassign $nets net_d net_g net_s net_b
            set nf [expr {$ng % $units == 0 ? $ng / $units : 1}]
            set unit_w [expr {double($w) / $units}]
            if {$dummy ne ""} {
                lassign [list $dummy $dummy $dummy $dummy] net_d net_g net_s net_b
            }
            set bounds [place $instance sg13_hv_$type $x $row_y \
                [list w [expr {$unit_w / $nf}] l $l nf $nf guard 1 botc 1 topc 1 viagate 0]]

            # Source and drain strips; the generator leaves the last strip of an even count unlabelled
            set strips {}
            foreach kind {D S} {
                foreach suffix {"" 0 1 2 3 4 5 6} {
                    set point [label_at $instance $kind$suffix]
                    if {$point ne {}} {
                        lappend strips [list {*}$point $kind]
                    }
                }
            }
            set strips [lsort -real -index 0 [lsort -unique $strips]]
            set pitch [expr {[lindex $strips 1 0] - [lindex $strips 0 0]}]
            if {[llength $strips] == $nf} {
                lassign [lindex $strips end] last_x last_y
                lappend strips [list [expr {$last_x + $pitch}] $last_y D]
            }
            foreach strip $strips {
                lassign $strip sx sy kind
                terminal [expr {$kind eq "D" ? $net_d : $net_s}] down $sx $sy
            }
            foreach suffix {"" 0 1 2 3 4 5} {
                set point [label_at $instance G$suffix]
                if {$point ne {}} {
                    lassign $point gx gy
                    gate_pad $gx $gy 0.22
                    gate_pad $gx [expr {[lindex $bounds 1] + [lindex $bounds 3] - $gy}] 0.16
                    via via1 $gx $gy $stub $stub
                    rect metal2 [expr {$gx - $stub / 2}] [expr {$gy - 0.15}] [expr {$gx + $stub / 2}] $gy
                    terminal $net_g up {*}$point
                }
            }

            # Bulk tap on the ring, between two strips so that it clears their stubs
            lassign [label_at $instance B] bx by
            if {$nf % 2 == 0} {
                set bx [expr {$bx + $pitch / 2.0}]
            }
            ring_tap $bx $by
            terminal $net_b down $bx $by
        } else {
            lassign [dict get $resistors $name] type nets size
            lassign $size w l segments
            lassign $nets net_a net_z net_b
            set bounds [place $instance $type $x $row_y \
                [list w $w l [expr {double($l) / $segments}] nx $segments bar 0 vias 0]]

            # Series chain: heads joined in Metal1 alternately at the top and the bottom
            for {set i 0} {$i < $segments - 1} {incr i} {
                set end [expr {$i % 2 == 0 ? "R1" : "R2"}]
                lassign [label_at $instance ${end}_$i] x1 y1
                lassign [label_at $instance ${end}_[expr {$i + 1}]] x2 y2
                rect metal1 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y1 + 0.15}]
            }
            # An odd chain ends at the top and leaves upward
            set last [expr {$segments - 1}]
            set last_head [expr {$segments % 2 ? "R1_$last" : "R2_$last"}]
            set first_head R2_0
            if {$segments == 1} {
                # A single resistor's heads carry no index
                lassign {R2 R1} first_head last_head
            }
            foreach {head net} [list $first_head $net_a $last_head $net_z] {
                set side [expr {[string match R1* $head] ? "up" : "down"}]
                set end [expr {$side eq "up" ? 0.1 : -0.1}]
                lassign [label_at $instance $head] hx hy
                rect metal1 [expr {$hx - 0.2}] [expr {$hy - 0.2}] [expr {$hx + 0.2}] [expr {$hy + 0.2}]
                via via1 $hx $hy $stub $stub
                rect metal2 [expr {$hx - $stub / 2}] [expr {$hy + $end}] [expr {$hx + $stub / 2}] [expr {$hy - $end * 1.5}]
                terminal $net $side $hx $hy
            }
            # With an odd count a head sits on the centre line, under the ring's label
            lassign [label_at $instance B] bx by
            if {$segments % 2} {
                set bx [expr {$bx + 0.6}]
            }
            ring_tap $bx $by
            terminal $net_b down $bx $by
        }

        lassign $bounds x1 y1 x2 y2
        set x [expr {$x2 + $unit_gap}]
        set row_top [expr {max($row_top, $y2)}]
        set right_edge [expr {max($right_edge, $x2)}]
        set left_edge [expr {min($left_edge, $x1)}]
        if {$open} {
            set open_bottom [expr {min($open_bottom, $y1)}]
        }
    }

    # Track heights of both bands
    set tracks {}
    set k 0
    foreach net $down_nets {
        dict set tracks down $net [expr {$row_y - $band_margin - $k * $track}]
        incr k
    }
    set k 0
    foreach net $up_nets {
        dict set tracks up $net [expr {$row_top + $band_margin + $k * $track}]
        incr k
    }
    lappend bands [list $tracks $terminals]
    set row_top [expr {$row_top + $band_margin + [llength $up_nets] * $track}]
}

# SPINES
# One vertical Metal4 line per net, right of the rows; every track and plate tap ends on it.
set nets $ports
foreach band $bands {
    foreach side {down up} {
        if {[dict exists [lindex $band 0] $side]} {
            lappend nets {*}[dict keys [dict get [lindex $band 0] $side]]
        }
    }
}
set plate_nets {}
foreach {name entry} $capacitors {
    lappend nets {*}[lindex $entry 0]
    set net [lindex $entry 0 0]
    if {$net ni $plate_nets && $net ni $ports} {
        lappend plate_nets $net
    }
}
# A supply spine or two free pitches keep ref and fb apart from every signal spine.
# Beside the en and fb spines, ref took 67 fF of coupling, and the regulator's start-up with the
# extracted block stopped on a too-small time step at vref.
# The top-plate nets take the ends of the column, so that the TopMetal1 taps of two arrays that
# share a band lie far apart; a - is a free pitch.
set input_group {ref vss fb vin}
set order [lrange $plate_nets 0 0]
foreach net $ports {
    if {$net ni $input_group} {
        lappend order $net
    }
}
lappend order - - {*}$input_group - -
foreach net [lsort -unique $nets] {
    if {$net ni $order && $net ni $plate_nets} {
        lappend order $net
    }
}
foreach net [lrange $plate_nets 1 end] {
    lappend order - - - $net
}
set spine_left [expr {$right_edge + $spine_gap}]
set spine_nets {}
set k 0
foreach net $order {
    if {$net ne "-"} {
        lappend spine_nets $net
        set spine_x($net) [expr {$spine_left + $k * $spine_pitch}]
        set spine_low($net) 1e9
        set spine_high($net) -1e9
    }
    incr k
}
set spine_right [expr {$spine_left + ($k - 1) * $spine_pitch}]

proc reach {net y} {
    global spine_low spine_high
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# STUBS AND TRACKS
foreach band $bands {
    lassign $band tracks terminals
    array unset track_left
    foreach item $terminals {
        lassign $item net side x y
        set ty [dict get $tracks $side $net]
        set end [expr {$side eq "down" ? $ty - $wire / 2 : $ty + $wire / 2}]
        rect metal2 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $end
        via via2 $x $ty $stub $wire
        set key $side,$net
        if {![info exists track_left($key)] || $x < $track_left($key)} {
            set track_left($key) $x
        }
    }
    foreach key [array names track_left] {
        lassign [split $key ,] side net
        set ty [dict get $tracks $side $net]
        rect metal3 [expr {$track_left($key) - $stub}] [expr {$ty - $wire / 2}] \
            [expr {$spine_x($net) + $wire / 2}] [expr {$ty + $wire / 2}]
        via via3 $spine_x($net) $ty $wire $wire
        reach $net $ty
    }
}
set rows_top $row_top

# CAPACITORS
# Each array is a grid of MIM units, one generator cell a column, with the columns MIM.b apart,
# so that their Metal5 overlaps. A Metal5 sheet and a TopMetal1 sheet over the whole array join the
# columns. The arrays hang from the plate top, in the table's order, and cover the rows of
# plate_rows and the spines. The bottom plate drops to its spine through Via4 under the sheet.
# The top plate needs a Metal5 island outside the bottom plate: a TopMetal1 tab leaves the plate's
# edge into a band beside the array, and a TopVia1 and a Via4 on the island reach the spine.
# Two arrays share the band between them; an array without a partner has its band below.
proc cap_array {name left top} {
    global capacitors mim_space mim_enclosure mim_max
    lassign [dict get $capacitors $name] nets size
    lassign $size w l columns rows
    set side [expr {floor(sqrt(double($w) * $l / ($columns * $rows)) * 100) / 100.0}]
    if {$side * $side > $mim_max} {
        error "$name: units of $side um square exceed $mim_max um2 (MIM.g); give it more columns or rows"
    }
    set x $left
    set right $left
    set bottom $top
    for {set c 0} {$c < $columns} {incr c} {
        # The generator's own limit is 30 um a side; the kit's rule is the area (MIM.g)
        set bounds [place ${name}_$c cap_cmim $x $top \
            [list w $side l $side nx 1 ny $rows wmax 75 lmax 75]]
        lassign $bounds x1 y1 x2 y2
        shift ${name}_$c [expr {$x - $x1}] [expr {$top - $y2}]
        set right [expr {$x + $x2 - $x1}]
        set bottom [expr {min($bottom, $top - ($y2 - $y1))}]
        set x [expr {$right - 2 * $mim_enclosure + $mim_space}]
    }
    # The generator's TopMetal1 keeps 0.8 um inside its Metal5 at the sides and runs its full height
    rect metal5 $left $bottom $right $top
    rect metal6 [expr {$left + 0.8}] $bottom [expr {$right - 0.8}] $top
    return [list $left $bottom $right $top]
}

# Via4 from the bottom plate's sheet, whose top edge is at y, to the net's spine.
proc bottom_tap {net left right y} {
    global spine_x
    set sx $spine_x($net)
    if {$sx < $left + 1.0 || $sx > $right - 1.0} {
        error "the $net spine at $sx um lies outside its array ($left to $right um)"
    }
    rect via4 [expr {$sx - 0.2}] [expr {$y - 8.0}] [expr {$sx + 0.2}] [expr {$y - 2.0}]
    reach $net [expr {$y - 8.0}]
    reach $net [expr {$y - 2.0}]
}

# A TopMetal1 tab from the plate's edge at edge_y onto a Metal5 island of 1.6 um centred at
# island_y, with a TopVia1 on the island beside a Via4 down to the net's spine. Returns the tab's x.
proc plate_tap {net edge_y island_y} {
    global spine_x
    set sx $spine_x($net)
    rect metal5 [expr {$sx - 0.5}] [expr {$island_y - 0.8}] [expr {$sx + 2.3}] [expr {$island_y + 0.8}]
    via via4 $sx $island_y 0.4 0.4
    via via5 [expr {$sx + 1.3}] $island_y 1.0 1.0
    if {$edge_y > $island_y} {
        rect metal6 [expr {$sx - 0.2}] [expr {$island_y - 0.8}] [expr {$sx + 2.8}] [expr {$edge_y + 1.0}]
    } else {
        rect metal6 [expr {$sx - 0.2}] [expr {$edge_y - 1.0}] [expr {$sx + 2.8}] [expr {$island_y + 0.8}]
    }
    reach $net $island_y
    return $sx
}

# The plates' top edge lies below the open rows, or at the top of the rows when there is none
set plate_top [expr {[llength $open_rows] ? $open_bottom - $plate_clear : $rows_top}]
set top $plate_top
set plates_right $left_edge
set names [dict keys $capacitors]
for {set i 0} {$i < [llength $names]} {incr i} {
    set name [lindex $names $i]
    lassign [lindex [dict get $capacitors $name] 0] top_net bottom_net
    lassign [cap_array $name $left_edge $top] x1 y1 x2 y2
    bottom_tap $bottom_net $x1 $x2 $y2
    set plates_right [expr {max($plates_right, $x2)}]
    if {$i % 2 == 0} {
        # The band below, shared with the next array if there is one
        set band [expr {$y1 - $tap_band}]
        set tab_x [plate_tap $top_net $y1 [expr {$band + $tap_space + 0.8}]]
        set top $band
    } else {
        # The band above, shared with the array before
        if {abs([plate_tap $top_net $y2 [expr {$y2 + $tap_band - $tap_space - 0.8}]] - $tab_x) < 5.0} {
            error "the top-plate taps of [lindex $names [expr {$i - 1}]] and $name lie closer than 5 um"
        }
        set top [expr {$y1 - $array_gap}]
    }
}
if {$spine_right + 1.0 > $plates_right} {
    puts "floorplan: the spines reach [format %.2f $spine_right] um, past the plates' right edge at [format %.2f $plates_right] um"
}

# No quiet net comes near the plates
foreach net $quiet {
    if {[info exists spine_low($net)] && $spine_low($net) - $wire / 2 < $plate_top + $plate_clear} {
        error "the $net spine comes down to $spine_low($net) um, within $plate_clear um of the plates' top edge at $plate_top um"
    }
}

# SPINE METAL AND PORTS
set top_edge [expr {max($rows_top, $plate_top) + 2.0}]
foreach net $spine_nets {
    set high $spine_high($net)
    if {$net in $ports} {
        set high $top_edge
    }
    rect metal4 [expr {$spine_x($net) - $wire / 2}] [expr {$spine_low($net) - $wire / 2}] \
        [expr {$spine_x($net) + $wire / 2}] [expr {$high + $wire / 2}]

    # Inner nets keep their schematic names in the extracted netlist
    if {$net ni $ports} {
        rect metal4 [expr {$spine_x($net) - $wire / 2}] [expr {$high - $wire / 2}] \
            [expr {$spine_x($net) + $wire / 2}] [expr {$high + $wire / 2}]
        label $net c metal4
    }
}
set index 0
foreach net $ports {
    incr index
    rect metal4 [expr {$spine_x($net) - $wire / 2}] [expr {$top_edge - 1.0}] \
        [expr {$spine_x($net) + $wire / 2}] [expr {$top_edge + $wire / 2}]
    label $net c metal4
    port make $index
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ota: %.2f um x %.2f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
file mkdir build/layout
gds write build/layout/ota_magic.gds
quit -noprompt
