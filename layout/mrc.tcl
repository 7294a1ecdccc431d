# MRC unit cell for Magic with the IHP SG13G2 technology

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Rectangle in um
proc layout::rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Port label on a rectangle of its own layer
proc layout::pin {name type index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
    label $name c $type
    port make $index
}

# Via of one cut at a point, with pads of both metals large enough for their area rule
proc layout::via {type x y} {
    set level [string index $type end]
    foreach metal [list metal$level metal[expr {$level + 1}]] {
        layout::rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    layout::rect $type [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a cell by the lower left corner of what it holds
proc layout::place {cell instance x y} {
    layout::put $cell $instance $x $y
    select cell $instance
    lassign [box values] left bottom
    delete
    layout::put $cell $instance [expr {2 * $x - $left}] [expr {2 * $y - $bottom}]
    select clear
}

# Place a cell by its origin, optionally flipped left to right about it
proc layout::put {cell instance x y {orientation 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0
    identify $instance
}

proc layout::write {cell} {
    variable root
    file mkdir [file join $root build gds]
    load $cell
    gds write [file join $root build gds $cell.gds]
}

namespace eval mrc {
    variable width 2
    variable length 120
    if {[info exists ::mrc_width]} {set width $::mrc_width}
    if {[info exists ::mrc_length]} {set length $::mrc_length}
}

# Two rows of two devices, each row sharing its middle diffusion.
#
#   top row     ap  M1 gtune  xp  M3 gf     an
#   bottom row  ap  M4 gf     xn  M2 gtune  an
#
# The devices of each differential pair sit on a diagonal, so the cell is
# symmetric under a half turn about its centre, which swaps the two halves.
# An n-tap row runs above and below, and the array above the cell shares it
# with the next unit at a pitch of mrc::pitch.
proc mrc::geometry {} {
    variable width
    variable length
    if {$width < 1.6} {
        error "mrc: the pin tracks need a width of at least 1.6 um"
    }
    variable row [expr {$width + 1.24}]
    variable cellwidth [expr {2 * $length + 2.3}]
    variable bottom 1.42
    variable top [expr {$bottom + $width + 1.0}]
    variable height [expr {$top + $row + 1.42}]
    variable pitch [expr {$height - 1.84}]
    variable centre [expr {$height / 2.0}]

    # Source and drain columns, gate centres
    variable left 0.77
    variable middle [expr {$cellwidth / 2.0}]
    variable right [expr {$cellwidth - 0.77}]
    variable gateleft [expr {0.96 + $length / 2.0}]
    variable gateright [expr {$cellwidth - $gateleft}]

    # Pin tracks on metal2, a half turn apart
    variable track_ap [expr {$top + 0.62 + $width - 0.45}]
    variable track_xp [expr {$top + 0.62 + 0.55}]
    variable track_an [expr {2 * $centre - $track_ap}]
    variable track_xn [expr {2 * $centre - $track_xp}]

    # Gate strips on metal2 from the generator
    variable gate_top [expr {$top + $width + 0.84}]
    variable gate_bottom [expr {$bottom + 0.40}]

    # The gf route turns down near the outer ends, clear of the pin stubs
    variable gf_right [expr {$cellwidth - 4.3}]
    variable gf_left 4.3
}

proc mrc::device {gates} {
    variable width
    variable length
    lassign $gates topc botc
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $width l $length nf 2 \
                guard 0 topc $topc botc $botc conn_gates 0 doports 0 \
                viasrc 0 viadrn 0 viagate 100]
}

proc mrc::draw {} {
    variable row
    variable cellwidth
    variable bottom
    variable top
    variable height
    variable centre
    variable left
    variable middle
    variable right
    variable gateleft
    variable gateright
    variable track_ap
    variable track_xp
    variable track_an
    variable track_xn
    variable gate_top
    variable gate_bottom
    variable gf_right
    variable gf_left
    mrc::geometry

    set upper [mrc::device {1 0}]
    set lower [mrc::device {0 1}]
    cellname create mrc
    load mrc
    layout::place $lower lower 0 $bottom
    layout::place $upper upper 0 $top

    # Well and taps
    layout::rect nwell 0 0 $cellwidth $height
    foreach y [list 0.62 [expr {$height - 1.22}]] {
        layout::rect hvnsd 0.62 $y [expr {$cellwidth - 0.62}] [expr {$y + 0.6}]
        layout::rect hvnsc 0.8 [expr {$y + 0.22}] [expr {$cellwidth - 0.8}] [expr {$y + 0.38}]
        layout::rect metal1 0.62 [expr {$y + 0.05}] [expr {$cellwidth - 0.62}] [expr {$y + 0.55}]
    }

    # ap and an join the two rows at the outer columns
    set low [expr {$bottom + $row - 0.75}]
    set high [expr {$top + 0.75}]
    foreach x [list $left $right] {
        layout::rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }

    # gtune on metal1, down the upper left gate and the lower right one
    set y [expr {$centre - 0.24}]
    layout::rect metal1 [expr {$gateleft - 0.15}] [expr {$y - 0.15}] [expr {$gateleft + 0.15}] [expr {$gate_top + 0.1}]
    layout::rect metal1 [expr {$gateright - 0.15}] [expr {$gate_bottom - 0.1}] [expr {$gateright + 0.15}] [expr {$y + 0.15}]
    layout::rect metal1 [expr {$gateleft - 0.15}] [expr {$y - 0.15}] [expr {$gateright + 0.15}] [expr {$y + 0.15}]

    # gf on metal2, crossing gtune
    set y [expr {$centre + 0.24}]
    layout::rect metal2 [expr {$gf_right - 0.15}] [expr {$y - 0.15}] [expr {$gf_right + 0.15}] [expr {$gate_top + 0.1}]
    layout::rect metal2 [expr {$gf_left - 0.15}] [expr {$gate_bottom - 0.1}] [expr {$gf_left + 0.15}] [expr {$y + 0.15}]
    layout::rect metal2 [expr {$gf_left - 0.15}] [expr {$y - 0.15}] [expr {$gf_right + 0.15}] [expr {$y + 0.15}]

    # Pins
    set index 1
    foreach {name x y west east} [list ap $left $track_ap 0.13 0.5 an $right $track_an 0.5 0.13 \
                                      xp $middle $track_xp 0.3 0.3 xn $middle $track_xn 0.3 0.3] {
        layout::via via1 $x $y
        layout::pin $name metal2 $index [expr {$x - $west}] [expr {$y - 0.15}] [expr {$x + $east}] [expr {$y + 0.15}]
        incr index
    }
    layout::pin gtune metal2 5 [expr {$gateleft - 0.15}] [expr {$gate_top - 0.1}] [expr {$gateleft + 0.15}] [expr {$gate_top + 0.1}]
    layout::pin gf metal2 6 [expr {$gf_left - 0.15}] [expr {$y - 0.15}] [expr {$gf_left + 0.15}] [expr {$y + 0.15}]
    layout::pin nw metal1 7 0.62 0.67 [expr {$cellwidth - 0.62}] 1.17
    select top cell
}

# Pin positions in um, for the cell above
proc mrc::pins {} {
    variable cellwidth
    variable height
    variable pitch
    variable left
    variable middle
    variable right
    variable gateleft
    variable gateright
    variable track_ap
    variable track_xp
    variable track_an
    variable track_xn
    variable gate_top
    variable gate_bottom
    return [dict create width $cellwidth height $height pitch $pitch \
                ap [list $left $track_ap] an [list $right $track_an] \
                xp [list $middle $track_xp] xn [list $middle $track_xn] \
                gtune [list $gateleft $gate_top] gf [list $gateright $gate_top] \
                gf_bottom [list $gateleft $gate_bottom] tap_bottom 0.92]
}

if {![info exists ::layout::sourced]} {
    drc off
    mrc::draw
    layout::write mrc
    quit -noprompt
}
