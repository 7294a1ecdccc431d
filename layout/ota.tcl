# Two-stage Miller op-amp for Magic with the IHP SG13G2 technology

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable width 0
    variable height 0
    variable pins [dict create]
    variable devices [dict create]
    variable serial 0
    variable axis 0

    # Stubs, track heights and track spans of the routing channels
    variable stubs {}
    variable tracks [dict create]
    variable spans [dict create]

    # Routing sizes in um
    variable track_pitch 0.8
    variable track_width 0.4
    variable margin 1.2
    variable strap 3.0
}

proc ota::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ota::rect {type x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [ota::snap $x1]um [ota::snap $y1]um [ota::snap $x2]um [ota::snap $y2]um
    paint $type
}

# Square centred on a point.  Magic centres the cuts of a via in its square.
proc ota::square {type x y size} {
    set half [expr {$size / 2.0}]
    ota::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut of via1 to via3
proc ota::via {type x y} {
    ota::square $type $x $y 0.3
}

# Four cuts, with the metal4 endcap of V4.c1
proc ota::via4 {x y} {
    ota::square metal4 $x $y 0.82
    ota::square via4 $x $y 0.62
}

proc ota::pin {name index type x1 y1 x2 y2 side} {
    variable pins
    ota::rect $type $x1 $y1 $x2 $y2
    label $name c $type
    port make $index
    dict set pins $name [list $type $side [ota::snap $x1] [ota::snap $y1] [ota::snap $x2] [ota::snap $y2]]
}

# Generated devices, one cell for each size
proc ota::device {kind args} {
    variable devices
    set key [list $kind {*}$args]
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return [dict get $devices $key]
}

proc ota::place {cell instance x y {orientation ""}} {
    variable serial
    box values [ota::snap $x]um [ota::snap $y]um [ota::snap $x]um [ota::snap $y]um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify ${instance}_[incr serial]
}

# Routing channels
#
# A channel holds metal3 tracks, one for each net.  Terminals drop to their
# track on metal2 stubs, and metal4 trunks join the tracks of a net in
# different channels.  The gates of the row below a channel take its lower
# tracks and the strips of the row above take the upper ones, so the stubs
# from the two rows never overlap.
proc ota::channel {name base nets} {
    variable tracks
    variable track_pitch
    set y $base
    foreach net $nets {
        dict set tracks [list $name $net] $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

proc ota::track {channel net} {
    variable tracks
    return [dict get $tracks [list $channel $net]]
}

proc ota::reach {channel net x} {
    variable spans
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

proc ota::stub {channel net x y} {
    variable stubs
    lappend stubs [list $channel $net $x $y]
}

proc ota::trunk {net x channels} {
    set heights {}
    foreach channel $channels {
        set y [ota::track $channel $net]
        lappend heights $y
        ota::reach $channel $net $x
        ota::via via3 $x $y
    }
    ota::rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
}

proc ota::route {} {
    variable stubs
    variable spans
    variable track_width
    foreach item $stubs {
        lassign $item channel net x y
        set track [ota::track $channel $net]
        set end [expr {$track > $y ? $track + 0.15 : $track - 0.15}]
        ota::rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
        ota::via via2 $x $track
        ota::reach $channel $net $x
    }
    set half [expr {$track_width / 2.0}]
    dict for {key span} $spans {
        lassign $key channel net
        lassign $span low high
        set y [ota::track $channel $net]
        ota::rect metal3 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
    }
}

# One row of single-finger devices whose guard rings overlap.  Each unit is
# {name gate drain source}.  West of the cell's axis the drain takes the left
# strip and east of it the right strip, so the halves mirror each other.
# A terminal on the ring's own net is tied to the ring on metal1.
#
# With the gate contact on one side only, the generator puts the ring too near
# the channel for the thick-oxide implant rules (pSD.i1, pSD.j1), so we set
# the ring's distance ourselves.
proc ota::row {kind width length centre bottom flip ring below above units} {
    variable axis
    set cell [ota::device $kind w $width l $length nf 1 guard 1 topc 1 botc 0 \
                  set_y_to_guard 1.0 doports 0]
    set pitch [expr {$length + 1.4}]
    set half_ring [expr {$width / 2.0 + 1.275}]
    set y [expr {$bottom + $half_ring}]
    set strip [expr {$length / 2.0 + 0.19}]
    set sign [expr {$flip ? -1 : 1}]
    set count [llength $units]
    set first [expr {$centre - ($count - 1) * $pitch / 2.0}]

    # Terminal ends, inside the generator's metal
    set gate_end [expr {$y + $sign * $width / 2.0}]
    set strip_end [expr {$y - $sign * ($width / 2.0 - 0.2)}]
    set gate_channel [expr {$flip ? $below : $above}]
    set strip_channel [expr {$flip ? $above : $below}]

    set index 0
    foreach unit $units {
        lassign $unit name gate drain source
        set x [expr {$first + $index * $pitch}]
        ota::place $cell $name $x $y [expr {$flip ? "v" : ""}]
        if {$x < $axis} {
            set strips [list [expr {$x - $strip}] $drain [expr {$x + $strip}] $source]
        } else {
            set strips [list [expr {$x - $strip}] $source [expr {$x + $strip}] $drain]
        }
        foreach {xs net} $strips {
            if {$net eq $ring} {
                ota::rect metal1 [expr {$xs - 0.15}] $strip_end [expr {$xs + 0.15}] [expr {$y - $sign * $half_ring}]
            } else {
                ota::stub $strip_channel $net $xs $strip_end
            }
        }
        if {$gate eq $ring} {
            ota::rect metal1 [expr {$x - 0.15}] [expr {$gate_end + $sign * 0.1}] \
                [expr {$x + 0.15}] [expr {$y + $sign * $half_ring}]
        } else {
            ota::stub $gate_channel $gate $x $gate_end
        }
        incr index
    }
    return [list [expr {$first - $pitch / 2.0}] [expr {$first + ($count - 0.5) * $pitch}] \
                [expr {$y - $half_ring}] [expr {$y + $half_ring}]]
}

# Straight rppd segments side by side in one guard ring.  Returns the heads'
# x, the heads' bottom and top y, and the ring's box.
proc ota::resistor {name width length count x y} {
    set cell [ota::device rppd w $width l $length nx $count guard 1 bar 0 doports 0]
    ota::place $cell $name $x $y
    set pitch [expr {$width + 0.48}]
    set head [expr {$length / 2.0 + 0.24}]
    set ring [expr {$length / 2.0 + 0.99}]
    set first [expr {$x - ($count - 1) * $pitch / 2.0}]
    set last [expr {$first + ($count - 1) * $pitch}]
    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        lappend heads [expr {$first + $i * $pitch}]
    }
    return [list $heads [expr {$y - $head}] [expr {$y + $head}] \
                [expr {$first - $width / 2.0 - 0.56}] [expr {$y - $ring}] \
                [expr {$last + $width / 2.0 + 0.56}] [expr {$y + $ring}]]
}

# Straight rppd segments stacked in one guard ring and turned to lie along
# x.  Returns the rows' y, the west and east heads' x, and the ring's box.
proc ota::strip {name width length count x bottom} {
    set cell [ota::device rppd w $width l $length nx $count guard 1 bar 0 doports 0]
    set pitch [expr {$width + 0.48}]
    set half [expr {($count - 1) * $pitch / 2.0 + $width / 2.0 + 0.56}]
    set y [expr {$bottom + $half}]
    ota::place $cell $name $x $y 90
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$y + ($i - ($count - 1) / 2.0) * $pitch}]
    }
    set head [expr {$length / 2.0 + 0.24}]
    set ring [expr {$length / 2.0 + 0.99}]
    return [list $rows [expr {$x - $head}] [expr {$x + $head}] \
                [expr {$x - $ring}] $bottom [expr {$x + $ring}] [expr {$y + $half}]]
}

