# Figures of the bpf bench from its AC sweep

source [file join [file dirname [file normalize [info script]]] bandpass.tcl]

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "bpf_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {bandpass::measure_file [file join $::env(SIGNOFF_DIR) bpf_ac.txt]} result]} {
    puts stderr "bpf_post: $result"
    exit 1
}
puts [format "f0_hz = %.2f" [dict get $result f0_hz]]
puts [format "q = %.4f" [dict get $result q]]
puts [format "gain_db = %.4f" [dict get $result gain_db]]
