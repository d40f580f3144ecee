# Amplifier layout

namespace eval amp {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable geometry [dict create]
    variable tracks {}
    variable track_pitch 0.8
    variable track_width 0.4
    variable side west
    variable row_x 1.5
    variable align_x ""
    variable row_end 0.0

    # channel columns west to east, a dash leaving 1 um free
    # The outputs stand well apart from the summing nodes, because any coupling between them
    # closes a loop round the probe of the loop-gain bench and adds to the feedback capacitors.
    # The columns between them end below the input pair.
    variable south_pins {VDD VSS vcm ib p1 p1b p2 p2b sensep sensen pd pdb vbcm vbfb}
    variable north_pins {outp sp sn outn}
    variable channel {
        VDD VSS vcm ib p1 p1b p2 p2b sensep sensen pd pdb
        qtp qbp rtp rbp rbn rtn qbn qtn vbld -
        outp tail vbn xr foldp vbp foldn - - sp sn - o1p vcp o1n vcn cmc vbcm bd vbfb - outn
    }
    variable wide_nets {VDD VSS}

    # the outputs cross the summing-node tracks on metal4 over grounded metal3 patches
    variable bridges {outp {sp sn} outn {sp sn}}
}

proc amp::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc amp::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc amp::bbox {layer} {
    box values -200um -200um 200um 200um
    select clear
    select area $layer
    set internal [select bbox]
    select clear
    set result {}
    foreach value $internal {
        lappend result [expr {$value / 200.0}]
    }
    return $result
}

proc amp::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
    }
    load $name -silent
    box values 0 0 0 0
}

# draw one transistor unit and join its gate contacts
proc amp::mos_cell {kind w l nf} {
    variable geometry
    set name [string map {. p} amp_${kind}_w${w}_l${l}_f${nf}]
    if {[dict exists $geometry $name]} {
        return $name
    }
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set diffusion [bbox [expr {[string match n* $kind] ? "ndiff" : "pdiff"}]]
    set gate [bbox polycont]
    lassign $gate gx1 gy1 gx2 gy2
    rect metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    dict set geometry $name [dict create diffusion $diffusion gate [list $gx1 [expr {$gy1 - 0.03}] $gx2 [expr {$gy2 + 0.03}]] \
        pitch [expr {$l + 0.29}] nf $nf]
    return $name
}

# draw one capacitor or resistor
proc amp::passive_cell {kind w l} {
    variable geometry
    set name [string map {. p} amp_${kind}_w${w}_l${l}]
    if {[dict exists $geometry $name]} {
        return $name
    }
    new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list w $w l $l guard 0]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    if {$kind eq "cap_mim_m3_1"} {
        dict set geometry $name [dict create plate [bbox metal3] top [bbox mimcapcontact]]
    } else {
        dict set geometry $name [dict create plate [bbox metal1]]
    }
    return $name
}

proc amp::place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

proc amp::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc amp::add_track {net y width x1 x2 {extend 0}} {
    variable tracks
    variable side
    lappend tracks [list $net $y $width $x1 $x2 $side $extend]
}

# source and drain nets of one unit, sources outside when nf is even
proc amp::fingers {nf drain source} {
    set result {}
    set outer [expr {$nf % 2 == 0 ? $source : $drain}]
    set inner [expr {$nf % 2 == 0 ? $drain : $source}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$i % 2 == 0 ? $outer : $inner}]
    }
    return $result
}

# expand a pattern such as ABBA into units, mirroring the east half
proc amp::pattern {letters units} {
    set result {}
    set count [string length $letters]
    for {set i 0} {$i < $count} {incr i} {
        set unit [dict get $units [string index $letters $i]]
        if {2 * $i >= $count} {
            lset unit 5 [lreverse [lindex $unit 5]]
        }
        lappend result $unit
    }
    return $result
}

proc amp::unit {kind w l nf gate drain source} {
    return [list $kind $w $l $nf $gate [fingers $nf $drain $source]]
}

