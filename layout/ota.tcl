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
    xc1    {nr vout}    {164 164 5 6}
    xc2    {ps vout}    {164 164 5 6}
}
set ports {vin vss en ref fb out vout ip}

# FLOORPLAN
# Rows from the bottom. A name is one unit of that device; dn:X and dp:X are dummies of
# X's unit size tied to vss or vin; | leaves a wider gap. Every unit of a device has the
# same size, its share of the schematic width.
set rows {
    {dn:xsink_r xsink_r xsink_f xpb_sink xsink_f xsink_r xbn xsink_r xsink_f xpb_sink xsink_f xsink_r dn:xsink_r
     | xpc_sink | xnc | xinv_n xoff_nb xoff_nc xoff_g}
    {dp:xpb xload_r xload_f xpb xnc_src xpb xload_f xload_r dp:xpb | xpc
     | xinv_p xoff_pb xoff_pc xoff_dl xoff_yr xoff_yf}
    {dp:x1a x1a x2a x1b x2b xs13r xs13f xs13f xs13r x2b x1b x2a x1a dp:x1a}
    {dn:xcg_r xcg_r xcg_f xcg_f xcg_r dn:xcg_r | dn:x3a x3a x4a dn:x3a
     | dn:xmyn xmyn x4b x4b xmyn dn:xmyn}
    {dn:xcn_l xcn_l xcn_r xcn_r xcn_l dn:xcn_l}
    {dp:xf_r xf_r xf_f xf_f xf_r dp:xf_r | dp:x5 x5 xmyp xmyp x5 dp:x5 | xcp_l}
    {xrboost_a xrboost_b | xrdeg_a xrdeg_b | xrn xrn_l | xrp xrp_l}
}

# PITCHES (um)
set unit_gap 2.5
set group_gap 6.0
set stub 0.2
set track 0.9
set wire 0.4
set spine_pitch 1.0
set band_margin 1.5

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
foreach row $rows {
    foreach token $row {
        if {$token ne "|" && ![string match d?:* $token]} {
            incr device_count($token)
        }
    }
}

