# Datasheet curves from the runs of make datasheet

package require Tcl 8.6

proc usage {} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUNS DOC"
    exit 2
}

# Rows of numbers that a bench wrote with wrdata, each with the given count of
# columns. A missing, short or garbled file is an error, never an empty curve.
proc read_rows {path columns} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path line $line_number: [llength $fields] fields where $columns are expected"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows of data, fewer than 10"
    }
    return $rows
}

# x must rise through the file, as a sweep's or a transient's scale does
proc check_rising {path rows} {
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$previous ne {} && $x <= $previous} {
            error "$path: the first column does not rise from $previous to $x"
        }
        set previous $x
    }
}

proc datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines "\n"]
}

# gnuplot draws into a scratch file, and the picture replaces the old one only
# when gnuplot printed nothing on stderr and left a PNG behind.
proc draw {png setup curves} {
    set scratch $png.part
    file delete -force $scratch
    set blocks {}
    set plots {}
    set index 0
    foreach curve $curves {
        lassign $curve title rows
        lappend blocks [datablock curve$index $rows]
        lappend plots "\$curve$index using 1:2 with lines linewidth 2 title \"$title\""
        incr index
    }
    set commands [join [list \
        {*}$blocks \
        "set terminal pngcairo size 640,400 font \"sans,10\" noenhanced" \
        "set output \"$scratch\"" \
        "set grid" \
        "set key top left" \
        {*}$setup \
        "plot [join $plots {, }]" \
        "unset output"] "\n"]
    if {[catch {exec gnuplot << $commands} message]} {
        file delete -force $scratch
        error "gnuplot failed on $png: $message"
    }
    set channel [open $scratch rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        file delete -force $scratch
        error "gnuplot left no PNG for $png"
    }
    file rename -force $scratch $png
    puts "$png, [file size $png] bytes"
}

# held slave after lock, tt, at each reference
proc response {runs} {
    set curves {}
    foreach fref {3000 5000 10000} {
        set path [file join $runs lock spec lock tt_fref_$fref.0 held_ac.txt]
        set rows [read_rows $path 3]
        check_rising $path $rows
        set points {}
        foreach row $rows {
            lassign $row frequency real imaginary
            set magnitude [expr {hypot($real, $imaginary)}]
            if {$frequency <= 0 || $magnitude <= 0} {
                error "$path: a point at $frequency Hz with magnitude $magnitude can't go on a log plot"
            }
            lappend points [list $frequency [format %.4f [expr {20.0 * log10($magnitude)}]]]
        }
        lappend curves [list "locked to [expr {$fref / 1000}] kHz" $points]
    }
    return [list {
        "set logscale x"
        "set format x \"%.0s%c\""
        "set xlabel \"Frequency (Hz)\""
        "set ylabel \"Differential gain (dB)\""
        "set yrange \[-40:5\]"
    } $curves]
}

# pull-in to 8 kHz from both integrator rails, tt
proc pullin {runs} {
    set curves {}
    foreach rail {0 1} title {"from the low rail" "from the high rail"} {
        set path [file join $runs pullin spec pullin tt_fref_8000.0_rail_$rail.0 pullin_vc.txt]
        set rows [read_rows $path 2]
        check_rising $path $rows
        lappend curves [list $title $rows]
    }
    return [list {
        "set xlabel \"Time (ms)\""
        "set ylabel \"vc averaged over each period (V)\""
        "set key top right"
    } $curves]
}

# vc against the integrator's differential output at the corners
proc window {runs} {
    set curves {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set path [file join $runs window spec vcshift $corner window.txt]
        set rows [read_rows $path 2]
        check_rising $path $rows
        lappend curves [list $corner $rows]
    }
    return [list {
        "set xlabel \"Integrator differential output (V)\""
        "set ylabel \"vc = gf - gtune (V)\""
        "set xrange \[-2:2\]"
    } $curves]
}

if {[llength $argv] != 2} {
    usage
}
lassign $argv runs doc
if {[auto_execok gnuplot] eq ""} {
    puts stderr "gnuplot is not installed, so the datasheet's curves can't be drawn"
    exit 1
}
if {![file isdirectory $doc]} {
    puts stderr "$doc is not a folder"
    exit 1
}

# A plot is drawn only when every one of its files reads cleanly, and one
# that can't be drawn keeps its old picture and fails the script at the end.
set failed 0
foreach plot {response pullin window} {
    if {[catch {draw [file join $doc datasheet_$plot.png] {*}[$plot $runs]} message]} {
        puts stderr "datasheet_$plot.png not drawn: $message"
        set failed 1
    }
}
exit $failed
