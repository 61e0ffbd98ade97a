package require Tcl 8.6
package provide lpf::logic 1.0

namespace eval ::lpf::logic {
    namespace export run benchResult resetResult
    variable failPattern {^FAIL at [0-9]+\.[0-9]+ us, clock [0-9]+: \S.*$}
    variable benchPattern {^logic_tb clock_ns=([0-9]+\.[0-9]+) checks=([0-9]+) failures=([0-9]+)$}
    variable resetPattern {^reset_tb clocks=([0-9]+) unknowns=([0-9]+)$}
}

# Runs a command with stdout and stderr in LOG, and returns what it wrote.
# A non-zero exit fails.
proc ::lpf::logic::run {log args} {
    set failed [catch {exec {*}$args >& $log} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$failed} {
        error "[lindex $args 0] failed: [string trim $message] (see $log)"
    }
    return $text
}

# LOG PARSERS

# The self-checking bench's last line, as a dict of clock_ns, checks and
# failures. Every other line must be a FAIL line, and their number must agree.
proc ::lpf::logic::benchResult {text} {
    variable failPattern
    variable benchPattern
    set results {}
    set failLines 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp -- $failPattern $line]} {
            incr failLines
        } elseif {[regexp -- $benchPattern $line all clock checks failures]} {
            lappend results [dict create clock_ns $clock checks $checks failures $failures]
        } else {
            error "logic bench: unexpected line '$line'"
        }
    }
    if {[llength $results] == 0} {
        error "logic bench: no result line"
    }
    if {[llength $results] > 1} {
        error "logic bench: [llength $results] result lines"
    }
    set result [lindex $results 0]
    if {[dict get $result checks] == 0} {
        error "logic bench: no check ran"
    }
    if {[dict get $result failures] != $failLines} {
        error "logic bench: the result line counts [dict get $result failures] failures but $failLines FAIL lines were printed"
    }
    return $result
}

# The reset test's one line, as a dict of clocks and unknowns.
proc ::lpf::logic::resetResult {text} {
    variable resetPattern
    set results {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp -- $resetPattern $line all clocks unknowns]} {
            error "reset test: unexpected line '$line'"
        }
        lappend results [dict create clocks $clocks unknowns $unknowns]
    }
    if {[llength $results] != 1} {
        error "reset test: [llength $results] result lines, one expected"
    }
    set result [lindex $results 0]
    if {[dict get $result clocks] == 0} {
        error "reset test: no clock was sampled"
    }
    return $result
}
