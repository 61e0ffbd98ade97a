package require Tcl 8.6
package provide lpf::probe 1.0

namespace eval ::lpf::probe {
    namespace export lines subckt gate_break substitute
}

# NETLIST LINES

# Logical lines of a SPICE text, with '+' continuations joined and comments dropped
proc ::lpf::probe::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        set trimmed [string trimleft $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $result]} {
                error "continuation line with nothing to continue: '$line'"
            }
            lset result end "[lindex $result end] [string trim [string range $trimmed 1 end]]"
            continue
        }
        lappend result $trimmed
    }
    return $result
}

# The ports and body lines of subcircuit NAME in TEXT. A missing, repeated,
# nested or unclosed definition fails.
proc ::lpf::probe::subckt {text name} {
    set found 0
    set inside 0
    set ports {}
    set body {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "subcircuit [lindex $words 1] is defined inside $name"
            }
            if {[string equal -nocase [lindex $words 1] $name]} {
                if {$found} {
                    error "subcircuit $name is defined twice"
                }
                set found 1
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "no subcircuit $name in the netlist"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    if {![llength $body]} {
        error "subcircuit $name is empty"
    }
    return [list $ports $body]
}

# Nodes and cell of an instance line: the words between the name and the
# first parameter, the last of them being the model or subcircuit
proc ::lpf::probe::Terminals {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# A kit MOS, as an X line to the kit's subcircuit or an M line
proc ::lpf::probe::IsMos {line} {
    set kind [string tolower [string index $line 0]]
    lassign [Terminals $line] nodes cell
    if {[llength $nodes] != 4} {
        return 0
    }
    if {$kind eq "m"} {
        return 1
    }
    return [expr {$kind eq "x" && [regexp -nocase {^sky130_fd_pr__[np]fet_} $cell]}]
}

# Every node named in a subcircuit body, in lower case
proc ::lpf::probe::Nodes {ports body} {
    set nodes [lmap port $ports {string tolower $port}]
    foreach line $body {
        if {[string index $line 0] eq "."} {
            continue
        }
        lassign [Terminals $line] terminals
        foreach node $terminals {
            lappend nodes [string tolower $node]
        }
    }
    return [lsort -unique $nodes]
}

proc ::lpf::probe::Definition {name ports body} {
    return [join [list ".subckt $name [join $ports]" {*}$body ".ends $name"] \n]
}

# GATE BREAK

# Copy of CELL as COPY, in which the gates of every MOS on NET (there must be
# exactly COUNT of them) move to NET_loop. The source vloop_NET runs from NET
# to NET_loop and iloop_NET pushes current into NET_loop, both at zero, so
# the copy has the operating point of CELL, and an AC magnitude on either
# gives the voltage or the current injection of Tian's method.
proc ::lpf::probe::gate_break {text cell copy net count} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "net '$net' is not a plain node name"
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "gate count must be a whole number of at least 1, got '$count'"
    }
    if {[string equal -nocase $cell $copy]} {
        error "the copy of $cell needs a name of its own"
    }
    lassign [subckt $text $cell] ports body
    set net [string tolower $net]
    set gate ${net}_loop
    set nodes [Nodes $ports $body]
    if {$net ni $nodes} {
        error "$cell has no net $net"
    }
    if {$gate in $nodes} {
        error "$cell already has a net $gate"
    }

    set moved 0
    set lines {}
    foreach line $body {
        if {[IsMos $line] && [regexp {^(\S+\s+\S+\s+)(\S+)(\s.*)$} $line all head node tail]
                && [string equal -nocase $node $net]} {
            set line $head$gate$tail
            incr moved
        }
        lappend lines $line
    }
    if {$moved != $count} {
        error "$cell has $moved MOS gates on $net, $count expected"
    }
    lappend lines "vloop_$net $net $gate dc 0 ac 0" "iloop_$net 0 $gate dc 0 ac 0"
    return [Definition $copy $ports $lines]
}

# CELL RENAMING

# Copy of CELL as COPY with its instances of the cells in MAP (old name, new
# name) taken from the new ones. Every cell of MAP must be instanced.
proc ::lpf::probe::substitute {text cell copy map} {
    if {[string equal -nocase $cell $copy]} {
        error "the copy of $cell needs a name of its own"
    }
    if {[catch {dict size $map}] || ![dict size $map]} {
        error "cell map '$map' is not a list of old and new names"
    }
    set lower {}
    dict for {old new} $map {
        dict set lower [string tolower $old] $new
    }
    lassign [subckt $text $cell] ports body
    set used {}
    set lines {}
    foreach line $body {
        if {[string tolower [string index $line 0]] eq "x"} {
            lassign [Terminals $line] nodes instanced
            set key [string tolower $instanced]
            if {[dict exists $lower $key]} {
                set words [regexp -all -inline {\S+} $line]
                set at [expr {[llength $nodes] + 1}]
                set line [join [lreplace $words $at $at [dict get $lower $key]]]
                dict set used $key 1
            }
        }
        lappend lines $line
    }
    foreach key [dict keys $lower] {
        if {![dict exists $used $key]} {
            error "$cell has no instance of $key"
        }
    }
    return [Definition $copy $ports $lines]
}
