# Runs a deck of benches/model in a run folder and reads its figures

package require Tcl 8.6
package provide model_run 1.0

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # ngspice lines that make a run's results worthless
    variable fatal {^\s*(error|fatal)\M|error:|aborted|interrupted|timestep too small|singular matrix|no such (vector|command)|not a valid|undefined parameter|unable to open|too (few|many) parameters|failed!}
}

# Runs benches/model/DECK in FOLDER, with the .param lines of OVERRIDES
# placed last so that they win. Returns the deck's "name = number" lines
# as a dict, and raises an error on any ngspice error or on a missing name.
proc model_run::simulate {folder deck {overrides {}} {names {}}} {
    variable root
    variable fatal
    set path [file join $root benches model $deck]
    set stem [file rootname $deck]
    if {[dict size $overrides] > 0} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set lines [lmap {name value} $overrides {format ".param %s=%s" $name $value}]
        set position [string first "\n.control" $text]
        if {$position < 0} {
            error "$deck has no .control section"
        }
        set text "[string range $text 0 $position][join $lines \n][string range $text $position end]"
        set path [file join $folder $deck]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    set log [file join $folder $stem.log]
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b $path >& $log} message]} {
            error "$deck: ngspice stopped ($message), see $log"
        }
    } finally {
        cd $here
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase $fatal $line]} {
            error "$deck: \"[string trim $line]\", see $log"
        }
    }
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $text] {
        if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            dict set values $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$deck printed no $name, see $log"
        }
    }
    return $values
}