# Segments of a strip in series by metal1 at alternate ends, west end first
proc ota::series {rows west east width} {
    set half [expr {$width / 2.0 - 0.02}]

    # The generator's metal2 on a narrow head is under the minimum area (M2.d)
    foreach y $rows {
        foreach x [list $west $east] {
            ota::rect metal2 [expr {$x - 0.215}] [expr {$y - 0.18}] [expr {$x + 0.215}] [expr {$y + 0.18}]
        }
    }

    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set x [expr {$i % 2 == 0 ? $west : $east}]
        ota::rect metal1 [expr {$x - 0.145}] [expr {[lindex $rows $i] - $half}] \
            [expr {$x + 0.145}] [expr {[lindex $rows [expr {$i + 1}]] + $half}]
    }
}

# MIM top plate down to metal4, through a metal5 island beside the bottom
# plate.  The TopMetal1 tab over the island is drawn by the caller.
proc ota::top_plate {x y} {
    ota::rect metal5 [expr {$x - 0.75}] [expr {$y - 2.2}] [expr {$x + 0.75}] [expr {$y + 0.8}]
    ota::square via5 $x $y 1.04
    ota::via4 $x [expr {$y - 1.4}]
    return [expr {$y - 1.4}]
}

proc ota::strap {y1 y2} {
    variable width
    foreach type {metal1 metal2 metal3} {
        ota::rect $type 0 $y1 $width $y2
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    foreach type {via1 via2} {
        ota::rect $type 1.0 [expr {$middle - 0.15}] [expr {$width - 1.0}] [expr {$middle + 0.15}]
    }
}

proc ota::draw {} {
    variable width
    variable height
    variable pins
    variable stubs
    variable spans
    variable tracks
    variable serial
    variable strap
    variable margin
    variable track_pitch
    variable axis
    set pins [dict create]
    set stubs {}
    set spans [dict create]
    set tracks [dict create]
    set serial 0

    cellname create ota
    load ota

    # R3 and R4 are one strip of 24 segments of 324.17 um across the whole
    # cell, 3.89 mm each.  R3 runs from outp (bottom row) to the sense tap
    # between rows 11 and 12, and R4 on from there to outn (top row), with
    # every terminal at the east end.
    set segment 324.17
    set width [expr {$segment + 6.0}]
    lassign [ota::strip divider 0.5 $segment 24 [expr {$width / 2.0}] [expr {$strap + $margin}]] \
        rows west east strip_left strip_bottom strip_right strip_top
    ota::series $rows $west $east 0.5
    foreach {row net offset} {0 outp 1.4 11 sense 0.7 23 outn 0} {
        set y [lindex $rows $row]
        set x [expr {$east + $offset}]
        ota::rect metal2 [expr {$east - 0.215}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        ota::stub floor $net $x $y
    }

    # Transistors west of the passives, in two levels above the floor channel.
    # Each level has a centre stack of rows on the axis and a group on either
    # side, p side west and n side east.
    set axis 52.0
    set top [ota::channel floor [expr {$strip_top + $margin}] {outp outn tail cmtail ib midp midn sense}]
    set floor [expr {$top + $margin}]
    set bias [ota::row sg13_hv_nmos 4 8 $axis $floor 0 vss floor bias_gates {
        {M9 ib tail vss} {M0 ib ib vss} {M10 ib cmtail vss} {M9 ib tail vss}}]
    set sinkp [ota::row sg13_hv_nmos 24 8 [expr {$axis - 42.5}] $floor 0 vss floor feedback_gates {
        {M7 ib outp vss}}]
    set sinkn [ota::row sg13_hv_nmos 24 8 [expr {$axis + 42.5}] $floor 0 vss floor feedback_gates {
        {M8 ib outn vss}}]

    set top [ota::channel bias_gates [expr {[lindex $bias 3] + $margin}] {ib}]
    set top [ota::channel feedback_drains [expr {$top + $track_pitch}] {pload cmtail midp midn}]
    set feedback [ota::row sg13_hv_nmos 2 16 $axis [expr {$top + $margin}] 0 vss feedback_drains feedback_gates {
        {M12 vcm midp cmtail} {M11 sense pload cmtail} {M11 sense pload cmtail} {M14 vcm midn cmtail}}]

    set level [expr {max([lindex $sinkp 3], [lindex $feedback 3])}]
    set top [ota::channel feedback_gates [expr {$level + $margin}] {ib sense vcm}]
    set top [ota::channel input_drains [expr {$top + $track_pitch}] {midp midn tail}]
    set upper [expr {$top + $margin}]
    set input [ota::row sg13_hv_nmos 30 6 $axis $upper 0 vss input_drains input_gates {
        {M1 inp midp tail} {M2 inn midn tail} {M2 inn midn tail} {M1 inp midp tail}}]

    # The output groups are upside down, with their sources next to the vdd strap
    set outputp [ota::row sg13_hv_pmos 50 1 [expr {$axis - 36.3}] $upper 1 vdd input_drains output_drains \
                     [lrepeat 4 {M5 midp outp vdd}]]
    set outputn [ota::row sg13_hv_pmos 50 1 [expr {$axis + 36.3}] $upper 1 vdd input_drains output_drains \
                     [lrepeat 4 {M6 midn outn vdd}]]

    # Loads in common centroid around the CMFB diode M13
    set top [ota::channel input_gates [expr {[lindex $input 3] + $margin}] {inp inn}]
    set top [ota::channel load_drains [expr {$top + $track_pitch}] {midp midn pload}]
    set loads [expr {$top + $margin}]
    set loadp [ota::row sg13_hv_pmos 5 8 [expr {$axis - 18.1}] $loads 0 vdd load_drains output_drains {
        {M3 pload midp vdd} {M4 pload midn vdd}}]
    set diode [ota::row sg13_hv_pmos 4 8 $axis $loads 0 vdd load_drains output_drains {
        {M13 pload pload vdd}}]
    set loadn [ota::row sg13_hv_pmos 5 8 [expr {$axis + 18.1}] $loads 0 vdd load_drains output_drains {
        {M4 pload midn vdd} {M3 pload midp vdd}}]

    set level [expr {max([lindex $outputp 3], [lindex $loadp 3])}]
    set top [ota::channel output_drains [expr {$level + $margin}] {pload outp outn}]
    set core_top [expr {$top + $margin}]

    # Passives at the east end above the floor channel, symmetric about their
    # own centre line, with R1 and R2 between the capacitors
    set east_trunk [expr {[lindex $sinkn 1] + 5.0}]
    set passive [expr {$width - 56.0}]
    set miller [ota::resistor R1 1 75 2 $passive [expr {$floor + 38.49}]]
    lassign $miller heads12 bottom12 top12 left12 floor12 right12 ceiling
    set height [expr {max($core_top, $ceiling + 1.5) + $strap}]

    # Lower heads of R1 and R2 to the floor channel
    foreach x $heads12 net {midp midn} {
        ota::stub floor $net $x $bottom12
    }

    # Capacitors, top plate first in the schematic
    set cell_miller [ota::device cap_cmim w 44.72 l 44.72 doports 0]
    set cell_sense [ota::device cap_cmim w 25.82 l 25.82 doports 0]
    set sense_y [expr {$floor + 14.5}]
    set miller_y [expr {$floor + 52.5}]
    ota::place $cell_sense C3 [expr {$passive - 17.0}] $sense_y
    ota::place $cell_sense C4 [expr {$passive + 17.0}] $sense_y
    ota::place $cell_miller C1 [expr {$passive - 26.5}] $miller_y
    ota::place $cell_miller C2 [expr {$passive + 26.5}] $miller_y

    # Sense tops, joined on TopMetal1
    ota::rect metal6 [expr {$passive - 4.6}] [expr {$sense_y - 1.0}] [expr {$passive + 4.6}] [expr {$sense_y + 1.0}]
    set landing [ota::top_plate $passive $sense_y]
    set y [ota::track floor sense]
    ota::rect metal4 [expr {$passive - 0.3}] [expr {$y - 0.15}] [expr {$passive + 0.3}] $landing
    ota::via via3 $passive $y
    ota::reach floor sense $passive

    # Miller tops to the upper heads of R1 and R2
    set tab [expr {$miller_y + 21.16}]
    foreach side {-1 1} head $heads12 {
        set x [expr {$passive + $side * 1.9}]
        ota::rect metal6 [expr {$passive + $side * 4.6}] [expr {$tab - 1.0}] \
            [expr {$passive + $side * 0.9}] [expr {$tab + 1.0}]
        set landing [ota::top_plate $x $tab]
        ota::rect metal4 [expr {$x - 0.3}] $landing [expr {$x + 0.3}] [expr {$top12 + 0.3}]
        ota::rect metal4 $x [expr {$top12 - 0.3}] [expr {$head - $side * 0.3}] [expr {$top12 + 0.3}]
        ota::square metal3 $head $top12 0.42
        ota::via via2 $head $top12
        ota::via via3 $head $top12
    }

    # Bottom plates to the output tracks
    foreach {side net} {-1 outp 1 outn} {
        set x [expr {$passive + $side * 26.5}]
        set y [ota::track floor $net]
        ota::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$miller_y + 0.41}]
        ota::via via3 $x $y
        ota::via4 $x $sense_y
        ota::via4 $x $miller_y
        ota::reach floor $net $x
    }

    # Trunks
    ota::trunk ib [expr {$axis - 6}] {floor bias_gates feedback_gates}
    ota::trunk cmtail [expr {$axis + 6}] {floor feedback_drains}
    ota::trunk tail [expr {$axis - 12}] {floor input_drains}
    ota::trunk pload [expr {$axis + 12}] {feedback_drains load_drains output_drains}
    ota::trunk sense [expr {$axis + 18}] {floor feedback_gates}
    ota::trunk midp [expr {$axis - 30}] {floor feedback_drains input_drains load_drains}
    ota::trunk midn [expr {$axis + 30}] {floor feedback_drains input_drains load_drains}
    ota::trunk outp $east_trunk {floor output_drains}
    ota::trunk outn [expr {$east_trunk + 2.0}] {floor output_drains}

    # Pin tracks run out to the edges
    set sides {inp input_gates west inn input_gates west outp floor east outn floor east
               vcm feedback_gates west ib feedback_gates west}
    foreach {net channel side} $sides {
        ota::reach $channel $net [expr {$side eq "west" ? 0.2 : $width - 0.2}]
    }
    ota::route

    # Supplies.  Metal1 joins every guard ring to its strap, the rings above
    # the strip through the strip's own ring.
    ota::strap 0 $strap
    ota::strap [expr {$height - $strap}] $height
    set bottom_edge [expr {$strap - 0.1}]
    set top_edge [expr {$height - $strap + 0.1}]
    ota::rect metal1 [expr {$strip_left - 0.08}] $bottom_edge [expr {$strip_right + 0.08}] $strip_bottom
    foreach box [list $bias $sinkp $sinkn [list $left12 $right12 $floor12]] {
        lassign $box left right ring
        ota::rect metal1 [expr {$left - 0.08}] $strip_top [expr {$right + 0.08}] $ring
    }
    foreach x [lrange $feedback 0 1] {
        ota::rect metal1 [expr {$x - 0.4}] $strip_top [expr {$x + 0.4}] [lindex $feedback 2]
    }
    foreach x [lrange $input 0 1] {
        ota::rect metal1 [expr {$x - 0.4}] [lindex $feedback 3] [expr {$x + 0.4}] [lindex $input 2]
    }
    foreach box [list $outputp $outputn $loadp $diode $loadn] {
        lassign $box left right - ring
        ota::rect metal1 [expr {$left - 0.08}] $ring [expr {$right + 0.08}] $top_edge
    }

    # Pins in the schematic's order
    set index 1
    foreach {net channel side} $sides {
        set y [ota::track $channel $net]
        set x [expr {$side eq "west" ? 0 : $width - 1.0}]
        ota::pin $net $index metal3 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}] $side
        incr index
    }
    ota::pin vdd 7 metal3 0 [expr {$height - $strap}] $width $height top
    ota::pin vss 8 metal3 0 0 $width $strap bottom
    select top cell
}

