# Fits of the Verilog-A model's parameters to block simulations

package require Tcl 8.6
package require math::linearalgebra
package require math::optimize
package provide model_fit 1.0

namespace eval model_fit {
    namespace export read_columns polynomial window clamp limiter
}

# Reads what `wrdata FILE a b ...` writes: for each vector its scale and its
# value. Returns one list for each vector, and at least min_points rows.
proc model_fit::read_columns {path count {min_points 10}} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string index $text end] ne "\n"} {
        error "$path: no newline at the end, the file is truncated"
    }
    set columns [lrepeat $count {}]
    set line_number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "$path line $line_number: expected [expr {2 * $count}] numbers, found [llength $fields]"
        }
        for {set i 0} {$i < $count} {incr i} {
            set field [lindex $fields [expr {2 * $i + 1}]]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $line_number: \"$field\" is not a number"
            }
            lset columns $i end+1 [expr {double($field)}]
        }
    }
    if {$line_number < $min_points} {
        error "$path: $line_number rows, fewer than $min_points"
    }
    return $columns
}

# Least-squares coefficients of y against the given powers of x
proc model_fit::polynomial {xs ys powers} {
    if {[llength $xs] != [llength $ys] || [llength $xs] <= [llength $powers]} {
        error "[llength $xs] points for [llength $powers] coefficients"
    }
    set matrix [lmap x $xs {lmap power $powers {expr {double($x) ** $power}}}]
    return [math::linearalgebra::leastSquaresSVD $matrix $ys]
}

# Control voltage against the integrator's differential output: a straight
# line rounded off into the window's ends, as in the vcshift model
proc model_fit::window_value {parameters vd} {
    lassign $parameters middle slope low high round_low round_high
    set straight [expr {$middle + $slope * $vd}]
    set above_low [expr {($straight + $low + sqrt(($straight - $low) ** 2 + $round_low ** 2)) / 2}]
    return [expr {($above_low + $high - sqrt(($above_low - $high) ** 2 + $round_high ** 2)) / 2}]
}

proc model_fit::window_error {vds vcs args} {
    set sum 0.0
    foreach vd $vds vc $vcs {
        set sum [expr {$sum + ([window_value $args $vd] - $vc) ** 2}]
    }
    return $sum
}

# Returns middle, slope, low, high, round_low and round_high. The start is
# read off the curve: its middle and slope at zero and its two ends.
proc model_fit::window {vds vcs} {
    set count [llength $vds]
    set centre 0
    foreach vd $vds {
        if {abs($vd) < abs([lindex $vds $centre])} {
            set centre [lsearch -exact $vds $vd]
        }
    }
    if {$centre == 0 || $centre == $count - 1} {
        error "the sweep does not span zero"
    }
    set slope [expr {([lindex $vcs $centre+1] - [lindex $vcs $centre-1])
        / ([lindex $vds $centre+1] - [lindex $vds $centre-1])}]
    if {$slope <= 0} {
        error "vc falls with the integrator output"
    }
    set start [list [lindex $vcs $centre] $slope [lindex $vcs 0] [lindex $vcs end] 0.05 0.05]
    set result [math::optimize::nelderMead [list model_fit::window_error $vds $vcs] $start \
        -scale {0.01 0.01 0.01 0.01 0.01 0.01} -ftol 1e-12 -maxiter 5000]
    if {[dict get $result status] ne "ok"} {
        error "window fit: [dict get $result status]"
    }
    set fitted [dict get $result x]
    lset fitted 4 [expr {abs([lindex $fitted 4])}]
    lset fitted 5 [expr {abs([lindex $fitted 5])}]
    set rms [expr {sqrt([dict get $result y] / $count)}]
    return [list $fitted $rms]
}

# Clamp current against the voltage across it: a smooth ramp of the given
# conductance above the knee, in the integrator model's form
proc model_fit::clamp_value {conductance knee width v} {
    set x [expr {($v - $knee) / $width}]
    set ramp [expr {max($x, 0.0) + log(1.0 + exp(-abs($x)))}]
    return [expr {$conductance * $width * $ramp}]
}

proc model_fit::clamp_error {volts amps log_conductance knee log_width} {
    set sum 0.0
    foreach v $volts i $amps {
        set model [clamp_value [expr {exp($log_conductance)}] $knee [expr {exp($log_width)}] $v]
        set sum [expr {$sum + log($model / $i) ** 2}]
    }
    return $sum
}

# Fits the points above floor amperes on the positive side, in log current.
# Returns conductance, knee, width and the rms error in log current.
proc model_fit::clamp {volts amps floor} {
    set vs {}
    set is {}
    foreach v $volts i $amps {
        if {$v > 0 && $i > $floor} {
            lappend vs $v
            lappend is $i
        }
    }
    if {[llength $vs] < 5} {
        error "[llength $vs] clamp points above [expr {$floor * 1e9}] nA, fewer than 5"
    }
    # start: the slope and intercept of the last two points
    set slope [expr {([lindex $is end] - [lindex $is end-1]) / ([lindex $vs end] - [lindex $vs end-1])}]
    if {$slope <= 0} {
        error "clamp current does not rise at the end of the sweep"
    }
    set knee [expr {[lindex $vs end] - [lindex $is end] / $slope}]
    set start [list [expr {log($slope)}] $knee [expr {log(0.05)}]]
    set result [math::optimize::nelderMead [list model_fit::clamp_error $vs $is] $start \
        -scale {0.5 0.05 0.5} -ftol 1e-10 -maxiter 5000]
    if {[dict get $result status] ne "ok"} {
        error "clamp fit: [dict get $result status]"
    }
    lassign [dict get $result x] log_conductance knee log_width
    set rms [expr {sqrt([dict get $result y] / [llength $vs])}]
    return [list [expr {exp($log_conductance)}] $knee [expr {exp($log_width)}] $rms]
}

proc model_fit::limiter_error {xs steers scale} {
    set sum 0.0
    foreach x $xs steer $steers {
        set sum [expr {$sum + ($steer - tanh($x / $scale)) ** 2}]
    }
    return $sum
}

# Input scale of the limiter's tanh, by golden section between 0.1 and 100 mV
proc model_fit::limiter {xs steers} {
    if {[llength $xs] < 10} {
        error "[llength $xs] limiter points, fewer than 10"
    }
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set low [expr {log(1e-4)}]
    set high [expr {log(0.1)}]
    for {set i 0} {$i < 60} {incr i} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[limiter_error $xs $steers [expr {exp($a)}]] < [limiter_error $xs $steers [expr {exp($b)}]]} {
            set high $b
        } else {
            set low $a
        }
    }
    set scale [expr {exp(($low + $high) / 2)}]
    if {$scale < 1.01e-4 || $scale > 0.099} {
        error "limiter scale [expr {$scale * 1e3}] mV at the end of its search range"
    }
    set rms [expr {sqrt([limiter_error $xs $steers $scale] / [llength $xs])}]
    return [list $scale $rms]
}

# Largest difference of value from reference in percent of the reference, as
# {percent index}, the percent signed
proc model_fit::worst {references values} {
    if {[llength $references] == 0 || [llength $references] != [llength $values]} {
        error "[llength $references] references against [llength $values] values"
    }
    set worst 0.0
    set where -1
    set index 0
    foreach reference $references value $values {
        if {$reference <= 0} {
            error "reference $reference at point $index is not positive"
        }
        set error [expr {100.0 * ($value - $reference) / $reference}]
        if {$where < 0 || abs($error) > abs($worst)} {
            set worst $error
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}
