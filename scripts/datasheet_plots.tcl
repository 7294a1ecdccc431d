# Datasheet curves and table figures from the runs of make datasheet

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] bandpass.tcl]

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
# when gnuplot printed nothing on stderr and left a PNG behind. A curve of a
# few points gives its style as a third element.
proc draw {png setup curves {size 640,400}} {
    set scratch $png.part
    file delete -force $scratch
    set blocks {}
    set plots {}
    set index 0
    foreach curve $curves {
        lassign $curve title rows style
        if {$style eq ""} {
            set style lines
        }
        lappend blocks [datablock curve$index $rows]
        lappend plots "\$curve$index using 1:2 with $style linewidth 2 title \"$title\""
        incr index
    }
    set commands [join [list \
        {*}$blocks \
        "set terminal pngcairo size $size font \"sans,10\" noenhanced" \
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

# The runs of a bench as signoff sim printed them, which the datasheet target
# keeps beside each run's folder: a line "BENCH CORNER NAME=VALUE ...:" and
# then the figures as NAME=VALUE, or instead why the run gave none. Returns a
# list of {parameters figures line}, the corner among the parameters.
proc printed_runs {path bench} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set runs {}
    foreach line [split $text "\n"] {
        if {![regexp {^(\S+) (\S+)((?: [^\s=:]+=[^\s:]+)*): (.*)$} $line -> name corner settings printed]} {
            continue
        }
        if {$name ne $bench} {
            continue
        }
        set parameters [dict create corner $corner]
        foreach setting [string trim $settings] {
            lassign [split $setting =] parameter value
            dict set parameters $parameter $value
        }
        set figures [dict create]
        foreach pair [split $printed ,] {
            if {[regexp {^(\w+)=(\S+)$} [string trim $pair] -> figure value] && [bandpass::is_number $value]} {
                dict set figures $figure $value
            }
        }
        lappend runs [list $parameters $figures $line]
    }
    return $runs
}

# The named figures of the one run at the given parameters, whose values
# are compared as numbers
proc printed {path bench wanted names} {
    set found {}
    foreach run [printed_runs $path $bench] {
        lassign $run parameters figures line
        if {[dict size $parameters] != [dict size $wanted]} {
            continue
        }
        set same 1
        dict for {parameter value} $wanted {
            if {![dict exists $parameters $parameter]} {
                set same 0
            } elseif {[bandpass::is_number $value]} {
                set other [dict get $parameters $parameter]
                if {![bandpass::is_number $other] || abs($other - $value) > 1e-9 * abs($value)} {
                    set same 0
                }
            } elseif {[dict get $parameters $parameter] ne $value} {
                set same 0
            }
        }
        if {$same} {
            lappend found [list $figures $line]
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] runs of $bench at $wanted, not one"
    }
    lassign [lindex $found 0] figures line
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: the run of $bench at $wanted printed no $name: $line"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# THD of the running IP at 5 kHz, tt, against the tones' amplitude. The
# sweep sets the lock bench's drive, the amplitude of both tones, and its
# point at 300 mV is the lock run at 5 kHz.
proc thd {runs} {
    set points {}
    foreach drive {0.025 0.05 0.1 0.125 0.15 0.175 0.2} {
        if {$drive == 0.15} {
            set thd_db [printed [file join $runs lock.txt] lock {corner tt fref 5000} thd_db]
        } else {
            set thd_db [printed [file join $runs thd.txt] lock [list corner tt drive $drive fref 5000] thd_db]
        }
        lappend points [list [expr {round(2000 * $drive)}] $thd_db]
    }
    puts "THD at 5 kHz, tt: [join [lmap point $points {format "%d mV %.1f dBc" {*}$point}] {, }]"
    return [list {
        "set xlabel \"Tone amplitude (mV peak differential)\""
        "set ylabel \"THD (dBc)\""
        "set xrange \[0:450\]"
        "set yrange \[-80:-45\]"
    } [list [list "both tones, 5 kHz, tt" $points linespoints]] 480,300]
}

# Figures for the datasheet's tables, printed only
proc centre_gain {runs} {
    foreach fref {3000 5000 10000} {
        set path [file join $runs lock spec lock tt_fref_$fref.0 held_ac.txt]
        set result [bandpass::measure_file $path]
        puts [format "held slave locked to %d kHz, tt: peak gain %.2f dB at %.0f Hz" \
            [expr {$fref / 1000}] [dict get $result gain_db] [dict get $result f0_hz]]
    }
}

proc inputs {runs} {
    set names {vc_lock_v signal_r_kohm signal_c_pf signal_z_kohm signal_phase_deg
        reference_r_kohm reference_c_pf reference_z_kohm reference_phase_deg noise_density_nv}
    foreach centre {3000 5000 10000} {
        lassign [printed [file join $runs inputs.txt] inputs [list corner tt centre $centre] $names] \
            vc signal_r signal_c signal_z signal_phase reference_r reference_c reference_z reference_phase noise
        puts [format "slave f0 at %d kHz, tt, vc %.4f V: inp/inn %.0f kOhm parallel %.2f pF (%.0f kOhm, %.2f deg),\
            refp/refn %.0f kOhm parallel %.2f pF (%.0f kOhm, %.2f deg), output noise %.0f nV/rtHz" \
            [expr {$centre / 1000}] $vc $signal_r $signal_c $signal_z $signal_phase \
            $reference_r $reference_c $reference_z $reference_phase $noise]
    }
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
foreach plot {response pullin window thd} {
    if {[catch {draw [file join $doc datasheet_$plot.png] {*}[$plot $runs]} message]} {
        puts stderr "datasheet_$plot.png not drawn: $message"
        set failed 1
    }
}
foreach table {centre_gain inputs} {
    if {[catch {$table $runs} message]} {
        puts stderr "figures of $table not read: $message"
        set failed 1
    }
}
exit $failed
