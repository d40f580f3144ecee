# MDAC core layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout amplifier.tcl]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# unit pitch and array map
# Rows run south to north, columns west to east. A is Cs+, B is Cf+, C is Cs-, D is Cf-. The
# map is point-symmetric, so every capacitor's centroid is the array's centre, and mirroring it
# east to west swaps + and -.
set unit_pitch_x 14.0
set unit_pitch_y 12.6
set active_map {
    {A C B D A C}
    {B D A C B D}
    {D B C A D B}
    {C A D B C A}
}
array set top_net {A sp B sp C sn D sn}
array set bottom_net {A bsp B bfp C bsn D bfn}

# bottom-plate buses on metal2 under each row, offsets from the row's centre
array set bus_offset {VSS -4.4 bsp -2.2 bfp 0.0 bsn 2.2 bfn 4.4}

# summing-node buses south of the array, offsets from the first row's centre
set south_inner -10.7
set south_outer -16.2

# bottom-plate trunks on metal3 beside the array
# The VSS trunks stand outermost, between the bottom-plate trunks and the summing-node side routes,
# so that neither route couples more to its Cf trunk than to its Cs trunk.
array set trunk_x {bsp -8.93 bfp -12.43 VSS_west -15.93 bsn 106.93 bfn 110.43 VSS_east 113.93}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# cross under a metal5 bus on metal4
proc crossing {x bus_y} {
    rect via4 [expr {$x - 0.8}] [expr {$bus_y + 2.7}] [expr {$x + 0.8}] [expr {$bus_y + 4.3}]
    rect metal4 [expr {$x - 0.8}] [expr {$bus_y - 4.3}] [expr {$x + 0.8}] [expr {$bus_y + 4.3}]
    rect via4 [expr {$x - 0.8}] [expr {$bus_y - 4.3}] [expr {$x + 0.8}] [expr {$bus_y - 2.7}]
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# draw one 11 x 11 um unit with the kit's generator
proc draw_unit {} {
    amp::new_cell mim_unit
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11 nx 1 ny 1}]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
}

