# Figures of the lock bench from the slave's held AC sweep, and the running
# slave's centre for its 300 mV tone from its phase against the held copy's

source [file join [file dirname [file normalize [info script]]] bandpass.tcl]

proc lock_figures {} {
    foreach name {SIGNOFF_DIR SIGNOFF_FREF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set fref $::env(SIGNOFF_FREF)
    if {![bandpass::is_number $fref] || $fref <= 0.0} {
        error "SIGNOFF_FREF is \"$fref\", not a positive frequency"
    }
    set result [bandpass::measure_file [file join $::env(SIGNOFF_DIR) held_ac.txt]]
    set f0 [dict get $result f0_hz]
    set q [dict get $result q]
    set running_f0 [bandpass::shifted_f0 $f0 $q $fref [phase_shift [file join $::env(SIGNOFF_DIR) running_phase.txt]]]
    list \
        f0_hz %.2f $f0 \
        q %.4f $q \
        f0_err_pct %.4f [expr {abs(100.0 * ($f0 - $fref) / $fref)}] \
        gain_db %.4f [dict get $result gain_db] \
        running_f0_hz %.2f $running_f0
}

# The running slave's phase at fref against the held copy's, one line that
# the lock bench writes
proc phase_shift {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open"
    }
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^phase_shift_rad (\S+)$} $text -> value] || ![bandpass::is_number $value]} {
        error "$path: expected one line \"phase_shift_rad NUMBER\", read \"$text\""
    }
    return $value
}

# Nothing is printed until every figure is known. Fixed point keeps a tiny
# error from printing as 1e-05, which reads as a missing unit prefix.
if {[catch {lock_figures} figures]} {
    puts stderr "lock_post: $figures"
    exit 1
}
foreach {name form value} $figures {
    puts [format "%s = $form" $name $value]
}
