package require Tcl 8.6
package provide lpf::spice 1.0

namespace eval ::lpf::spice {
    namespace export run header slurp table values figure
    variable errorPattern {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|Undefined parameter|Too (few|many) parameters|could not find a valid modelname|measure .* failed}
}

# The models, corner and cells that signoff hands to a command bench.
proc ::lpf::spice::header {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not set or not readable: run this bench through signoff"
        }
    }
    return ".include \"$::env(SIGNOFF_HEADER)\"\n.include \"$::env(SIGNOFF_NETLIST)\"\n"
}

# Writes DECK to DIR/NAME.sp, runs ngspice in batch mode and returns its log.
# Any error line, a failed measure or a non-zero exit fails the run.
proc ::lpf::spice::run {dir name deck} {
    variable errorPattern
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set out [open $path w]
    puts $out $deck
    close $out
    set failed [catch {exec ngspice -b $path >& $log} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line -- $errorPattern $text line]} {
        error "ngspice run $name: [string trim $line] (see $log)"
    }
    if {$failed} {
        error "ngspice run $name exited with an error: $message (see $log)"
    }
    return $text
}

# The whole text of a file
proc ::lpf::spice::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Rows of numbers from a wrdata file. An empty file or a word that is no number fails.
proc ::lpf::spice::table {path} {
    set in [open $path]
    set rows {}
    while {[gets $in line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        foreach word $line {
            if {![string is double -strict $word]} {
                close $in
                error "$path: not a number: '$word'"
            }
        }
        lappend rows $line
    }
    close $in
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# The values printed as 'name = number' in a log, as a dict.
proc ::lpf::spice::values {text} {
    set found {}
    foreach {all name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# One figure line for signoff.
proc ::lpf::spice::figure {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "figure $name has no numeric value: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}
