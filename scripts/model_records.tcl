# Recorded runs of the Verilog-A model at the corners whose fits the model
# bench left in build/records/model-CORNER

package require Tcl 8.6

set scripts [file dirname [file normalize [info script]]]
set root [file dirname $scripts]
source [file join $scripts bandpass.tcl]
source [file join $scripts model_run.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/model_records.tcl sweep|spectrum|pullin CORNER..."
    exit 2
}

# A run folder with the corner's parameters, the compiled model and a
# start-up file that finds the project's model netlist
proc run_folder {kind corner run} {
    global root
    set fit [file join $root build records model-$corner spec model $corner parameters.spice]
    if {![file exists $fit]} {
        error "$fit is missing: run the model bench at $corner first"
    }
    set folder [file join $root build records model-$kind-$corner $run]
    file delete -force $folder
    file mkdir $folder
    file copy $fit [file join $folder parameters.spice]
    file copy [file join $root build model timbel.osdi] [file join $folder timbel.osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    return $folder
}

proc lock_f0_error {folder fref} {
    set f0 [dict get [bandpass::measure_file [file join $folder held.txt]] f0_hz]
    return [expr {100.0 * ($f0 - $fref) / $fref}]
}

# Lock from the middle of the window at 3 to 10 kHz
proc sweep {corner} {
    set rows {}
    foreach fref {3000 4000 5000 6000 7000 8000 9000 10000} {
        set folder [run_folder sweep $corner $fref]
        set values [model_run::simulate $folder lock.sp [list fref $fref tstop 20m] {vc_lock_v lock_ms vc_pp_pct}]
        lappend rows [format "%-8s %6d %8.4f %8.3f %8.4f %8.3f" $corner $fref [dict get $values vc_lock_v] \
            [lock_f0_error $folder $fref] [dict get $values vc_pp_pct] [dict get $values lock_ms]]
    }
    return $rows
}

# Pull-in at 8 kHz from either integrator rail, 1.5 V of differential output
# as in the transistor pull-in bench
proc pullin {corner} {
    set rows {}
    foreach rail {0 1} {
        set vstart [expr {$rail ? 1.5 : -1.5}]
        set folder [run_folder pullin $corner rail$rail]
        set values [model_run::simulate $folder lock.sp [list fref 8000 vstart $vstart tstop 20m] \
            {vc_first_v vc_lock_v lock_ms vc_pp_pct}]
        lappend rows [format "%-8s %4s %8.4f %8.4f %8.3f %8.4f %8.3f" $corner [expr {$rail ? "high" : "low"}] \
            [dict get $values vc_first_v] [dict get $values vc_lock_v] [dict get $values lock_ms] \
            [dict get $values vc_pp_pct] [lock_f0_error $folder 8000]]
    }
    return $rows
}

# Harmonics and the largest other line of the locked slave's output, after
# 40 ms of settling from the middle of the window, from a rectangular window
# over a whole number of periods, so that each harmonic lies on one bin
proc spectrum {corner} {
    set periods 256
    set rows {}
    foreach fref {3000 5000 10000} {
        set folder [run_folder spectrum $corner $fref]
        set values [model_run::simulate $folder spectrum.sp [list fref $fref periods $periods tsettle 40m] {vc_ripple_pct}]
        set channel [open [file join $folder spectrum.txt] r]
        set magnitudes [lmap line [split [string trim [read $channel]] "\n"] {lindex $line 1}]
        close $channel
        if {[llength $magnitudes] < 11 * $periods} {
            error "$corner $fref Hz: [llength $magnitudes] bins, fewer than [expr {11 * $periods}]"
        }
        set fundamental [lindex $magnitudes $periods]
        set harmonics 0.0
        set levels {}
        for {set k 2} {$k <= 10} {incr k} {
            set level [lindex $magnitudes [expr {$k * $periods}]]
            set harmonics [expr {$harmonics + $level ** 2}]
            if {$k <= 5} {
                lappend levels [expr {20.0 * log10($level / $fundamental)}]
            }
        }
        set spur 0.0
        set spur_bin 0
        for {set bin 3} {$bin <= 11 * $periods} {incr bin} {
            if {$bin % $periods == 0} {
                continue
            }
            if {[lindex $magnitudes $bin] > $spur} {
                set spur [lindex $magnitudes $bin]
                set spur_bin $bin
            }
        }
        set thd [expr {10.0 * log10($harmonics / $fundamental ** 2)}]
        lappend rows [format "%-8s %6d %8.4f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.0f" $corner $fref \
            [dict get $values vc_ripple_pct] $thd {*}$levels [expr {20.0 * log10($spur / $fundamental)}] \
            [expr {double($spur_bin) * $fref / $periods}]]
    }
    return $rows
}

lassign $argv kind
set corners [lrange $argv 1 end]
if {$kind ni {sweep spectrum pullin} || [llength $corners] == 0} {
    usage
}
set header [dict get {
    sweep    "corner     fref   vc_lock  f0_err_%  vc_pp_%  lock_ms"
    pullin   "corner   rail vc_first  vc_lock  lock_ms  vc_pp_% f0_err_%"
    spectrum "corner     fref  ripple_%   thd_dB   hd2_dB   hd3_dB   hd4_dB   hd5_dB  spur_dB  spur_hz"
} $kind]
# A corner that fails is recorded as such, and the run exits non-zero.
set rows {}
set failed 0
foreach corner $corners {
    if {[catch {$kind $corner} result]} {
        lappend rows [format "%-8s failed: %s" $corner [lindex [split $result "\n"] 0]]
        set failed 1
    } else {
        lappend rows {*}$result
    }
}
set channel [open [file join $root records model_$kind.txt] w]
puts $channel "# model $kind, make model-$kind"
puts $channel $header
puts $channel [join $rows "\n"]
close $channel
puts $header
puts [join $rows "\n"]
exit $failed
