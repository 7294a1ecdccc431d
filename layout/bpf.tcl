# Slave biquad bpf for Magic with the IHP SG13G2 technology

namespace eval layout {variable sourced 1}
source [file join [file dirname [file normalize [info script]]] mrc.tcl]

namespace eval bpf {
    # MRC array, one unit a row from the bottom up, with a dummy (D) at each
    # end. R1, R2 and R3 have their centroids on the centre row and equal mean
    # squares, so linear and quadratic gradients cancel in R1/R2 and R1/R3.
    # RIN sets only the passband gain; it sits one row off the centre, and an
    # inner dummy balances it.
    variable counts {RIN 1 R1 5 R2 9 R3 5}
    variable pattern {D R1 R2 R3 R2 R2 R1 R3 R3 R2 D R2 RIN R2 R2 R1 R1 R1 R3 R3 R2 R2 D}
    variable terminals {
        RIN {s1n s1p inp inn}
        R1  {s1n s1p o1p o1n}
        R2  {s1n s1p outp outn}
        R3  {s2n s2p outp outn}
    }

    # Capacitor sides in um, taken from the schematic. C2 trims Q, whose
    # sensitivity to it is 9, so a copy here could drift from the schematic
    # by less than the 1% that LVS allows and still move Q by several percent.
    # One plate of that size would break MIM.g (at most 5625 um2 a device),
    # so each capacitor is four square plates in parallel, as in the schematic.
    variable sides {}

    # Capacitor halves, each with its top and bottom plate nets
    variable halves {
        C1p {C1 o1p s1n} C1n {C1 o1n s1p}
        C2p {C2 o1p s2n} C2n {C2 o1n s2p}
        C3p {C3 outp s2n} C3n {C3 outn s2p}
    }

    # Capacitor row from the left, each slot a column of two plates. Each half
    # takes two slots mirrored about the centre, so all six halves share the
    # row's centroid, and a linear gradient along or across the row cancels
    # in every capacitor and between its two halves. Each capacitor pairs an
    # outer slot with an inner one, which keeps the ratios of C1, C2 and C3
    # close under a quadratic gradient.
    variable row {C1p C2p C3p C3n C2n C1n C1n C2n C3n C3p C2p C1p}

    # Op-amp pins and the nets they take in each instance
    variable amplifiers {
        amplifier1 {inp s1p inn s1n outp o1p outn o1n vcm vcm ib ib1}
        amplifier2 {inp s2p inn s2n outp outp outn outn vcm vcm ib ib2}
    }

    # Channel buses on metal4, from the top down
    variable channel {gtune gf well vcm ib1 ib2 inp inn s1p s1n s2p s2n o1p o1n outp outn}
    variable bus_pitch 3.0

    # Vertical metal3 buses over the MRC array, in um from its left edge, or
    # from its right edge where negative, so that each pair of nets lies as
    # the unit's two halves do, a half turn apart
    variable array_buses {
        s1n 10 s2n 16 inp 100 o1p 106 outp 112
        s1p -10 s2p -16 inn -100 o1n -106 outn -112
        well 30 gtune 45 gf -42
    }

    variable ports {inp inn outp outn gtune gf vcm well ib1 ib2 vdd vss}
}

source [file join $layout::root layout ota.tcl]

proc bpf::schematic_sides {} {
    set file [open [file join $layout::root spice bpf.spice]]
    set text [read $file]
    close $file
    set sides {}
    # Each capacitor is four square plates in the schematic too
    foreach name {C1 C2 C3} {
        set instance x[string tolower $name]pa
        if {![regexp -line "^$instance\\s.*cap_cmim\\s+w=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u" $text -> w l] || $w != $l} {
            error "bpf: spice/bpf.spice has no square plate $instance"
        }
        lappend sides $name [expr {2.0 * $w}]
    }
    return $sides
}

proc bpf::check_row {} {
    variable halves
    variable row
    set middle [expr {([llength $row] - 1) / 2.0}]
    foreach {half spec} $halves {
        set slots [lsearch -all $row $half]
        if {[llength $slots] != 2} {
            error "capacitor row holds [llength $slots] columns of $half, not 2"
        }
        set first 0.0
        set second 0.0
        foreach slot $slots {
            set first [expr {$first + $slot - $middle}]
            set second [expr {$second + ($slot - $middle) ** 2}]
        }
        if {$first != 0.0} {
            error "capacitor row does not mirror $half about its centre"
        }
        dict lappend squares [lindex $spec 0] [expr {$second / 2}]
    }
    dict for {name pair} $squares {
        puts [format "bpf: %-3s mean square %.2f slots2, halves %.2f and %.2f" $name \
                  [expr {([lindex $pair 0] + [lindex $pair 1]) / 2}] {*}$pair]
    }
}