# the nets present, in the preferred order first
proc amp::ordered {preferred nets} {
    set result {}
    foreach net [concat $preferred $nets] {
        if {$net in $nets && $net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# width of a row of units from its first diffusion to its last
proc amp::units_width {units} {
    variable geometry
    set x 0.0
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} {
            set x [expr {$x + [lindex $unit 1]}]
            continue
        }
        lassign $unit kind w l nf
        set cell [mos_cell $kind $w $l $nf]
        lassign [dict get $geometry $cell diffusion] dx1 dy1 dx2 dy2
        set x [expr {$x + $dx2 - $dx1 + 0.5}]
    }
    load amp
    return [expr {$x - 0.5}]
}

# place one row of units with its tap strip, stubs and tracks
# A row starts at row_x, or ends at align_x where that is set.
# A unit is {kind w l nf gate columns}, or {gap width}.
proc amp::row {y0 type units {bottom_order {}} {top_order {}} {extend {}}} {
    variable geometry
    variable track_pitch
    variable track_width
    variable row_x
    variable align_x
    variable row_end
    variable side
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]

    # size the units
    set start [expr {$align_x eq "" ? $row_x : $align_x - [units_width $units]}]
    if {$start < $row_x - 0.001} {
        error "a row of [units_width $units] um does not fit west of $align_x um"
    }
    set placed {}
    set x $start
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} {
            set x [expr {$x + [lindex $unit 1]}]
            continue
        }
        lassign $unit kind w l nf gate columns
        set cell [mos_cell $kind $w $l $nf]
        if {[llength $columns] != $nf + 1} {
            error "unit $cell has [llength $columns] column nets for $nf fingers"
        }
        lassign [dict get $geometry $cell diffusion] dx1 dy1 dx2 dy2
        set origin [expr {$x - $dx1}]
        lappend placed [list $cell $origin $gate $columns]
        set x [expr {$origin + $dx2 + 0.5}]
    }
    set x_end [expr {$x - 0.5}]
    load amp

    # order the nets of both track regions
    set bottom_nets {}
    set top_nets {}
    foreach item $placed {
        lassign $item cell origin gate columns
        foreach net $columns {
            if {$net ne $rail} {
                lappend bottom_nets $net
            }
        }
        lappend top_nets $gate
    }
    if {$rail in $bottom_order} {
        lappend bottom_nets $rail
    }
    set bottom [ordered $bottom_order $bottom_nets]
    set top [ordered $top_order $top_nets]

    # stack tap, bottom tracks, devices and gate tracks
    set bottom_y {}
    for {set i 0} {$i < [llength $bottom]} {incr i} {
        lappend bottom_y [expr {$y0 + 1.7 + $i * $track_pitch}]
    }
    set diffusion_y [expr {$y0 + 1.7 + [llength $bottom] * $track_pitch + 0.3}]
    set gate_top 0.0
    set device_top 0.0
    foreach item $placed {
        lassign $item cell
        lassign [dict get $geometry $cell diffusion] dx1 dy1 dx2 dy2
        lassign [dict get $geometry $cell gate] gx1 gy1 gx2 gy2
        set gate_top [expr {max($gate_top, $diffusion_y - $dy1 + $gy2)}]
        set device_top [expr {max($device_top, $diffusion_y - $dy1 + $dy2)}]
    }
    set top_y {}
    for {set i 0} {$i < [llength $top]} {incr i} {
        lappend top_y [expr {$gate_top + 0.65 + $i * $track_pitch}]
    }
    set row_top [expr {$gate_top + 0.65 + [llength $top] * $track_pitch + 0.5}]

    # draw the tap strip and its metal2 strap
    set tap_x1 [expr {$start - 1.5}]
    set tap_x2 [expr {$x_end + 0.3}]
    if {$type eq "n"} {
        rect psubdiff [expr {$tap_x1 + 0.3}] [expr {$y0 + 0.25}] $tap_x2 [expr {$y0 + 0.75}]
        rect psubdiffcont [expr {$tap_x1 + 0.4}] [expr {$y0 + 0.415}] [expr {$tap_x2 - 0.1}] [expr {$y0 + 0.585}]
    } else {
        rect nwell $tap_x1 [expr {$y0 - 0.1}] [expr {$tap_x2 + 0.6}] [expr {$device_top + 0.7}]
        rect nsubdiff [expr {$tap_x1 + 0.3}] [expr {$y0 + 0.25}] $tap_x2 [expr {$y0 + 0.75}]
        rect nsubdiffcont [expr {$tap_x1 + 0.4}] [expr {$y0 + 0.415}] [expr {$tap_x2 - 0.1}] [expr {$y0 + 0.585}]
    }
    rect locali [expr {$tap_x1 + 0.32}] [expr {$y0 + 0.33}] [expr {$tap_x2 - 0.02}] [expr {$y0 + 0.67}]
    rect viali [expr {$tap_x1 + 0.45}] [expr {$y0 + 0.415}] [expr {$tap_x2 - 0.15}] [expr {$y0 + 0.585}]
    rect metal1 $tap_x1 $y0 $tap_x2 [expr {$y0 + 1.0}]
    rect via1 [expr {$tap_x1 + 0.3}] [expr {$y0 + 0.37}] [expr {$tap_x2 - 0.3}] [expr {$y0 + 0.63}]
    add_track $rail [expr {$y0 + 0.5}] 0.8 $tap_x1 $tap_x2

    # place the units and run their stubs
    set bottom_reach {}
    set top_reach {}
    foreach item $placed {
        lassign $item cell origin gate columns
        lassign [dict get $geometry $cell diffusion] dx1 dy1 dx2 dy2
        lassign [dict get $geometry $cell gate] gx1 gy1 gx2 gy2
        set pitch [dict get $geometry $cell pitch]
        set oy [expr {$diffusion_y - $dy1}]
        place $cell $origin $oy

        # drop each source and drain column to its track or to the tap strip
        for {set i 0} {$i < [llength $columns]} {incr i} {
            set net [lindex $columns $i]
            set cx [expr {$origin + $dx1 + 0.145 + $i * $pitch}]
            if {$net eq $rail} {
                rect metal1 [expr {$cx - 0.115}] [expr {$y0 + 0.5}] [expr {$cx + 0.115}] [expr {$diffusion_y + 0.05}]
            } else {
                set ty [lindex $bottom_y [lsearch -exact $bottom $net]]
                rect metal1 [expr {$cx - 0.145}] [expr {$ty - 0.18}] [expr {$cx + 0.145}] [expr {$diffusion_y + 0.05}]
                via1 $cx $ty
                dict lappend bottom_reach $net $cx
            }
        }

        # lift the gate bar to its track
        set gx [expr {$origin + ($gx1 + $gx2) / 2.0}]
        set ty [lindex $top_y [lsearch -exact $top $gate]]
        rect metal1 [expr {$gx - 0.16}] [expr {$oy + $gy1}] [expr {$gx + 0.16}] [expr {$ty + 0.18}]
        via1 $gx $ty
        dict lappend top_reach $gate $gx
    }

    # record the tracks, a rail track without vias being a shield the row long
    foreach {region names ys} [list $bottom_reach $bottom $bottom_y $top_reach $top $top_y] {
        foreach net $names y $ys {
            if {[dict exists $region $net]} {
                set reach [dict get $region $net]
                set x1 [expr {[tcl::mathfunc::min {*}$reach] - 0.3}]
                set x2 [expr {[tcl::mathfunc::max {*}$reach] + 0.3}]
            } else {
                set x1 [expr {$start - 0.3}]
                set x2 [expr {$x_end + 0.3}]
            }
            add_track $net $y $track_width $x1 $x2 [expr {$net in $extend}]
        }
    }
    set row_end [expr {max($row_end, $tap_x2 + 0.6)}]
    return $row_top
}

