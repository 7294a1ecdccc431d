# Centre frequency and Q of a bandpass response from an ngspice AC sweep

package require Tcl 8.6
package provide bandpass 1.0

namespace eval bandpass {
    namespace export read_sweep measure measure_file is_number shifted_f0
    variable min_points 20
    # Half power
    variable edge_db [expr {10.0 * log10(2.0)}]
}

# Decimal only, so no hex, Inf or NaN
proc bandpass::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Reads what `wrdata FILE h` writes for one complex vector: lines of
# frequency, real and imaginary part. Returns a list of {frequency real imag}.
proc bandpass::read_sweep {path} {
    variable min_points
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    set lines [split $text "\n"]
    # A file cut off inside a line can still end in three numbers, so the
    # missing final newline is the only sign of it.
    if {[lindex $lines end] ne ""} {
        error "$path line [llength $lines]: no newline at the end, the file is truncated"
    }
    set points {}
    set previous 0.0
    set line_number 0
    foreach line [lrange $lines 0 end-1] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $line_number: expected three numbers, found \"[string trim $line]\""
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $line_number: \"$field\" is not a number"
            }
        }
        lassign $fields frequency real imag
        set frequency [expr {double($frequency)}]
        if {$frequency <= 0.0} {
            error "$path line $line_number: frequency $frequency is not positive"
        }
        if {$frequency <= $previous} {
            error "$path line $line_number: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        lappend points [list $frequency [expr {double($real)}] [expr {double($imag)}]]
    }
    if {[llength $points] < $min_points} {
        error "$path: [llength $points] points, fewer than $min_points"
    }
    return $points
}

# Power gain, with exact nulls held at -3000 dB
proc bandpass::power {point} {
    lassign [lrange $point 1 2] real imag
    expr {max($real * $real + $imag * $imag, 1e-300)}
}

# Returns a dict of f0_hz, q, gain_db, f_low_hz and f_high_hz.
proc bandpass::measure {points} {
    variable edge_db
    set count [llength $points]
    if {$count < 3} {
        error "$count points, too few to measure"
    }
    set powers [lmap point $points {power $point}]
    set logs [lmap point $points {expr {log10([lindex $point 0])}}]

    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $powers $i] > [lindex $powers $peak]} {
            set peak $i
        }
    }
    set peak_frequency [lindex $points $peak 0]
    if {$peak == 0} {
        error "peak at the first point of the sweep ($peak_frequency Hz), the sweep does not enclose it"
    }
    if {$peak == $count - 1} {
        error "peak at the last point of the sweep ($peak_frequency Hz), the sweep does not enclose it"
    }

    # The vertex is fitted to the inverse power gain, which is much closer
    # than dB to a parabola in log frequency near a resonance.
    set below [expr {1.0 / [lindex $powers $peak-1]}]
    set centre [expr {1.0 / [lindex $powers $peak]}]
    set above [expr {1.0 / [lindex $powers $peak+1]}]
    set u_below [lindex $logs $peak-1]
    set u_centre [lindex $logs $peak]
    set u_above [lindex $logs $peak+1]
    set slope_below [expr {($centre - $below) / ($u_centre - $u_below)}]
    set slope_above [expr {($above - $centre) / ($u_above - $u_centre)}]
    set curvature [expr {($slope_above - $slope_below) / ($u_above - $u_below)}]
    if {$curvature > 0.0} {
        set u_peak [expr {0.5 * ($u_below + $u_centre) - $slope_below / (2.0 * $curvature)}]
        set inverse_peak [expr {$centre + ($u_peak - $u_centre) * ($slope_below
            + $curvature * ($u_peak - $u_below))}]
    } else {
        set u_peak $u_centre
        set inverse_peak $centre
    }
    set f0 [expr {10.0 ** $u_peak}]
    set gain_db [expr {-10.0 * log10($inverse_peak)}]

    set level [expr {$gain_db - $edge_db}]
    set decibels [lmap p $powers {expr {10.0 * log10($p)}}]
    set edges {}
    foreach step {-1 1} side {below above} {
        set inner $peak
        set outer [expr {$peak + $step}]
        while {$outer >= 0 && $outer < $count && [lindex $decibels $outer] > $level} {
            set inner $outer
            incr outer $step
        }
        if {$outer < 0 || $outer >= $count} {
            error "no -3 dB point $side the peak at $peak_frequency Hz within the sweep"
        }
        set d_inner [lindex $decibels $inner]
        set d_outer [lindex $decibels $outer]
        set u_inner [lindex $logs $inner]
        set u_outer [lindex $logs $outer]
        set u_edge [expr {$u_inner + ($level - $d_inner) * ($u_outer - $u_inner) / ($d_outer - $d_inner)}]
        lappend edges [expr {10.0 ** $u_edge}]
    }
    lassign $edges f_low f_high

    dict create f0_hz $f0 q [expr {$f0 / ($f_high - $f_low)}] gain_db $gain_db \
        f_low_hz $f_low f_high_hz $f_high
}

proc bandpass::measure_file {path} {
    set points [read_sweep $path]
    try {
        measure $points
    } on error message {
        error "$path: $message"
    }
}

# Centre frequency of a second biquad of the same Q whose phase at fref lies
# phase_shift radians from that of a biquad centred on f0. The phase of a
# bandpass at fref is -atan(q*(fref/f0 - f0/fref)) about its centre value.
proc bandpass::shifted_f0 {f0 q fref phase_shift} {
    foreach {name value} [list f0 $f0 q $q fref $fref] {
        if {![is_number $value] || $value <= 0.0} {
            error "$name is \"$value\", not a positive number"
        }
    }
    if {![is_number $phase_shift]} {
        error "phase shift is \"$phase_shift\", not a number"
    }
    set phase [expr {-atan($q * ($fref / $f0 - $f0 / $fref)) + $phase_shift}]
    if {abs($phase) >= acos(-1.0) / 2.0} {
        error "phase of [format %.3f $phase] rad at fref lies outside the passband's half turn"
    }
    set detune [expr {-tan($phase) / $q}]
    expr {$fref * (sqrt($detune * $detune + 4.0) - $detune) / 2.0}
}