proc bpf::check_pattern {} {
    variable counts
    variable pattern
    set middle [expr {([llength $pattern] - 1) / 2.0}]
    foreach {group count} $counts {
        set slots [lsearch -all $pattern $group]
        if {[llength $slots] != $count} {
            error "pattern holds [llength $slots] units of $group, not $count"
        }
        set first 0.0
        set second 0.0
        foreach slot $slots {
            set first [expr {$first + $slot - $middle}]
            set second [expr {$second + ($slot - $middle) ** 2}]
        }
        puts [format "bpf: %-3s centroid %+.2f rows, mean square %.2f rows2" $group \
                  [expr {$first / $count}] [expr {$second / $count}]]
    }
}

# Via stack between two metals at a point
proc bpf::stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        layout::via via$level $x $y
    }
}

proc bpf::hbus {type x1 x2 y width} {
    layout::rect $type $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc bpf::vbus {type x y1 y2 width} {
    layout::rect $type [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A column of two plates, half a capacitor, their plates joined
proc bpf::capacitor {name side} {
    set unit [expr {$side / 2.0}]
    # The generator clamps a side at 30 um unless its limit is raised
    set plates [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit nx 1 ny 2 \
                    wmax $unit lmax $unit doports 0]
    cellname create capacitor_$name
    load capacitor_$name
    layout::place $plates plates 0 0
    set width [expr {$unit + 1.2}]
    set height [expr {2 * $unit + 3.6}]
    layout::rect metal5 0 0 $width $height
    layout::rect metal6 0.8 0 [expr {$width - 0.8}] $height
    return [list $width $height]
}

# Channel reach of each net, so that every bus ends at its last connection
proc bpf::reach {net x} {
    variable extent
    if {[info exists extent($net)]} {
        lassign $extent($net) low high
        set extent($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($net) [list $x $x]
    }
}

proc bpf::draw {} {
    variable counts
    variable pattern
    variable terminals
    variable sides
    variable halves
    variable row
    variable amplifiers
    variable channel
    variable bus_pitch
    variable array_buses
    variable ports
    variable extent
    array unset extent
    bpf::check_pattern
    bpf::check_row
    if {$sides eq ""} {
        set sides [bpf::schematic_sides]
    }
    puts "bpf: capacitor sides $sides um"

    mrc::draw
    set unit [mrc::pins]
    ota::draw
    set amplifier [ota::pins]
    set cap_width 0
    set cap_height 0
    foreach {name side} $sides {
        set size($name) [bpf::capacitor $name $side]
        lassign $size($name) w h
        set cap_width [expr {max($w, $cap_width)}]
        set cap_height [expr {max($h, $cap_height)}]
    }
    cellname create bpf
    load bpf

    # Floorplan: the capacitor row at the bottom, the channel, then the
    # op-amps on either side of the MRC array
    set cap_gap 6.0
    set columns [llength $row]
    set row_width [expr {$columns * $cap_width + ($columns - 1) * $cap_gap}]
    set ota_width [dict get $amplifier width]
    set array_width [dict get $unit width]
    set pitch [dict get $unit pitch]
    set slots [llength $pattern]
    set array_height [expr {($slots - 1) * $pitch + [dict get $unit height]}]
    set drops 20.0
    set ring 3.0
    set top_width [expr {2 * ($drops + $ota_width + $drops + $ring) + $array_width}]
    set width [expr {max($row_width, $top_width) + 10.0}]
    set centre [expr {$width / 2.0}]

    set cap_y 0.0
    set channel_bottom [expr {$cap_y + $cap_height + 6.0}]
    set index 0
    foreach net [lreverse $channel] {
        set bus($net) [expr {$channel_bottom + $index * $bus_pitch}]
        incr index
    }
    set band_y [expr {$channel_bottom + [llength $channel] * $bus_pitch + 6.0}]
    set array_x [expr {$centre - $array_width / 2.0}]
    set array_y [expr {$band_y + $ring}]
    set ring_x1 [expr {$array_x - $ring}]
    set ring_y1 [expr {$array_y - $ring}]
    set ring_x2 [expr {$array_x + $array_width + $ring}]
    set ring_y2 [expr {$array_y + $array_height + $ring}]

    # MRC array
    foreach {net x} $array_buses {
        set column($net) [expr {$array_x + ($x < 0 ? $array_width + $x : $x)}]
        bpf::vbus metal3 $column($net) [expr {$bus($net) - 0.5}] [expr {$array_y + $array_height - 1.0}] 0.5
        layout::via via3 $column($net) $bus($net)
        bpf::reach $net $column($net)
    }
    for {set slot 0} {$slot < $slots} {incr slot} {
        set group [lindex $pattern $slot]
        set y [expr {$array_y + $slot * $pitch}]
        layout::place mrc unit$slot $array_x $y
        if {$group eq "D"} {
            set nets {well well well well}
        } else {
            set nets [dict get $terminals $group]
        }
        foreach pin {ap an xp xn} net $nets {
            lassign [dict get $unit $pin] px py
            set px [expr {$array_x + $px}]
            set py [expr {$y + $py}]
            bpf::hbus metal2 [expr {min($px, $column($net)) - 0.15}] [expr {max($px, $column($net)) + 0.15}] $py 0.3
            layout::via via2 $column($net) $py
        }

        # A dummy has every terminal on well, so that LVS drops it as shorted.
        # Its gates reach the well bus on the left half of the cell.
        if {$group eq "D"} {
            set gates [list well gtune well gf_bottom]
        } else {
            set gates [list gtune gtune gf gf]
        }
        foreach {net pin} $gates {
            layout::via via2 $column($net) [expr {$y + [lindex [dict get $unit $pin] 1]}]
        }
    }
    for {set slot 0} {$slot <= $slots} {incr slot} {
        set y [expr {$array_y + $slot * $pitch + [dict get $unit tap_bottom]}]
        bpf::vbus metal2 $column(well) [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3
        bpf::stack 1 3 $column(well) $y
    }

    # Substrate ring around the array
    foreach {a b c d} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
                           $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
                           $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
                           [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
        layout::rect hvpsd $a $b $c $d
        layout::rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
        layout::rect hvpsc [expr {$a + 0.22}] [expr {$b + 0.22}] [expr {$c - 0.22}] [expr {$d - 0.22}]
    }

    # Op-amps, the second mirrored about the centre line
    set ota_x(amplifier1) [expr {$ring_x1 - $drops - $ota_width}]
    set ota_x(amplifier2) [expr {$ring_x2 + $drops}]
    layout::put ota amplifier1 $ota_x(amplifier1) $band_y
    layout::put ota amplifier2 [expr {$ota_x(amplifier2) + $ota_width}] $band_y h

    set amplifier_pins [dict get $amplifier pins]
    foreach strap {vdd vss} {
        lassign [dict get $amplifier_pins $strap] type side x1 y1 x2 y2
        set strap_y($strap) [expr {$band_y + ($y1 + $y2) / 2.0}]
        set strap_layer($strap) [string index $type end]
    }
    foreach {name nets} $amplifiers {
        set mirrored [expr {$name eq "amplifier2"}]
        set left $ota_x($name)
        set right [expr {$left + $ota_width}]
        set outer 0
        set inner 0
        foreach {pin net} $nets {
            lassign [dict get $amplifier_pins $pin] type side x1 y1 x2 y2
            set west [expr {($side eq "west") != $mirrored}]
            set py [expr {$band_y + ($y1 + $y2) / 2.0}]
            set edge [expr {$west ? $left : $right}]
            set sign [expr {$west ? -1 : 1}]

            # Pin out of the cell, a metal4 stub, then a metal3 drop to the channel
            set facing_array [expr {$west == $mirrored}]
            if {$facing_array} {
                set drop [expr {$edge + $sign * (3.0 + 3.0 * [incr inner])}]
            } else {
                set drop [expr {$edge + $sign * (3.0 + 3.0 * [incr outer])}]
            }
            set out [expr {$edge + $sign * 1.5}]
            bpf::hbus $type [expr {min($edge, $out) - 0.2}] [expr {max($edge, $out) + 0.2}] $py [expr {$y2 - $y1}]
            bpf::stack [string index $type end] 4 $out $py
            bpf::hbus metal4 [expr {min($out, $drop) - 0.2}] [expr {max($out, $drop) + 0.2}] $py 0.4
            layout::via via3 $drop $py
            bpf::vbus metal3 $drop [expr {$bus($net) - 0.5}] [expr {$py + 0.3}] 0.5
            layout::via via3 $drop $bus($net)
            bpf::reach $net $drop
        }

        # Supply straps to metal5 just outside the edge that faces the array
        set edge [expr {$mirrored ? $left : $right}]
        set sign [expr {$mirrored ? -1 : 1}]
        foreach strap {vdd vss} {
            set y $strap_y($strap)
            set out [expr {$edge + $sign * 1.5}]
            layout::rect metal$strap_layer($strap) [expr {min($edge, $out) - 0.5}] [expr {$y - 0.5}] [expr {max($edge, $out) + 0.5}] [expr {$y + 0.5}]
            bpf::stack $strap_layer($strap) 5 $out $y
        }
    }

    # Supplies on metal5 between the op-amps, where no capacitor plate lies
    set x1 [expr {$ota_x(amplifier1) + $ota_width}]
    set x2 $ota_x(amplifier2)
    set vdd_y $strap_y(vdd)
    bpf::hbus metal5 $x1 $x2 $vdd_y 3.0
    set vss_low [expr {min($strap_y(vss), $ring_y1 + 0.3) - 1.5}]
    set vss_high [expr {max($strap_y(vss), $ring_y1 + 0.3) + 1.5}]
    layout::rect metal5 $x1 $vss_low $x2 $vss_high
    foreach x [list [expr {$ring_x1 + 0.3}] [expr {$ring_x2 - 0.3}]] {
        bpf::stack 1 5 $x [expr {$ring_y1 + 0.3}]
    }

    # Capacitors
    set row_x [expr {$centre - $row_width / 2.0}]
    for {set index 0} {$index < $columns} {incr index} {
        set half [lindex $row $index]
        lassign [dict get $halves $half] kind top bottom
        lassign $size($kind) w h
        set x [expr {$row_x + $index * ($cap_width + $cap_gap) + ($cap_width - $w) / 2.0}]
        set y [expr {$cap_y + ($cap_height - $h) / 2.0}]
        layout::place capacitor_$kind cap${half}_$index $x $y
        set plate_top [expr {$y + $h}]

        # Bottom plate on metal5, top plate on TopMetal1 down through a metal5
        # island, their drops mirrored in the right half of the row
        if {2 * $index < $columns} {
            set xb [expr {$x + 20.0}]
            set xt [expr {$x + $w - 20.0}]
        } else {
            set xb [expr {$x + $w - 20.0}]
            set xt [expr {$x + 20.0}]
        }
        bpf::vbus metal5 $xb [expr {$plate_top - 1.0}] [expr {$bus($bottom) + 0.5}] 2.0
        layout::via via4 $xb $bus($bottom)
        bpf::vbus metal6 $xt [expr {$plate_top - 1.0}] [expr {$bus($top) + 1.0}] 2.0
        layout::rect metal5 [expr {$xt - 0.5}] [expr {$bus($top) - 0.5}] [expr {$xt + 0.5}] [expr {$bus($top) + 0.5}]
        layout::rect via5 [expr {$xt - 0.31}] [expr {$bus($top) - 0.31}] [expr {$xt + 0.31}] [expr {$bus($top) + 0.31}]
        layout::via via4 $xt $bus($top)
        bpf::reach $bottom $xb
        bpf::reach $top $xt
    }

    # Channel, each bus from its first connection to its last; ports run on to the west edge
    foreach net $channel {
        lassign $extent($net) low high
        set low [expr {$net in $ports ? 0 : $low - 0.5}]
        bpf::hbus metal4 $low [expr {$high + 0.5}] $bus($net) 1.0
    }

    # Ports
    set index 1
    foreach net $ports {
        switch $net {
            vdd {layout::pin vdd metal5 $index $x1 [expr {$vdd_y - 1.5}] [expr {$x1 + 3.0}] [expr {$vdd_y + 1.5}]}
            vss {layout::pin vss metal5 $index $x1 $vss_low [expr {$x1 + 3.0}] $vss_high}
            default {layout::pin $net metal4 $index 0 [expr {$bus($net) - 0.5}] 2.5 [expr {$bus($net) + 0.5}]}
        }
        incr index
    }
    select top cell
    puts [format "bpf: %.1f x %.1f um" {*}[lrange [box size] 0 1]]
}

drc off
bpf::draw
layout::write bpf
ota::add_extblock [file join $layout::root build gds bpf.gds]
quit -noprompt
