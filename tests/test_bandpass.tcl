# Measurement of f0 and Q, on analytic sweeps and on the broken inputs in tests/cases

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bandpass.tcl]
source [file join $root tests cases make_cases.tcl]
set lock_post [file join $root scripts lock_post.tcl]
set bpf_post [file join $root scripts bpf_post.tcl]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    bandpass-test-[pid]-[clock clicks]]
file mkdir $scratch

proc write_case {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Band edges of one biquad
proc edges {f0 q} {
    set root [expr {sqrt(1.0 + 1.0 / (4.0 * $q * $q))}]
    list [expr {$f0 * ($root - 0.5 / $q)}] [expr {$f0 * ($root + 0.5 / $q)}]
}

proc check_biquad {f0 q gain} {
    set path [write_case biquad.txt [sweep_text [list $f0 $q $gain]]]
    set result [bandpass::measure_file $path]
    lassign [edges $f0 $q] f_low f_high
    expect_near f0 [dict get $result f0_hz] $f0 0.001
    expect_near Q [dict get $result q] $q 0.01
    expect_near "lower edge" [dict get $result f_low_hz] $f_low 0.001
    expect_near "upper edge" [dict get $result f_high_hz] $f_high 0.001
    expect_near gain [expr {10.0 ** ([dict get $result gain_db] / 20.0)}] $gain 0.001
}

# Runs a bench's post script as signoff does, and returns its exit status,
# stdout and stderr.
proc run_post {script run_folder fref} {
    global env scratch root
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $run_folder
    if {$fref ne ""} {
        set env(SIGNOFF_FREF) $fref
    }
    set stdout_path [file join $scratch lock_post.out]
    set stderr_path [file join $scratch lock_post.err]
    set here [pwd]
    cd $root
    try {
        set status [catch {
            exec [info nameofexecutable] $script >$stdout_path 2>$stderr_path
        } message options]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[file tail $script] did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [read_text $stdout_path] [read_text $stderr_path]
}

# A post script that must fail, print nothing and say why on stderr
proc expect_post_failure {script run_folder fref pattern} {
    lassign [run_post $script $run_folder $fref] status stdout stderr
    if {$status == 0} {
        error "exit status 0"
    }
    expect_equal stdout $stdout ""
    expect_error $pattern {error $stderr}
}

# Figures that a post script printed, each "name = number"
proc figures_of {stdout} {
    set figures {}
    foreach line [lines_of $stdout] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![bandpass::is_number $value]} {
            error "line \"$line\" is not a figure"
        }
        lappend figures $name $value
    }
    return $figures
}

set reference [sweep_text {4700.0 5.0 1.0}]

test "biquad 4.7 kHz Q 5" {
    check_biquad 4700.0 5.0 1.0
}

test "biquad 8.3 kHz Q 12" {
    check_biquad 8300.0 12.0 2.5
}

test "biquad 3.3 kHz Q 2" {
    check_biquad 3300.0 2.0 0.4
}

test "larger peak first" {
    set path [write_case larger_first.txt [sweep_text {1500.0 5.0 2.0 15000.0 5.0 1.0}]]
    set result [bandpass::measure_file $path]
    expect_near f0 [dict get $result f0_hz] 1500.0 0.002
    expect_near Q [dict get $result q] 5.0 0.02
    expect_near gain [expr {10.0 ** ([dict get $result gain_db] / 20.0)}] 2.0 0.01
}

test "larger peak second" {
    set path [write_case larger_second.txt [sweep_text {1500.0 5.0 1.0 15000.0 5.0 2.0}]]
    set result [bandpass::measure_file $path]
    expect_near f0 [dict get $result f0_hz] 15000.0 0.002
    expect_near Q [dict get $result q] 5.0 0.02
    expect_near gain [expr {10.0 ** ([dict get $result gain_db] / 20.0)}] 2.0 0.01
}