# place capacitors and resistors above their tracks
# An item is {cap w l top bottom}, {res w l a b} or {gap width}.
proc amp::passive_row {y0 items bottom_order} {
    variable geometry
    variable track_pitch
    variable track_width
    variable row_x
    variable row_end

    set bottom_y {}
    for {set i 0} {$i < [llength $bottom_order]} {incr i} {
        lappend bottom_y [expr {$y0 + 0.7 + $i * $track_pitch}]
    }
    set base [expr {$y0 + 0.7 + [llength $bottom_order] * $track_pitch + 3.0}]
    set reach {}
    set x $row_x
    set row_top $base
    set cells {}
    foreach item $items {
        lassign $item kind w l
        if {$kind eq "gap"} {
            continue
        }
        lappend cells [passive_cell [expr {$kind eq "cap" ? "cap_mim_m3_1" : "res_high_po_1p41"}] $w $l]
    }
    load amp

    set index 0
    foreach item $items {
        lassign $item kind w l first second
        if {$kind eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
        set cell [lindex $cells $index]
        incr index
        lassign [dict get $geometry $cell plate] px1 py1 px2 py2
        set ox [expr {$x - $px1}]
        set oy [expr {$base - $py1}]
        place $cell $ox $oy
        set row_top [expr {max($row_top, $oy + $py2 + 1.0)}]

        if {$kind eq "cap"} {
            # bring the top plate out on metal4 and drop it to metal3 south of the plate
            lassign [dict get $geometry $cell top] tx1 ty1 tx2 ty2
            set sx [expr {$ox + $tx1 + 1.0}]
            rect metal4 [expr {$sx - 0.5}] [expr {$base - 2.6}] [expr {$sx + 0.5}] [expr {$oy + $ty1 + 1.0}]
            rect via3 [expr {$sx - 0.5}] [expr {$base - 2.6}] [expr {$sx + 0.5}] [expr {$base - 1.6}]
            set ty [lindex $bottom_y [lsearch -exact $bottom_order $first]]
            rect metal3 [expr {$sx - 0.3}] [expr {$ty - 0.2}] [expr {$sx + 0.3}] [expr {$base - 2.0}]
            rect via2 [expr {$sx - 0.3}] [expr {$ty - 0.2}] [expr {$sx + 0.3}] [expr {$ty + 0.2}]
            dict lappend reach $first $sx

            # drop the bottom plate
            set bx [expr {$ox + $px2 - 1.0}]
            set ty [lindex $bottom_y [lsearch -exact $bottom_order $second]]
            rect metal3 [expr {$bx - 0.3}] [expr {$ty - 0.2}] [expr {$bx + 0.3}] [expr {$base + 0.5}]
            rect via2 [expr {$bx - 0.3}] [expr {$ty - 0.2}] [expr {$bx + 0.3}] [expr {$ty + 0.2}]
            dict lappend reach $second $bx
            set x [expr {$ox + $px2 + 2.0}]
        } else {
            # drop the south terminal, and bring the north one round the east side
            set rx [expr {$ox + ($px1 + $px2) / 2.0}]
            set ty [lindex $bottom_y [lsearch -exact $bottom_order $second]]
            rect metal1 [expr {$rx - 0.25}] [expr {$ty - 0.18}] [expr {$rx + 0.25}] [expr {$base + 0.5}]
            via1 $rx $ty
            dict lappend reach $second $rx
            set top [expr {$oy + $py2}]
            set leg [expr {$ox + $px2 + 0.8}]
            rect metal1 [expr {$rx - 0.25}] [expr {$top - 0.5}] [expr {$rx + 0.25}] [expr {$top + 0.8}]
            rect metal1 [expr {$rx - 0.25}] [expr {$top + 0.4}] [expr {$leg + 0.2}] [expr {$top + 0.8}]
            set ty [lindex $bottom_y [lsearch -exact $bottom_order $first]]
            rect metal1 [expr {$leg - 0.2}] [expr {$ty - 0.18}] [expr {$leg + 0.2}] [expr {$top + 0.8}]
            via1 $leg $ty
            dict lappend reach $first $leg
            set x [expr {$leg + 1.5}]
        }
    }
    foreach net $bottom_order y $bottom_y {
        if {[dict exists $reach $net]} {
            set x1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.4}]
            set x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.4}]
        } else {
            set x1 [expr {$row_x - 0.3}]
            set x2 [expr {$x - 1.5}]
        }
        add_track $net $y $track_width $x1 $x2
    }
    set row_end [expr {max($row_end, $x)}]
    return $row_top
}