# DEVICE ROWS
# Each row has a band of Metal3 tracks below it for its down stubs and one above it for its gates.
set bands {}
set row_top 0.0
set unit_index 0
set right_edge 0.0
foreach row $rows {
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
# One vertical Metal4 line per net, right of the rows; every track and capacitor bar ends on it.
set nets $ports
foreach band $bands {
    foreach side {down up} {
        if {[dict exists [lindex $band 0] $side]} {
            lappend nets {*}[dict keys [dict get [lindex $band 0] $side]]
        }
    }
}
foreach {name entry} $capacitors {
    lappend nets {*}[lindex $entry 0]
}
# A supply spine or two free pitches keep ref and fb apart from every signal spine.
# Beside the en and fb spines, ref took 67 fF of coupling, and the regulator's start-up with the
# extracted block stopped on a too-small time step at vref.
set input_group {ref vss fb vin}
set spine_nets {}
foreach net $ports {
    if {$net ni $input_group} {
        lappend spine_nets $net
    }
}
lappend spine_nets {*}$input_group
foreach net [lsort -unique $nets] {
    if {$net ni $spine_nets} {
        lappend spine_nets $net
    }
}
set spine_left [expr {$right_edge + 10.0}]
set k 0
foreach net $spine_nets {
    if {$net eq [lindex $input_group 0]} {
        incr k 2
    }
    set spine_x($net) [expr {$spine_left + $k * $spine_pitch}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr k
    if {$net eq [lindex $input_group end]} {
        incr k 2
    }
}
set spine_right [expr {$spine_left + $k * $spine_pitch}]

proc reach {net y} {
    global spine_low spine_high
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# STUBS AND TRACKS
set track_spans {}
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
        lappend track_spans $ty
    }
}
set rows_top $row_top

# CAPACITORS
# Columns of MIM units from the generator, which joins the plates within a column. Under each
# column a TopMetal1 tab and a Metal5 tab drop the plates to Metal4 and onto two Metal3 bars.
proc cap_column_taps {cx yb top bottom} {
    rect metal5 [expr {$cx + 3}] [expr {$yb - 4}] [expr {$cx + 6}] [expr {$yb + 0.3}]
    rect via4 [expr {$cx + 4}] [expr {$yb - 3.8}] [expr {$cx + 5}] [expr {$yb - 2.8}]
    rect metal4 [expr {$cx + 4}] [expr {$yb - 6}] [expr {$cx + 5}] [expr {$yb - 2.8}]
    rect via3 [expr {$cx + 4.1}] [expr {$yb - 6}] [expr {$cx + 4.9}] [expr {$yb - 5.2}]

    rect metal6 [expr {$cx - 6}] [expr {$yb - 4.5}] [expr {$cx - 3}] [expr {$yb + 4}]
    rect metal5 [expr {$cx - 5.5}] [expr {$yb - 7.5}] [expr {$cx - 3.5}] [expr {$yb - 2.5}]
    rect via5 [expr {$cx - 5}] [expr {$yb - 4}] [expr {$cx - 4}] [expr {$yb - 3}]
    rect via4 [expr {$cx - 5}] [expr {$yb - 7}] [expr {$cx - 4}] [expr {$yb - 6}]
    rect metal4 [expr {$cx - 5}] [expr {$yb - 8.6}] [expr {$cx - 4}] [expr {$yb - 6}]
    rect via3 [expr {$cx - 4.9}] [expr {$yb - 8.6}] [expr {$cx - 4.1}] [expr {$yb - 7.8}]
}

proc cap_array {name x yb} {
    global capacitors spine_x
    lassign [dict get $capacitors $name] nets size
    lassign $nets top bottom
    lassign $size w l columns rows
    set side [expr {floor(sqrt(double($w) * $l / ($columns * $rows)) * 100) / 100.0}]
    set right $x
    set height 0
    for {set c 0} {$c < $columns} {incr c} {
        set bounds [place ${name}_$c cap_cmim $right $yb [list w $side l $side nx 1 ny $rows]]
        lassign $bounds x1 y1 x2 y2
        # The generator may shift the array; bring its bottom to yb
        if {abs($y1 - $yb) > 0.001} {
            select cell ${name}_$c
            move s [expr {$y1 - $yb}]um
            select clear
            set y2 [expr {$y2 - ($y1 - $yb)}]
        }
        cap_column_taps [expr {($x1 + $x2) / 2.0}] $yb $top $bottom
        set right [expr {$x2 + 3.0}]
        set height [expr {max($height, $y2 - $yb)}]
    }
    foreach {net low high} [list $bottom [expr {$yb - 6}] [expr {$yb - 5.2}] $top [expr {$yb - 8.6}] [expr {$yb - 7.8}]] {
        rect metal3 [expr {$spine_x($net) - 0.2}] $low [expr {$right - 3.0}] $high
        rect via3 [expr {$spine_x($net) - 0.2}] $low [expr {$spine_x($net) + 0.2}] $high
        reach $net [expr {($low + $high) / 2.0}]
    }
    return [list $right [expr {$yb + $height}]]
}

set cap_left [expr {$spine_right + 10.0}]
set cap_base [expr {[tcl::mathfunc::min {*}$track_spans] - 12.0}]
lassign [cap_array xc2 $cap_left $cap_base] c2_right c2_top

# The bars of the upper array must miss every track that runs into the spines
set c1_base [expr {$c2_top + 12.0}]
set clear 0
while {!$clear} {
    set clear 1
    foreach ty $track_spans {
        if {$ty > $c1_base - 9.2 && $ty < $c1_base - 4.6} {
            set clear 0
        }
    }
    if {!$clear} {
        set c1_base [expr {$c1_base + 0.5}]
    }
}
lassign [cap_array xc1 $cap_left $c1_base] c1_right c1_top

# SPINE METAL AND PORTS
set top_edge [expr {max($rows_top, $c1_top) + 2.0}]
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
file mkdir build/layout
gds write build/layout/ota_magic.gds
quit -noprompt