# Cell size and pins in um, for the cell above.
#
# The origin is the lower left corner.  Every pin is a metal3 rectangle on the
# cell's edge: inp, inn, vcm and ib on the west edge, outp and outn on the east
# edge, vss along the whole bottom and vdd along the whole top, each strap
# 3 um high.  Each entry is {layer side x1 y1 x2 y2}.  A copy mirrored about a
# vertical line keeps every pin's height, so straight horizontal buses reach
# both copies.
proc ota::pins {} {
    variable width
    variable height
    variable pins
    return [dict create width [ota::snap $width] height [ota::snap $height] pins $pins]
}

# Magic writes rppd without EXTBlock, so we add it to the GDS around every
# resistor body and its heads, 0.18 um out (Rppd.d), in the cell that holds it.
proc ota::add_extblock {gds} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
gate = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.155 / layout.dbu))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(gate)).interacting(bodies.sized(1))
    region = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
    cell.shapes(block).insert(region)
layout.write(sys.argv[1])
}
    exec $python -c $script $gds
}

proc ota::write {} {
    variable root
    set folder [file join $root build gds]
    file mkdir $folder
    load ota
    gds write [file join $folder ota.gds]
    ota::add_extblock [file join $folder ota.gds]
}

if {![info exists ::layout::sourced]} {
    drc off
    ota::draw
    ota::write
    quit -noprompt
}
