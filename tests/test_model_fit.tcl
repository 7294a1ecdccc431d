# Fits of the model's parameters, on curves with known parameters and on broken files

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    model-fit-test-[pid]-[clock clicks]]
file mkdir $scratch

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc steps {from to count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [expr {$from + ($to - $from) * $i / ($count - 1.0)}]
    }
    return $list
}

test "MRC conductance polynomial" {
    set vcs [steps 0.05 0.9 40]
    set gs [lmap vc $vcs {expr {$vc * (6.7e-7 + $vc * (-5.2e-8 + $vc * -2.1e-8))}}]
    lassign [model_fit::polynomial $vcs $gs {1 2 3}] g1 g2 g3
    expect_near g1 $g1 6.7e-7 1e-6
    expect_near g2 $g2 -5.2e-8 1e-5
    expect_near g3 $g3 -2.1e-8 1e-5
}

test "polynomial with too few points" {
    expect_error "*points for 3 coefficients*" {model_fit::polynomial {0.1 0.2 0.3} {1 2 3} {1 2 3}}
}

test "window of vcshift" {
    set known {0.40 0.30 0.073 0.72 0.04 0.09}
    set vds [steps -2 2 201]
    set vcs [lmap vd $vds {model_fit::window_value $known $vd}]
    lassign [model_fit::window $vds $vcs] fitted rms
    if {$rms > 1e-4} {
        error "rms error $rms V"
    }
    foreach name {middle slope low high} value [lrange $fitted 0 3] expected [lrange $known 0 3] {
        expect_near $name $value $expected 0.01
    }
}

test "window that falls" {
    set vds [steps -2 2 41]
    set vcs [lmap vd $vds {expr {0.4 - 0.3 * $vd}}]
    expect_error "*falls*" {model_fit::window $vds $vcs}
}

test "clamp current" {
    set volts [steps 0 1.2 121]
    set amps [lmap v $volts {model_fit::clamp_value 4e-8 0.7 0.03 $v}]
    lassign [model_fit::clamp $volts $amps 1e-12] conductance knee width rms
    expect_near conductance $conductance 4e-8 0.01
    expect_near knee $knee 0.7 0.01
    expect_near width $width 0.03 0.02
}

test "clamp with no current" {
    set volts [steps 0 1.2 121]
    set amps [lmap v $volts {expr {1e-13}}]
    expect_error "*clamp points*" {model_fit::clamp $volts $amps 1e-10}
}

test "limiter scale" {
    set inputs [steps -0.03 0.03 121]
    set steers [lmap x $inputs {expr {tanh($x / 0.013)}}]
    lassign [model_fit::limiter $inputs $steers] scale rms
    expect_near scale $scale 0.013 1e-4
}

# An output of the wrong sign leaves the search at the end of its range.
test "limiter of the wrong sign" {
    set inputs [steps -0.03 0.03 121]
    set steers [lmap x $inputs {expr {-tanh($x / 0.013)}}]
    expect_error "*end of its search range*" {model_fit::limiter $inputs $steers}
}

test "worst difference, larger error second" {
    lassign [model_fit::worst {1000 2000 4000} {1010 1960 4020}] percent index
    expect_near percent $percent -2.0 1e-9
    expect_equal index $index 1
}

test "worst difference, larger error first" {
    lassign [model_fit::worst {1000 2000 4000} {980 2010 4020}] percent index
    expect_near percent $percent -2.0 1e-9
    expect_equal index $index 0
}

test "worst difference of unequal lists" {
    expect_error "*references against*" {model_fit::worst {1000 2000} {1000}}
}

test "wrdata columns" {
    set text ""
    for {set i 0} {$i < 12} {incr i} {
        append text [format "%g %g %g %g\n" $i [expr {$i * 0.1}] $i [expr {$i * 2.0}]]
    }
    lassign [model_fit::read_columns [write_case good.txt $text] 2] first second
    expect_equal rows [llength $first] 12
    expect_near last [lindex $second end] 22.0 1e-12
}

test "truncated wrdata file" {
    set text ""
    for {set i 0} {$i < 12} {incr i} {
        append text [format "%g %g\n" $i [expr {$i * 0.1}]]
    }
    set path [write_case cut.txt [string range $text 0 end-3]]
    expect_error "*truncated*" {model_fit::read_columns $path 1}
}

test "garbled wrdata file" {
    set text ""
    for {set i 0} {$i < 12} {incr i} {
        append text "$i [lindex [list $i nan] [expr {$i == 5}]]\n"
    }
    expect_error "*not a number*" {model_fit::read_columns [write_case garbled.txt $text] 1}
}

test "wrdata file with too few rows" {
    expect_error "*fewer than*" {model_fit::read_columns [write_case short.txt "0 1\n1 2\n"] 1}
}

test "missing wrdata file" {
    expect_error "*cannot open*" {model_fit::read_columns [file join $scratch absent.txt] 1}
}

file delete -force $scratch
