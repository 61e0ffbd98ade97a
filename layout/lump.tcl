package require Tcl 8.6

# Reduces the capacitors of an extracted netlist, in every subcircuit: each
# node's capacitors to GROUND become one, and a coupling capacitor below
# THRESHOLD farads goes to GROUND at both of its nodes. Devices and the larger
# coupling capacitors stay as they are. The coupling capacitors under 1 fF of
# lpf_rmos are most of its 1360 capacitors, and their fill-in of the matrix
# doubled the filter's simulation time.
proc lump {text ground threshold} {
    set out {}
    set totals {}
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string index [lindex $words 0] 0]
        if {[string equal -nocase [lindex $words 0] .ends]} {
            dict for {node value} $totals {
                lappend out [format "Clump%d %s %s %.6g" [incr count] $node $ground $value]
            }
            set totals {}
        }
        if {![string equal -nocase $first C] || [string index $line 0] in {* +}} {
            lappend out $line
            continue
        }
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "capacitor line not understood: '$line'"
        }
        lassign $words name a b value
        if {$a eq $ground && $b eq $ground} {
            continue
        }
        if {$a ne $ground && $b ne $ground && $value >= $threshold} {
            lappend out $line
            continue
        }
        foreach node [list $a $b] {
            if {$node ne $ground} {
                dict set totals $node [expr {([dict exists $totals $node] ? [dict get $totals $node] : 0.0) + $value}]
            }
        }
    }
    if {[dict size $totals]} {
        error "capacitors outside a subcircuit"
    }
    return [join $out \n]
}

if {[info script] eq $::argv0} {
    lassign $argv source target threshold
    if {$threshold eq "" || ![string is double -strict $threshold]} {
        error "usage: tclsh lump.tcl SOURCE TARGET THRESHOLD"
    }
    set in [open $source]
    set text [read $in]
    close $in
    set out [open $target w]
    puts $out "* Typed out by layout/lump.tcl from $source"
    puts -nonewline $out [lump $text VSS $threshold]
    close $out
}
