# The model bench: block simulations at the corner, the fit, the model's slave
# against the transistors' over the vc window, and a lock of the model

package require Tcl 8.6

set scripts [file dirname [file normalize [info script]]]
set root [file dirname $scripts]
source [file join $scripts bandpass.tcl]
source [file join $scripts model_fit.tcl]
source [file join $scripts model_run.tcl]

# points across the vc window, ends included
set points 7
# the model's lock
set lock_fref 5000.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc simulate {deck args} {
    global folder
    if {[catch {model_run::simulate $folder $deck {} $args} result]} {
        fail $result
    }
    return $result
}

proc columns {file count} {
    global folder
    if {[catch {model_fit::read_columns [file join $folder $file] $count} result]} {
        fail $result
    }
    return $result
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]
cd $folder

# The decks include header.spice and cells.spice from the run folder.
foreach {name file} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
    set given [file normalize $::env($name)]
    if {$given ne [file join $folder $file]} {
        file copy -force $given [file join $folder $file]
    }
}
set osdi [file join $root build model timbel.osdi]
if {![file exists $osdi]} {
    fail "$osdi is not built, run make"
}
file copy -force $osdi [file join $folder timbel.osdi]

# block simulations
set parameters {}
set capacitors [simulate capacitor.sp c1 c2 cint]
dict for {name value} $capacitors {
    dict set parameters $name $value
}

set opamp [simulate ota.sp opamp_gain_db opamp_gbw]
dict set parameters opamp_gain [expr {10.0 ** ([dict get $opamp opamp_gain_db] / 20.0)}]
dict set parameters opamp_gbw [dict get $opamp opamp_gbw]

set multiplier [simulate multiplier.sp multiplier_gain multiplier_offset]
if {[dict get $multiplier multiplier_gain] <= 0} {
    fail "multiplier gain [dict get $multiplier multiplier_gain] is not positive"
}
dict set parameters multiplier_gain [dict get $multiplier multiplier_gain]
dict set parameters multiplier_offset [dict get $multiplier multiplier_offset]

simulate limiter.sp
lassign [columns limiter_dc.txt 2] inputs steers
if {[catch {model_fit::limiter $inputs $steers} result]} {
    fail $result
}
lassign $result scale limiter_rms
dict set parameters limiter_scale $scale

set levels [simulate vcshift.sp gf_v vcm_v]
lassign [columns vcshift_dc.txt 4] vds vcs clamp_volts clamp_amps
if {[catch {model_fit::window $vds $vcs} result]} {
    fail $result
}
lassign $result window window_rms
foreach name {vc_middle vc_slope vc_low vc_high round_low round_high} value $window {
    dict set parameters $name $value
}
if {[catch {model_fit::clamp $clamp_volts $clamp_amps 1e-10} result]} {
    fail $result
}
lassign $result clamp_conductance clamp_knee clamp_width clamp_rms
dict set parameters clamp_conductance $clamp_conductance
dict set parameters clamp_knee $clamp_knee
dict set parameters clamp_width $clamp_width
set window_low [lindex $vcs 0]
set window_high [lindex $vcs end]
if {$window_low <= 0 || $window_high <= $window_low} {
    fail "vc window from $window_low to $window_high V"
}

set mrc [simulate mrc.sp mrc_c]
dict set parameters mrc_c [dict get $mrc mrc_c]
lassign [columns mrc_dc.txt 3] mrc_vcs signals sums
set fit_vcs {}
set fit_signals {}
set fit_sums {}
foreach vc $mrc_vcs signal $signals sum $sums {
    if {$vc >= 0.9 * $window_low && $vc <= 1.05 * $window_high} {
        lappend fit_vcs $vc
        lappend fit_signals $signal
        lappend fit_sums $sum
    }
}
if {[catch {
    lassign [model_fit::polynomial $fit_vcs $fit_signals {1 2 3}] g1 g2 g3
    lassign [model_fit::polynomial $fit_vcs $fit_sums {0 1}] sum0 sum1
} message]} {
    fail "MRC fit: $message"
}
set worst 0.0
foreach vc $fit_vcs signal $fit_signals {
    set model [expr {$vc * ($g1 + $vc * ($g2 + $vc * $g3))}]
    set worst [expr {max($worst, abs($model / $signal - 1.0))}]
}
foreach name {mrc_g1 mrc_g2 mrc_g3 mrc_sum0 mrc_sum1} value [list $g1 $g2 $g3 $sum0 $sum1] {
    dict set parameters $name $value
}