# place the units and wire their plates
proc draw_array {} {
    global unit_pitch_x unit_pitch_y active_map top_net bottom_net bus_offset trunk_x south_inner south_outer
    amp::new_cell caparray
    set count [dict create]

    # place units
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 8} {incr j} {
            set x [expr {$j * $unit_pitch_x}]
            set y [expr {$i * $unit_pitch_y}]
            if {$i == 0 || $i == 5 || $j == 0 || $j == 7} {
                set kind dummy
            } else {
                set kind [lindex $active_map [expr {$i - 1}] [expr {$j - 1}]]
            }
            dict incr count $kind
            place mim_unit unit_${kind}[dict get $count $kind] $x $y

            # tap the bottom plate on its bus
            if {$kind eq "dummy"} {
                set net VSS
            } else {
                set net $bottom_net($kind)
            }
            set bus_y [expr {$y + $bus_offset($net)}]
            rect via2 [expr {$x + 4.95}] [expr {$bus_y - 0.4}] [expr {$x + 5.75}] [expr {$bus_y + 0.4}]

            # join a dummy's plates, or lift an active top plate to its metal5 trunk
            if {$kind eq "dummy"} {
                rect metal4 [expr {$x + 4.4}] [expr {$y - 1.0}] [expr {$x + 6.2}] [expr {$y + 1.0}]
            } else {
                rect via4 [expr {$x - 1.55}] [expr {$y - 0.8}] [expr {$x + 0.05}] [expr {$y + 0.8}]
            }
        }
    }

    # run VSS buses under every row
    for {set i 0} {$i < 6} {incr i} {
        set bus_y [expr {$i * $unit_pitch_y + $bus_offset(VSS)}]
        rect metal2 [expr {$trunk_x(VSS_west) - 1.0}] [expr {$bus_y - 0.5}] [expr {$trunk_x(VSS_east) + 1.0}] [expr {$bus_y + 0.5}]
        foreach side {VSS_west VSS_east} {
            rect via2 [expr {$trunk_x($side) - 0.8}] [expr {$bus_y - 0.4}] [expr {$trunk_x($side) + 0.8}] [expr {$bus_y + 0.4}]
        }
    }
    foreach side {VSS_west VSS_east} {
        rect metal3 [expr {$trunk_x($side) - 1.0}] -5.4 [expr {$trunk_x($side) + 1.0}] [expr {5 * $unit_pitch_y - 3.4}]
    }

    # run bottom-plate buses under the active rows to their trunks
    # The + buses end at the west trunks and the - buses at the east ones, so each pair has the same length.
    foreach net {bsp bfp bsn bfn} {
        for {set i 1} {$i < 5} {incr i} {
            set bus_y [expr {$i * $unit_pitch_y + $bus_offset($net)}]
            if {$net in {bsp bfp}} {
                set x1 [expr {$trunk_x($net) - 1.0}]
                set x2 [expr {7 * $unit_pitch_x + 6.0}]
            } else {
                set x1 -6.0
                set x2 [expr {$trunk_x($net) + 1.0}]
            }
            rect metal2 $x1 [expr {$bus_y - 0.5}] $x2 [expr {$bus_y + 0.5}]
            rect via2 [expr {$trunk_x($net) - 0.8}] [expr {$bus_y - 0.4}] [expr {$trunk_x($net) + 0.8}] [expr {$bus_y + 0.4}]
        }
        set top [expr {5 * $unit_pitch_y + 5.7 + 3.0}]
        rect metal3 [expr {$trunk_x($net) - 1.0}] [expr {$unit_pitch_y + $bus_offset($net) - 0.9}] [expr {$trunk_x($net) + 1.0}] $top
        pin $net metal3 [expr {$trunk_x($net) - 1.0}] [expr {$top - 2.0}] [expr {$trunk_x($net) + 1.0}] $top
    }

    # run summing-node trunks on metal5 over the columns
    # Each column holds two units of one summing node in its south half and two of the other in
    # its north half, so every trunk runs over its own plates and the dummies only. A trunk that
    # meets the other node's inner bus crosses under it on metal4.
    set north_inner [expr {5 * $unit_pitch_y + 10.7}]
    set north_outer [expr {$north_inner + 5.5}]
    set west_x [expr {$trunk_x(VSS_west) - 3.8}]
    set east_x [expr {$trunk_x(VSS_east) + 3.8}]
    set south_low [expr {2 * $unit_pitch_y + 0.8}]
    set north_high [expr {3 * $unit_pitch_y - 0.8}]
    set extent [dict create sp_south {} sn_south {} sp_north {} sn_north {}]
    for {set j 1} {$j < 7} {incr j} {
        set x [expr {$j * $unit_pitch_x - 0.75}]
        set south_net $top_net([lindex $active_map 0 [expr {$j - 1}]])
        set north_net $top_net([lindex $active_map 3 [expr {$j - 1}]])
        dict lappend extent ${south_net}_south $x
        dict lappend extent ${north_net}_north $x
        if {$south_net eq "sp"} {
            rect metal5 [expr {$x - 0.8}] [expr {$south_inner - 0.8}] [expr {$x + 0.8}] $south_low
        } else {
            rect metal5 [expr {$x - 0.8}] [expr {$south_inner + 2.7}] [expr {$x + 0.8}] $south_low
            crossing $x $south_inner
            rect metal5 [expr {$x - 0.8}] [expr {$south_outer - 0.8}] [expr {$x + 0.8}] [expr {$south_inner - 2.7}]
        }
        if {$north_net eq "sn"} {
            rect metal5 [expr {$x - 0.8}] $north_high [expr {$x + 0.8}] [expr {$north_inner + 0.8}]
        } else {
            rect metal5 [expr {$x - 0.8}] $north_high [expr {$x + 0.8}] [expr {$north_inner - 2.7}]
            crossing $x $north_inner
            rect metal5 [expr {$x - 0.8}] [expr {$north_inner + 2.7}] [expr {$x + 0.8}] [expr {$north_outer + 0.8}]
        }
    }

    # run summing-node buses round the array, sp down the west side and sn down the east side
    set sp_south [dict get $extent sp_south]
    set sn_south [dict get $extent sn_south]
    set sp_north [dict get $extent sp_north]
    set sn_north [dict get $extent sn_north]
    pin sp metal5 [expr {$west_x - 0.8}] [expr {$south_inner - 0.8}] [expr {[tcl::mathfunc::max {*}$sp_south] + 0.8}] [expr {$south_inner + 0.8}]
    pin sn metal5 [expr {[tcl::mathfunc::min {*}$sn_south] - 0.8}] [expr {$south_outer - 0.8}] [expr {$east_x + 0.8}] [expr {$south_outer + 0.8}]
    rect metal5 [expr {$west_x - 0.8}] [expr {$north_outer - 0.8}] [expr {[tcl::mathfunc::max {*}$sp_north] + 0.8}] [expr {$north_outer + 0.8}]
    rect metal5 [expr {[tcl::mathfunc::min {*}$sn_north] - 0.8}] [expr {$north_inner - 0.8}] [expr {$east_x + 0.8}] [expr {$north_inner + 0.8}]
    rect metal5 [expr {$west_x - 0.8}] [expr {$south_inner - 0.8}] [expr {$west_x + 0.8}] [expr {$north_outer + 0.8}]
    rect metal5 [expr {$east_x - 0.8}] [expr {$south_outer - 0.8}] [expr {$east_x + 0.8}] [expr {$north_inner + 0.8}]
    pin VSS metal3 [expr {$trunk_x(VSS_west) - 1.0}] -5.4 [expr {$trunk_x(VSS_west) + 1.0}] -3.4
}

# find a port of the amplifier, in its own microns
proc amp_pin {name} {
    load amp
    units microns
    box values 0 0 0 0
    findlabel $name
    return [box values]
}