test "case files are the generator's" {
    foreach {name text} [broken_cases] {
        expect_equal $name [read_text [file join $cases $name]] $text
    }
}

test "reference case" {
    set result [bandpass::measure_file [file join $cases reference.txt]]
    expect_near f0 [dict get $result f0_hz] 4700.0 0.001
    expect_near Q [dict get $result q] 5.0 0.01
}

test "file cut inside a line" {
    expect_error "*cut.txt line 150:*truncated*" {bandpass::measure_file [file join $cases cut.txt]}
}

test "too few points" {
    expect_error "*short.txt: 10 points, fewer than 20*" {bandpass::measure_file [file join $cases short.txt]}
}

test "garbled number" {
    expect_error "*garbled.txt line 120:*not a number*" {bandpass::measure_file [file join $cases garbled.txt]}
}

test "wrong column count" {
    expect_error "*two_columns.txt line 80: expected three numbers*" \
        {bandpass::measure_file [file join $cases two_columns.txt]}
    expect_error "*four_columns.txt line 90: expected three numbers*" \
        {bandpass::measure_file [file join $cases four_columns.txt]}
}

test "frequency not rising" {
    expect_error "*unordered.txt line 201:*does not rise*" \
        {bandpass::measure_file [file join $cases unordered.txt]}
}

test "frequency not positive" {
    expect_error "*zero_frequency.txt line 1:*not positive*" \
        {bandpass::measure_file [file join $cases zero_frequency.txt]}
}

test "empty file" {
    expect_error "*empty.txt: empty*" {bandpass::measure_file [file join $cases empty.txt]}
}

test "missing file" {
    set path [file join $scratch absent.txt]
    expect_error "*absent.txt: cannot open*" {bandpass::measure_file $path}
}

test "peak at the last point" {
    set path [write_case peak_high.txt [sweep_text {200000.0 5.0 1.0}]]
    expect_error "*peak_high.txt: peak at the last point*" {bandpass::measure_file $path}
}

test "peak at the first point" {
    set path [write_case peak_low.txt [sweep_text {50.0 5.0 1.0}]]
    expect_error "*peak_low.txt: peak at the first point*" {bandpass::measure_file $path}
}

test "no lower -3 dB point" {
    set path [write_case no_low_edge.txt [sweep_text {4700.0 2.0 1.0} 4000.0 10000.0]]
    expect_error "*no_low_edge.txt: no -3 dB point below*" {bandpass::measure_file $path}
}

test "no upper -3 dB point" {
    set path [write_case no_high_edge.txt [sweep_text {4700.0 2.0 1.0} 1000.0 5500.0]]
    expect_error "*no_high_edge.txt: no -3 dB point above*" {bandpass::measure_file $path}
}

# Phase of one biquad at a frequency, in radians
proc phase_at {f0 q frequency} {
    lassign [response [list $f0 $q 1.0] $frequency] real imag
    expr {atan2($imag, $real)}
}

test "shifted f0 from the phase of another biquad" {
    foreach {held actual q fref} {5050.0 5120.0 5.0 5000.0 3010.0 2950.0 4.7 3000.0 10060.0 10060.0 5.1 10000.0} {
        set shift [expr {[phase_at $actual $q $fref] - [phase_at $held $q $fref]}]
        expect_near "f0 of $actual Hz" [bandpass::shifted_f0 $held $q $fref $shift] $actual 1e-9
    }
}

test "shifted f0 beyond the passband" {
    expect_error "*outside the passband*" {bandpass::shifted_f0 5000.0 5.0 5000.0 1.6}
    expect_error "*phase shift is \"nan\"*" {bandpass::shifted_f0 5000.0 5.0 5000.0 nan}
}

