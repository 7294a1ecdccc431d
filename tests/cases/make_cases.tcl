# Writes the measurement's broken input files into this folder.
# Run as `tclsh tests/cases/make_cases.tcl`; the tests source it for its procedures.

# Sum of bandpass biquads, each {f0 q gain}, at one frequency.
# Each is gain (w0/Q) s / (s^2 + (w0/Q) s + w0^2) with s = j w.
proc response {sections frequency} {
    set real 0.0
    set imag 0.0
    foreach {f0 q gain} $sections {
        set x [expr {$frequency / $f0}]
        set a [expr {1.0 - $x * $x}]
        set b [expr {$x / $q}]
        set d [expr {$a * $a + $b * $b}]
        set real [expr {$real + $gain * $b * $b / $d}]
        set imag [expr {$imag + $gain * $a * $b / $d}]
    }
    list $real $imag
}

# Lines as ngspice's `wrdata` writes them after `ac dec`
proc sweep_text {sections {start 100.0} {stop 1e5} {per_decade 100}} {
    set count [expr {int(round($per_decade * log10($stop / $start)))}]
    set text ""
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {$start * 10.0 ** (double($k) / $per_decade)}]
        lassign [response $sections $frequency] real imag
        append text [format "% .8e % .8e % .8e \n" $frequency $real $imag]
    }
    return $text
}

proc lines_of {text} {
    split [string trimright $text "\n"] "\n"
}

# Name and text of every case, each made from one good sweep of 4.7 kHz and Q 5
proc broken_cases {} {
    set reference [sweep_text {4700.0 5.0 1.0}]
    set lines [lines_of $reference]
    set cases [list reference.txt $reference]

    # cut off inside line 150
    lappend cases cut.txt \
        [join [lrange $lines 0 148] "\n"]\n[string range [lindex $lines 149] 0 30]
    lappend cases short.txt [join [lrange $lines 0 9] "\n"]\n

    set garbled $lines
    lset garbled 119 [string map {e- e-O} [lindex $garbled 119]]
    lappend cases garbled.txt [join $garbled "\n"]\n

    set two $lines
    lset two 79 [lrange [lindex $two 79] 0 1]
    lappend cases two_columns.txt [join $two "\n"]\n

    set four $lines
    lset four 89 "[lindex $four 89] 1.00000000e+00"
    lappend cases four_columns.txt [join $four "\n"]\n

    set swapped [lreplace $lines 199 200 [lindex $lines 200] [lindex $lines 199]]
    lappend cases unordered.txt [join $swapped "\n"]\n

    lappend cases zero_frequency.txt \
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n$reference"
    lappend cases empty.txt ""
    lappend cases garbled_phase.txt "phase_shift_rad 0.0x12\n"
    return $cases
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    foreach {name text} [broken_cases] {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
    }
}