# place the amplifier under the array and wire the core
proc draw_core {} {
    global trunk_x unit_pitch_x unit_pitch_y south_inner south_outer
    foreach name {outp sp sn outn VDD VSS vcm ib p1 p1b p2 p2b sensep sensen pd pdb vbcm vbfb} {
        set amp($name) [amp_pin $name]
    }
    load amp
    units microns
    select top cell
    lassign [box values] amp_x1 amp_y1 amp_x2 amp_y2
    set sp_x [expr {([lindex $amp(sp) 0] + [lindex $amp(sp) 2]) / 2.0}]
    set sn_x [expr {([lindex $amp(sn) 0] + [lindex $amp(sn) 2]) / 2.0}]

    # centre the array over the summing-node pins
    set array_x [expr {round((($sp_x + $sn_x) / 2.0 - 3.5 * $unit_pitch_x) * 200) / 200.0}]
    set array_y [expr {round(($amp_y2 + 8.0 - $south_outer + 0.8) * 200) / 200.0}]
    amp::new_cell core
    place amp amp 0 0
    place caparray array $array_x $array_y

    # drop the summing nodes from their metal5 buses to the amplifier's pins
    # The pins sit 1 um apart, so each drop leaves its pin on metal2 and turns 3 um away from the
    # other before it climbs, west for sp and east for sn, between the sn crossings on metal4.
    set stack(sp) [expr {$sp_x - 3.0}]
    set stack(sn) [expr {$sn_x + 3.0}]
    foreach net {sp sn} bus_y [list $south_inner $south_outer] turn_y {5.0 6.5} {
        set pin_x [expr {$net eq "sp" ? $sp_x : $sn_x}]
        set x $stack($net)
        set y [expr {$array_y + $bus_y}]
        set turn_y [expr {$amp_y2 + $turn_y}]
        rect via4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        rect via3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect metal2 [expr {$x - 0.25}] [expr {$turn_y - 0.25}] [expr {$x + 0.25}] $y
        rect metal2 [expr {min($x, $pin_x) - 0.25}] [expr {$turn_y - 0.25}] [expr {max($x, $pin_x) + 0.25}] [expr {$turn_y + 0.25}]
        rect metal2 [expr {$pin_x - 0.25}] [lindex $amp($net) 1] [expr {$pin_x + 0.25}] [expr {$turn_y + 0.25}]
        pin $net metal2 [expr {$x - 0.25}] [expr {$turn_y + 1.0}] [expr {$x + 0.25}] [expr {$turn_y + 2.0}]
    }

    # run VSS from the west trunk round the amplifier to its pin
    set vss_trunk_x [expr {$array_x + $trunk_x(VSS_west)}]
    set west_x [expr {min($amp_x1, $vss_trunk_x - 1.0) - 5.0}]
    set bend_y [expr {$amp_y2 + 4.0}]
    set south_y [expr {$amp_y1 - 5.0}]
    set vss_x [expr {([lindex $amp(VSS) 0] + [lindex $amp(VSS) 2]) / 2.0}]
    rect metal3 [expr {$vss_trunk_x - 1.0}] [expr {$bend_y - 1.0}] [expr {$vss_trunk_x + 1.0}] [expr {$array_y - 5.0}]
    rect metal3 [expr {$west_x - 1.0}] [expr {$bend_y - 1.0}] [expr {$vss_trunk_x + 1.0}] [expr {$bend_y + 1.0}]
    rect metal3 [expr {$west_x - 1.0}] [expr {$south_y - 1.0}] [expr {$west_x + 1.0}] [expr {$bend_y + 1.0}]
    rect metal3 [expr {$west_x - 1.0}] [expr {$south_y - 1.0}] [expr {$vss_x + 1.0}] [expr {$south_y + 1.0}]
    rect via2 [expr {$vss_x - 0.4}] [expr {$south_y - 0.4}] [expr {$vss_x + 0.4}] [expr {$south_y + 0.4}]
    rect metal2 [expr {$vss_x - 0.4}] [expr {$south_y - 0.4}] [expr {$vss_x + 0.4}] [lindex $amp(VSS) 3]

    # label the amplifier's own ports in the top cell
    foreach name {outp outn VDD VSS vcm ib p1 p1b p2 p2b sensep sensen pd pdb vbcm vbfb} {
        pin $name metal2 {*}$amp($name)
    }

    # label the bottom plates on their trunks
    set top [expr {$array_y + 5 * $unit_pitch_y + 8.7}]
    foreach net {bsp bfp bsn bfn} {
        set x [expr {$array_x + $trunk_x($net)}]
        pin $net metal3 [expr {$x - 1.0}] [expr {$top - 2.0}] [expr {$x + 1.0}] $top
    }
}

# build and write the core
draw_amp
draw_unit
draw_array
draw_core
load core
gds write core.gds
quit -noprompt
