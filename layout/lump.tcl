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

# Merges the parallel devices of an extracted netlist, as LVS does: devices of
# one model and size on the same nodes become one instance with m = mult = N
# (m scales the currents and the charges, mult the model's mismatch sigma by
# 1 / sqrt(N), as the kit's subcircuits expect). Each merged instance carries
# the mean of its members' ad, as, pd and ps, so their junction capacitance
# adds up as before. A device whose nodes are all one net carries no current
# and couples that net only to itself, so dummies go. lpf_rmos draws each of
# its 324 transistors as its own unit; most are parallel, and the matrix load
# of 1296 transistors took most of the filter's simulation time.
proc merge {text} {
    set geometry {ad as pd ps}
    set order {}
    set groups {}
    set out {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        if {[string equal -nocase $head .ends]} {
            foreach key $order {
                lappend out [MergedLine [dict get $groups $key] $geometry]
            }
            set order {}
            set groups {}
        }
        if {![string equal -nocase [string index $head 0] X] || [string index $line 0] in {* +}} {
            lappend out $line
            continue
        }
        set nodes {}
        set model {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] name value
                if {$model eq {} || $name eq {} || [dict exists $params $name]} {
                    error "device line not understood: '$line'"
                }
                if {[string tolower $name] in {m mult}} {
                    error "device already multiplied: '$line'"
                }
                dict set params $name $value
            } elseif {[dict size $params]} {
                error "device line not understood: '$line'"
            } else {
                if {$model ne {}} {
                    lappend nodes $model
                }
                set model $word
            }
        }
        if {$model eq {} || ![llength $nodes]} {
            error "device line not understood: '$line'"
        }
        if {[llength [lsort -unique $nodes]] == 1} {
            continue
        }
        set key [list $nodes $model [dict remove $params {*}$geometry]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list $head $nodes $model $params]
        } else {
            lassign [dict get $groups $key] name first kind sums
            foreach part $geometry {
                if {[dict exists $sums $part] != [dict exists $params $part]} {
                    error "device line not understood: '$line'"
                }
                if {[dict exists $params $part]} {
                    dict set sums $part [expr {[dict get $sums $part] + [dict get $params $part]}]
                }
            }
            dict incr sums @count
            dict set groups $key [list $name $first $kind $sums]
        }
    }
    if {[llength $order]} {
        error "devices outside a subcircuit"
    }
    return [join $out \n]
}

proc MergedLine {group geometry} {
    lassign $group name nodes model params
    set count [expr {[dict exists $params @count] ? [dict get $params @count] + 1 : 1}]
    set words [list $name {*}$nodes $model]
    dict for {part value} [dict remove $params @count] {
        if {$part in $geometry} {
            set value [format %.6g [expr {double($value) / $count}]]
        }
        lappend words $part=$value
    }
    if {$count > 1} {
        lappend words mult=$count m=$count
    }
    return [join $words]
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
    puts -nonewline $out [merge [lump $text VSS $threshold]]
    close $out
}