# width of the channel between the stacks
proc amp::channel_width {} {
    variable channel
    variable wide_nets
    set width 0.0
    foreach net $channel {
        if {$net eq "-"} {
            set width [expr {$width + 1.0}]
        } else {
            set width [expr {$width + ($net in $wide_nets ? 2.0 : 0.5) + 0.5}]
        }
    }
    return $width
}

# run the tracks to one metal3 column a net, and label the pins
# Tracks of the west stack reach their column on metal2. Tracks of the east stack climb to
# metal4 at the channel's east edge and cross the columns there, so that no two tracks can meet.
proc amp::channel {x height} {
    variable tracks
    variable channel
    variable wide_nets
    variable south_pins
    variable north_pins
    variable bridges

    # group the tracks by net
    set by_net [dict create]
    foreach track $tracks {
        dict lappend by_net [lindex $track 0] $track
    }

    # keep a net of one track to its own span
    foreach net [dict keys $by_net] {
        if {$net in $channel} {
            continue
        }
        if {[llength [dict get $by_net $net]] > 1} {
            error "net $net has no channel column"
        }
        lassign [lindex [dict get $by_net $net] 0] name y width x1 x2
        rect metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    }

    # place the columns
    set column_x [dict create]
    foreach net $channel {
        if {$net eq "-"} {
            set x [expr {$x + 1.0}]
            continue
        }
        set width [expr {$net in $wide_nets ? 2.0 : 0.5}]
        dict set column_x $net [list [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + 0.5}]
    }
    set channel_end [expr {$x - 0.5}]
    set hop_x [expr {$x + 1.2}]

    foreach net $channel {
        if {$net eq "-"} {
            continue
        }
        lassign [dict get $column_x $net] cx cw
        set tracks_of [expr {[dict exists $by_net $net] ? [dict get $by_net $net] : {}}]
        set pinned [expr {$net in $south_pins || $net in $north_pins}]
        if {[llength $tracks_of] < 2 && !$pinned} {
            error "net $net has a column but not two tracks to join"
        }
        set low 1e9
        set high -1e9
        foreach track $tracks_of {
            lassign $track name y width x1 x2 side extend
            set y1 [expr {$y - $width / 2.0}]
            set y2 [expr {$y + $width / 2.0}]
            if {$side eq "west"} {
                rect metal2 $x1 $y1 [expr {$extend ? $channel_end : $cx + $cw / 2.0}] $y2
                rect via2 [expr {$cx - $cw / 2.0}] $y1 [expr {$cx + $cw / 2.0}] $y2
            } else {
                rect metal2 [expr {$hop_x - 0.35}] $y1 $x2 $y2
                rect via2 [expr {$hop_x - 0.2}] $y1 [expr {$hop_x + 0.2}] $y2
                rect metal3 [expr {$hop_x - 1.1}] $y1 [expr {$hop_x + 0.35}] $y2
                rect via3 [expr {$hop_x - 1.05}] $y1 [expr {$hop_x - 0.65}] $y2
                rect metal4 [expr {$cx - $cw / 2.0}] $y1 [expr {$hop_x - 0.55}] $y2
                rect via3 [expr {$cx - $cw / 2.0}] $y1 [expr {$cx + $cw / 2.0}] $y2
            }
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        if {$net in $south_pins} {
            set low 0.0
            rect metal2 [expr {$cx - $cw / 2.0}] 0 [expr {$cx + $cw / 2.0}] 1.0
            rect via2 [expr {$cx - $cw / 2.0}] 0.2 [expr {$cx + $cw / 2.0}] 0.8
            box values [grid [expr {$cx - $cw / 2.0}]]um 0um [grid [expr {$cx + $cw / 2.0}]]um 1um
            label $net c metal2
            port make
        }
        if {$net in $north_pins} {
            set high $height
            rect metal2 [expr {$cx - $cw / 2.0}] [expr {$height - 1.0}] [expr {$cx + $cw / 2.0}] $height
            rect via2 [expr {$cx - $cw / 2.0}] [expr {$height - 0.8}] [expr {$cx + $cw / 2.0}] [expr {$height - 0.2}]
            box values [grid [expr {$cx - $cw / 2.0}]]um [grid [expr {$height - 1.0}]]um [grid [expr {$cx + $cw / 2.0}]]um [grid $height]um
            label $net c metal2
            port make
        }
        if {[dict exists $bridges $net]} {
            bridge $net $cx $low $high [dict get $bridges $net] $column_x $by_net
        } else {
            rect metal3 [expr {$cx - $cw / 2.0}] $low [expr {$cx + $cw / 2.0}] $high
        }
    }
    return $column_x
}

# lift a column to metal4 where it crosses the tracks of the given nets, over a VSS patch
proc amp::bridge {net cx low high crossed column_x by_net} {
    set y_low 1e9
    set y_high -1e9
    foreach other $crossed {
        foreach track [dict get $by_net $other] {
            lassign $track name y width
            set y_low [expr {min($y_low, $y - $width / 2.0 - 0.5)}]
            set y_high [expr {max($y_high, $y + $width / 2.0 + 0.5)}]
        }
    }

    # the column on metal3 below and above, metal4 between
    rect metal3 [expr {$cx - 0.25}] $low [expr {$cx + 0.25}] [expr {$y_low - 0.35}]
    rect metal3 [expr {$cx - 0.25}] [expr {$y_high + 0.35}] [expr {$cx + 0.25}] $high
    rect via3 [expr {$cx - 0.25}] [expr {$y_low - 0.85}] [expr {$cx + 0.25}] [expr {$y_low - 0.35}]
    rect via3 [expr {$cx - 0.25}] [expr {$y_high + 0.35}] [expr {$cx + 0.25}] [expr {$y_high + 0.85}]
    rect metal4 [expr {$cx - 0.25}] [expr {$y_low - 0.85}] [expr {$cx + 0.25}] [expr {$y_high + 0.85}]

    # ground the patch on an extended VSS track
    rect metal3 [expr {$cx - 0.55}] $y_low [expr {$cx + 0.55}] $y_high
    set grounded 0
    foreach track [dict get $by_net VSS] {
        lassign $track name y width x1 x2 side extend
        if {$extend && $y > $y_low && $y < $y_high} {
            rect via2 [expr {$cx - 0.3}] [expr {$y - $width / 2.0}] [expr {$cx + 0.3}] [expr {$y + $width / 2.0}]
            set grounded 1
        }
    }
    if {!$grounded} {
        error "the patch under $net meets no extended VSS track"
    }
}

# The cell amp is 247.58 um wide and 152.26 um high, with its lower left corner at (0, 0).
# Its pins are metal2 pads 1 um deep at the edges, 0.5 um wide (VDD and VSS 2 um), centred at
#   north: outp 136.17, sp 145.17, sn 146.17, outn 157.17
#   south: VDD 111.92, VSS 114.42, vcm 116.17, ib 117.17, p1 118.17, p1b 119.17, p2 120.17,
#          p2b 121.17, sensep 122.17, sensen 123.17, pd 124.17, pdb 125.17, vbcm 153.17, vbfb 155.17
proc draw_amp {} {
    namespace eval amp {
        set geometry [dict create]
        set tracks {}
        set side west
        set row_x 1.5
        set align_x ""
        set row_end 0.0
    }
    amp::new_cell amp

    set top_p [amp::unit pfet_01v8 5 2 6 vbp foldp VDD]
    set top_n [amp::unit pfet_01v8 5 2 6 vbp foldn VDD]
    set sources [list A $top_p B $top_n]
    set widest [amp::pattern BABAB $sources]
    lappend widest [amp::unit pfet_01v8 5 2 6 vbp vbp VDD]

    # fix fingers after the replica's one
    set fix_p [amp::unit nfet_01v8 4 1 1 vbn srcp VSS]
    set fix_n [amp::unit nfet_01v8 4 1 1 vbn srcn VSS]
    set sinks [list [amp::unit nfet_01v8 4 1 1 vbn sr VSS]]
    lappend sinks {*}[amp::pattern ABBAABBAAB [list A $fix_p B $fix_n]]

    # sense fingers, then the replica's two
    # Five fingers a device allow no palindrome. This order gives the two devices on one sink the
    # same centroid and the same spread, and keeps every centroid within 0.2 finger pitches.
    lappend sinks {*}[amp::pattern ACDBDBCBAACDABCDDCAB [list \
        A [amp::unit nfet_01v8 4 2 1 o1p srcp VSS] \
        B [amp::unit nfet_01v8 4 2 1 o1n srcp VSS] \
        C [amp::unit nfet_01v8 4 2 1 o1p srcn VSS] \
        D [amp::unit nfet_01v8 4 2 1 o1n srcn VSS]]]
    set sense_replica [amp::unit nfet_01v8 4 2 1 xr sr VSS]
    lappend sinks $sense_replica $sense_replica

    # n cascodes, then the replica's one
    set cascode_p [amp::unit nfet_01v8 4 0.5 1 vcn o1p srcp]
    set cascode_n [amp::unit nfet_01v8 4 0.5 1 vcn o1n srcn]
    lappend sinks {*}[amp::pattern ABBAABBAAB [list A $cascode_p B $cascode_n]]
    lappend sinks [amp::unit nfet_01v8 4 0.5 1 vcn xr sr]

    # end the west rows on the widest, the folded-cascode sources or the sinks
    set amp::align_x [expr {1.5 + max([amp::units_width $widest], [amp::units_width $sinks])}]

    # CMFB switches, where the clocks enter
    set switches {}
    foreach {drain gate source} {
        qtp p2 vcm qbp p2 vbcm qtp p1 sensep qbp p1 cmc
        rtp p1 vcm rbp p1 vbcm rtp p2 sensep rbp p2 cmc rbn p2 cmc rtn p2 sensen rbn p1 vbcm rtn p1 vcm
        qbn p1 cmc qtn p1 sensen qbn p2 vbcm qtn p2 vcm
    } {
        lappend switches [amp::unit nfet_01v8 0.42 0.15 1 $gate $drain $source]
    }
    set y [amp::row 2.0 n $switches {sensep qtp qbp rtp rbp vcm cmc vbcm rbn rtn qbn qtn sensen}]
    set switches {}
    foreach {drain gate source} {
        qtp p2b vcm qbp p2b vbcm qtp p1b sensep qbp p1b cmc
        rtp p1b vcm rbp p1b vbcm rtp p2b sensep rbp p2b cmc rbn p2b cmc rtn p2b sensen rbn p1b vbcm rtn p1b vcm
        qbn p1b cmc qtn p1b sensen qbn p2b vbcm qtn p2b vcm
    } {
        lappend switches [amp::unit pfet_01v8_lvt 0.84 0.35 1 $gate $drain $source]
    }
    lappend switches {gap 1.0} \
        [amp::unit pfet_01v8_lvt 0.42 1 1 sensep VSS kl] \
        [amp::unit pfet_01v8_lvt 0.42 1 1 sensen kl cmc]
    set y [amp::row $y p $switches {sensep qtp qbp rtp rbp vcm cmc vbcm rbn rtn qbn qtn sensen}]

    # tail, the replica's tail, bias mirrors and their power-down switches
    set units {}
    for {set i 0} {$i < 5} {incr i} {
        lappend units [amp::unit nfet_01v8 4 1 4 vbn tail VSS]
    }
    lappend units \
        [amp::unit nfet_01v8 4 1 2 vbn xr VSS] \
        [amp::unit nfet_01v8 4 1 2 vbn vbn VSS] \
        [amp::unit nfet_01v8 4 1 2 vbn vbp VSS] \
        [amp::unit nfet_01v8 1 1 1 vcn vcn VSS] \
        [amp::unit nfet_01v8 0.42 0.5 1 pd xr VSS] \
        [amp::unit nfet_01v8 1 0.15 1 pd vbn VSS]
    set y [amp::row $y n $units {tail vbn vbp vcn xr} {vbn vcn pd}]

    # sinks, sense devices, n cascodes and the replica's n side
    set y [amp::row $y n $sinks {srcp xr o1p sr o1n srcn} {o1p vbn xr vcn o1n}]

    # folded-cascode sources in four rows around a common centroid
    # Swap the two drain tracks from row to row, so that both sides see the same wiring.
    # The replica's two units end the outer rows, which puts its centroid at the array's mid-height.
    # In the third row the vbp power-down switch and a gap fill the sixth unit's place, so that its
    # units stand over those of the other rows.
    set order {foldp VDD xr vbp foldn}
    set swapped {foldn VDD xr vbp foldp}
    set top_replica [amp::unit pfet_01v8 5 2 6 vbp xr VDD]
    set units [amp::pattern ABABA $sources]
    lappend units $top_replica
    set y [amp::row $y p $units $order]
    set units [amp::pattern BABAB $sources]
    lappend units [amp::unit pfet_01v8 5 2 6 vbp vbp VDD]
    set y [amp::row $y p $units $swapped]
    set pull_up [amp::unit pfet_01v8 1 0.15 1 pdb vbp VDD]
    set gap [expr {[amp::units_width [list $top_p]] - [amp::units_width [list $pull_up]]}]
    set units [amp::pattern BABAB $sources]
    lappend units [list gap $gap] $pull_up
    set y [amp::row $y p $units $order {vbp pdb}]
    set units [amp::pattern ABABA $sources]
    lappend units $top_replica
    set y [amp::row $y p $units $swapped]

    # p cascodes
    set cascode_p [amp::unit pfet_01v8_lvt 5 1 2 vcp o1p foldp]
    set cascode_n [amp::unit pfet_01v8_lvt 5 1 2 vcp o1n foldn]
    set y [amp::row $y p [amp::pattern ABBAABBAABBAABBAABBA [list A $cascode_p B $cascode_n]] {o1p foldp VDD foldn o1n}]

    # input pair between dummies, its gate tracks shielded by the dummies' VSS track
    set dummy [list nfet_01v8_lvt 5 1 1 VSS {VSS VSS}]
    set input_p [amp::unit nfet_01v8_lvt 5 1 1 sn foldn tail]
    set input_n [amp::unit nfet_01v8_lvt 5 1 1 sp foldp tail]
    set units [list $dummy $dummy]
    lappend units {*}[amp::pattern ABBAABBAABBAABBAABBA [list A $input_p B $input_n]]
    lappend units $dummy $dummy
    set west_top [amp::row $y n $units {foldn tail foldp} {sp VSS sn} {sp VSS sn}]

    # east stack beyond the channel
    set channel_x [expr {$amp::row_end + 1.0}]
    set amp::side east
    set amp::align_x ""
    set amp::row_x [expr {$channel_x + [amp::channel_width] + 3.5}]
    set amp::row_end 0.0

    # start-up clamps, power-down switches, phi1 shorts and the vcp diode
    # The first-stage switches stand drain to drain west of the shorts, within the span of both tracks.
    set units [list \
        [amp::unit nfet_01v8_lvt 0.42 1 1 sensep VDD kh] \
        [amp::unit nfet_01v8_lvt 0.42 1 1 sensen kh cmc] \
        {gap 1.0} \
        {nfet_01v8 0.42 0.5 1 pd {VSS o1p}} \
        {nfet_01v8 0.42 0.5 1 pd {o1n VSS}}]
    for {set i 0} {$i < 2} {incr i} {
        lappend units [amp::unit nfet_01v8_lvt 3 0.15 1 p1 o1p o1n]
    }
    for {set i 0} {$i < 4} {incr i} {
        lappend units [amp::unit nfet_01v8_lvt 4 0.15 1 p1 outp outn]
    }
    lappend units {gap 1.0}
    for {set i 0} {$i < 4} {incr i} {
        lappend units [amp::unit nfet_01v8_lvt 5 1 4 vcp vcp VSS]
    }
    set y [amp::row 2.0 n $units {o1p kh o1n VDD outp cmc outn vcp} {sensep sensen p1 vcp pd}]
    set y [amp::row $y p [list \
        [amp::unit pfet_01v8_lvt 4 0.35 2 p1b o1p o1n] \
        [amp::unit pfet_01v8_lvt 4 0.35 6 p1b outp outn]] {o1p outn o1n outp}]

    # CMFB capacitors and the vbcm reservoir
    # The two refresh pairs sit side by side, mirrored about the reservoir.
    set y [amp::passive_row $y {
        {cap 4.85 4.85 cmc sensep}
        {cap 8.5 8.5 qtp qbp}
        {cap 8.5 8.5 rtp rbp}
        {cap 11 11 vbcm VDD}
        {cap 8.5 8.5 rtn rbn}
        {cap 8.5 8.5 qtn qbn}
        {cap 4.85 4.85 cmc sensen}
    } {sensep qtp rtp rtn qtn sensen VDD vbcm cmc qbp rbp rbn qbn}]

    # vbcm follower: tail source and input pair between dummies
    # The VDD gate track of the dummies runs between the two input tracks as a shield.
    set dummy [list pfet_01v8_lvt 5 2 1 VDD {VDD VDD}]
    set follower_p [amp::unit pfet_01v8_lvt 5 2 1 cmc bd btail]
    set follower_n [amp::unit pfet_01v8_lvt 5 2 1 vbfb vbcm btail]
    set units [list [amp::unit pfet_01v8 5 2 6 vbp btail VDD] {gap 1.0} $dummy]
    lappend units {*}[amp::pattern ABBAABBA [list A $follower_p B $follower_n]]
    lappend units $dummy
    set y [amp::row [expr {$y + 0.5}] p $units {bd btail vbcm} {vbp cmc VDD vbfb}]

    # follower mirror
    set units [amp::pattern ABBA [list \
        A [amp::unit nfet_01v8 4 4 1 bd bd VSS] \
        B [amp::unit nfet_01v8 4 4 1 bd vbcm VSS]]]
    set y [amp::row $y n $units {bd vbcm}]

    # second-stage drivers with their replica copy
    set driver_p [amp::unit nfet_01v8 5 0.5 4 o1p outn VSS]
    set driver_n [amp::unit nfet_01v8 5 0.5 4 o1n outp VSS]
    set units [list [amp::unit nfet_01v8 5 0.5 1 xr vbld VSS]]
    lappend units {*}[amp::pattern ABBAABBAABBAABBA [list A $driver_p B $driver_n]]
    set y [amp::row $y n $units {outn vbld outp} {o1p xr o1n}]

    # second-stage loads on cmc
    set load_p [amp::unit pfet_01v8 4 0.5 3 cmc outp VDD]
    set load_n [amp::unit pfet_01v8 4 0.5 3 cmc outn VDD]
    set units [amp::pattern ABBAABBAABBAABBAABBA [list A $load_p B $load_n]]
    set y [amp::row $y p $units {outp outn}]

    # output power-down switches drain to drain, fixed loads, the bias sources on ib and its switch
    set units {{pfet_01v8 1 0.15 1 pdb {VDD outp}} {pfet_01v8 1 0.15 1 pdb {outn VDD}}}
    set load_p [amp::unit pfet_01v8_lvt 5 1 4 vbld outp VDD]
    set load_n [amp::unit pfet_01v8_lvt 5 1 4 vbld outn VDD]
    lappend units {*}[amp::pattern ABBAABBA [list A $load_p B $load_n]]
    lappend units [amp::unit pfet_01v8_lvt 5 1 2 vbld vbld VDD] {gap 1.0} \
        [amp::unit pfet_01v8 1 0.15 1 pdb ib VDD] \
        [amp::unit pfet_01v8_lvt 4 1 1 ib ib VDD] \
        [amp::unit pfet_01v8_lvt 4 1 1 ib vbn VDD] \
        [amp::unit pfet_01v8_lvt 4 1 1 ib vcn VDD] \
        [amp::unit pfet_01v8_lvt 0.8 1 1 ib vcp VDD]
    set y [amp::row $y p $units {outp vbld ib vbn vcn vcp outn} {vbld ib pdb}]

    # Miller capacitors and zero resistors
    set east_top [amp::passive_row [expr {$y + 0.5}] {
        {cap 16 16 zp outp}
        {cap 16 16 zp outp}
        {res 1.41 4 o1n zp}
        {gap 1.0}
        {res 1.41 4 o1p zn}
        {cap 16 16 zn outn}
        {cap 16 16 zn outn}
    } {zp o1n outp VSS outn o1p zn}]

    # channel and pins
    set height [amp::grid [expr {max($west_top, $east_top) + 1.5}]]
    set column_x [amp::channel $channel_x $height]

    # report the drawn extent
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {$x1 != 0 || $y1 != 0} {
        error "amp starts at ($x1, $y1), not at the origin"
    }
    set width [expr {$x2 / 200.0}]
    set height [expr {$y2 / 200.0}]
    puts "amp: $width x $height um"
    foreach net [concat $amp::south_pins $amp::north_pins] {
        puts "amp: pin $net at x = [format %.2f [lindex [dict get $column_x $net] 0]]"
    }
    return [list $width $height]
}

# draw and write the cell when run on its own
if {[file tail [lindex $::argv end]] eq "amplifier.tcl"} {
    draw_amp
    file mkdir [file join $amp::root build layout]
    gds write [file join $amp::root build layout amp.gds]
    quit -noprompt
}