# A fit this far from its curve has failed, whatever its solver said.
foreach {what error bound} [list \
    "MRC conductance, worst share" $worst 0.02 \
    "vc window, rms volts" $window_rms 0.01 \
    "limiter, rms of the steering" $limiter_rms 0.15 \
    "clamp, rms of the log current" $clamp_rms 0.5] {
    if {$error > $bound} {
        fail "$what $error, above $bound"
    }
}

# parameters for the model's decks
set channel [open [file join $folder parameters.spice] w]
puts $channel "* Model parameters fitted at corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {}}]"
dict for {name value} $parameters {
    puts $channel [format ".param %s=%.10g" $name $value]
}
puts $channel [format ".param gf_v=%.10g vcm_v=%.10g" [dict get $levels gf_v] [dict get $levels vcm_v]]
puts $channel [format ".param window_low=%.10g window_high=%.10g points=%d" $window_low $window_high $points]
close $channel

# the slave's f0 across the window, transistors and model
set transistors [simulate bpf.sp]
simulate f0.sp
set rows {}
set references {}
set values {}
for {set k 0} {$k < $points} {incr k} {
    if {![dict exists $transistors vc_$k]} {
        fail "bpf.sp printed no vc_$k"
    }
    set vc [dict get $transistors vc_$k]
    if {[catch {
        set f0_transistors [dict get [bandpass::measure_file [file join $folder bpf_$k.txt]] f0_hz]
        set f0_model [dict get [bandpass::measure_file [file join $folder model_$k.txt]] f0_hz]
    } message]} {
        fail "point $k at vc $vc V: $message"
    }
    lappend rows $k $vc $f0_transistors $f0_model
    lappend references $f0_transistors
    lappend values $f0_model
}
lassign [model_fit::worst $references $values] worst_error worst_point
set worst_vc [dict get $transistors vc_$worst_point]

# the model locks at one reference, from the middle of the window
if {[catch {model_run::simulate $folder lock.sp [list fref $lock_fref] {vc_lock_v lock_ms vc_pp_pct}} lock]} {
    fail $lock
}
if {[catch {bandpass::measure_file [file join $folder held.txt]} result]} {
    fail "model lock: $result"
}
set lock_f0 [dict get $result f0_hz]

# Nothing is printed until every figure is known.
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts [format "limiter_fit_rms = %.4f" $limiter_rms]
puts [format "window_fit_rms_mv = %.4f" [expr {1e3 * $window_rms}]]
puts [format "clamp_fit_rms = %.4f" $clamp_rms]
puts [format "mrc_fit_worst_pct = %.4f" [expr {100.0 * $worst}]]
puts [format "window_low_v = %.4f" $window_low]
puts [format "window_high_v = %.4f" $window_high]
foreach {k vc f0_transistors f0_model} $rows {
    puts [format "vc_%d = %.4f" $k $vc]
    puts [format "f0_transistors_%d_hz = %.2f" $k $f0_transistors]
    puts [format "f0_model_%d_hz = %.2f" $k $f0_model]
}
puts [format "f0_err_worst_vc = %.4f" $worst_vc]
puts [format "f0_err_pct = %.4f" [expr {abs($worst_error)}]]
puts [format "model_lock_fref_hz = %.1f" $lock_fref]
puts [format "model_lock_vc_v = %.5f" [dict get $lock vc_lock_v]]
puts [format "model_lock_ms = %.3f" [dict get $lock lock_ms]]
puts [format "model_lock_vc_pp_pct = %.4f" [dict get $lock vc_pp_pct]]
puts [format "model_lock_f0_err_pct = %.4f" [expr {abs(100.0 * ($lock_f0 - $lock_fref) / $lock_fref)}]]