test "lock_post prints the five figures" {
    set run [file join $scratch run_good]
    write_case run_good/held_ac.txt $reference
    write_case run_good/running_phase.txt "phase_shift_rad 0\n"
    lassign [run_post $lock_post $run 5000] status stdout stderr
    expect_equal "exit status" $status 0
    expect_equal stderr $stderr ""
    set figures [figures_of $stdout]
    expect_equal "figure names" [dict keys $figures] {f0_hz q f0_err_pct gain_db running_f0_hz}
    expect_near running_f0_hz [dict get $figures running_f0_hz] [dict get $figures f0_hz] 1e-6
    set f0 [dict get $figures f0_hz]
    expect_near f0_hz $f0 4700.0 0.001
    expect_near q [dict get $figures q] 5.0 0.01
    expect_near f0_err_pct [dict get $figures f0_err_pct] [expr {100.0 * abs($f0 - 5000.0) / 5000.0}] 0.0001
    expect_near f0_err_pct [dict get $figures f0_err_pct] 6.0 0.02
    expect_near gain [expr {10.0 ** ([dict get $figures gain_db] / 20.0)}] 1.0 0.001
}

test "lock_post takes the running slave's centre from its phase" {
    set run [file join $scratch run_shifted]
    write_case run_shifted/held_ac.txt $reference
    set shift [expr {[phase_at 4800.0 5.0 5000.0] - [phase_at 4700.0 5.0 5000.0]}]
    write_case run_shifted/running_phase.txt [format "phase_shift_rad %.9e\n" $shift]
    lassign [run_post $lock_post $run 5000] status stdout stderr
    expect_equal "exit status" $status 0
    set figures [figures_of $stdout]
    expect_near f0_hz [dict get $figures f0_hz] 4700.0 0.001
    expect_near running_f0_hz [dict get $figures running_f0_hz] 4800.0 0.001
    expect_near f0_err_pct [dict get $figures f0_err_pct] 6.0 0.02
}

test "lock_post fails without the running slave's phase" {
    set run [file join $scratch run_no_phase]
    write_case run_no_phase/held_ac.txt $reference
    expect_post_failure $lock_post $run 5000 "*running_phase.txt: cannot open*"
}

test "lock_post fails on a garbled phase" {
    set run [file join $scratch run_garbled_phase]
    write_case run_garbled_phase/held_ac.txt $reference
    write_case run_garbled_phase/running_phase.txt [read_text [file join $cases garbled_phase.txt]]
    expect_post_failure $lock_post $run 5000 "*running_phase.txt: expected one line*0.0x12*"
}

test "lock_post fails without SIGNOFF_FREF" {
    set run [file join $scratch run_good]
    write_case run_good/held_ac.txt $reference
    expect_post_failure $lock_post $run "" "*SIGNOFF_FREF is not set*"
}

test "lock_post fails on a broken file" {
    set run [file join $scratch run_broken]
    write_case run_broken/held_ac.txt [string range $reference 0 end-20]
    write_case run_broken/running_phase.txt "phase_shift_rad 0\n"
    expect_post_failure $lock_post $run 5000 "*held_ac.txt line *truncated*"
}

test "bpf_post prints f0, Q and gain" {
    set run [file join $scratch run_bpf]
    write_case run_bpf/bpf_ac.txt [sweep_text {7300.0 4.6 0.9}]
    lassign [run_post $bpf_post $run ""] status stdout stderr
    expect_equal "exit status" $status 0
    expect_equal stderr $stderr ""
    set figures [figures_of $stdout]
    expect_equal "figure names" [dict keys $figures] {f0_hz q gain_db}
    expect_near f0_hz [dict get $figures f0_hz] 7300.0 0.001
    expect_near q [dict get $figures q] 4.6 0.01
    expect_near gain [expr {10.0 ** ([dict get $figures gain_db] / 20.0)}] 0.9 0.001
}

test "bpf_post fails on a garbled file" {
    set run [file join $scratch run_bpf_garbled]
    write_case run_bpf_garbled/bpf_ac.txt [read_text [file join $cases garbled.txt]]
    expect_post_failure $bpf_post $run "" "*bpf_ac.txt line 120:*not a number*"
}

file delete -force $scratch
