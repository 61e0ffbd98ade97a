package require Tcl 8.6
package require json
package provide lpf::flow 1.0

namespace eval ::lpf::flow {
    namespace export worstSlacks cornerSlacks routeViolations kitCells kitOutputs readNetlist toSpice
    variable number {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    variable noPath 1e6             ;# ns, a slack past this means no path was timed
    variable supplies {VPWR VDDIO VPB VDDIO VGND VSS VNB VSS}

    # Fill, tap and decap cells hold no logic and are left out. A decap would
    # only load the ideal VDDIO source of a testbench.
    variable physical {sky130_fd_sc_hd__fill_* sky130_fd_sc_hd__tap* sky130_fd_sc_hd__decap_*}

    variable keywords {assign reg integer parameter localparam defparam supply0 supply1 tri wand wor
        always initial generate function task specify primitive}
}

proc ::lpf::flow::readText {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# TIMING REPORT

# The worst slack of each corner in 6_corners.rpt, as corner -> {setup S hold H}.
proc ::lpf::flow::cornerSlacks {path} {
    variable number
    variable noPath
    set corners {}
    set corner ""
    set line 0
    foreach text [split [readText $path] \n] {
        incr line
        if {[string trim $text] eq ""} {
            continue
        }
        if {[regexp {^Corner: (\S+)$} $text -> name]} {
            if {[dict exists $corners $name]} {
                error "$path line $line: corner $name is reported twice"
            }
            dict set corners $name {}
            set corner $name
            continue
        }
        if {$corner eq "" || ![regexp {^worst slack (max|min) (\S+)$} $text -> check value]} {
            error "$path line $line: cannot read '$text'"
        }
        if {![regexp $number $value] || abs($value) >= $noPath} {
            error "$path line $line: '$value' is no slack in ns, so no path was timed"
        }
        set kind [expr {$check eq "max" ? "setup" : "hold"}]
        if {[dict exists $corners $corner $kind]} {
            error "$path line $line: corner $corner has a second $kind slack"
        }
        dict set corners $corner $kind [expr {double($value)}]
    }

    if {![dict size $corners]} {
        error "$path reports no corner"
    }
    dict for {name slacks} $corners {
        foreach kind {setup hold} {
            if {![dict exists $slacks $kind]} {
                error "$path: corner $name has no $kind slack"
            }
        }
    }
    return $corners
}

# The worst setup and hold slack over exactly the corners named.
proc ::lpf::flow::worstSlacks {path corners} {
    set slacks [cornerSlacks $path]
    foreach name [dict keys $slacks] {
        if {$name ni $corners} {
            error "$path reports corner $name, which the flow was not given"
        }
    }
    set worst {}
    foreach name $corners {
        if {![dict exists $slacks $name]} {
            error "$path has no corner $name"
        }
        foreach kind {setup hold} {
            set value [dict get $slacks $name $kind]
            if {![dict exists $worst $kind] || $value < [dict get $worst $kind]} {
                dict set worst $kind $value
            }
        }
    }
    return $worst
}

# ROUTE METRICS

# Violations left by the detailed router, from the route stage's metrics.
proc ::lpf::flow::routeViolations {path} {
    set key detailedroute__route__drc_errors
    set text [readText $path]
    if {[catch {::json::json2dict $text} metrics] || [catch {dict exists $metrics $key} found]} {
        error "$path is not a JSON object"
    }
    if {!$found} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$path: $key is '$value', not a count"
    }
    return [expr {$value}]
}

# KIT CELLS

# Pin order and transistor count of every subcircuit in the kit's cell SPICE.
proc ::lpf::flow::kitCells {path} {
    set cells {}
    set devices {}
    set cell ""
    set logical {}
    foreach text [split [readText $path] \n] {
        if {[string index $text 0] eq "+"} {
            lset logical end "[lindex $logical end] [string range $text 1 end]"
        } else {
            lappend logical $text
        }
    }
    foreach text $logical {
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [lrange $words 2 end]
            dict set devices $cell {}
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $first 0] in {x m}} {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    set model $word
                }
            }
            dict lappend devices $cell $model
        }
    }

    set result {}
    dict for {cell pins} $cells {
        dict set result $cell [dict create pins $pins transistors [Transistors $devices $cell]]
    }
    return $result
}

proc ::lpf::flow::Transistors {devices cell} {
    set count 0
    foreach model [dict get $devices $cell] {
        if {[string match *fet* $model]} {
            incr count
        } elseif {[dict exists $devices $model]} {
            incr count [Transistors $devices $model]
        }
    }
    return $count
}

# Output pins of every module in the kit's blackbox Verilog.
proc ::lpf::flow::kitOutputs {path} {
    set outputs {}
    set module ""
    foreach text [split [readText $path] \n] {
        if {[regexp {^\s*module\s+(\w+)} $text -> name]} {
            set module $name
            dict set outputs $module {}
        } elseif {[regexp {^\s*endmodule} $text]} {
            set module ""
        } elseif {$module ne "" && [regexp {^\s*output\s+(\w+)\s*;} $text -> pin]} {
            dict lappend outputs $module $pin
        }
    }
    if {![dict size $outputs]} {
        error "$path holds no module"
    }
    return $outputs
}

# GATE-LEVEL NETLIST

# Tokens of a Verilog file as {kind text line} triples. Any text that is no
# token fails, so the parser below sees everything.
proc ::lpf::flow::Tokens {path} {
    set text [readText $path]
    set pattern {\s+|//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9][0-9A-Za-z_']*|[().,;:\[\]=]}
    set tokens {}
    set line 1
    set next 0
    foreach span [regexp -all -inline -indices -- $pattern $text] {
        lassign $span start end
        if {$start != $next} {
            break
        }
        set word [string range $text $start $end]
        set next [expr {$end + 1}]
        switch -regexp -- $word {
            {^\s} - {^/[/*]} {
                incr line [regexp -all \n $word]
            }
            {^\\} {lappend tokens [list name [string range $word 1 end] $line]}
            {^[A-Za-z_]} {lappend tokens [list name $word $line]}
            {^[0-9]} {lappend tokens [list number $word $line]}
            default {lappend tokens [list mark $word $line]}
        }
    }
    if {$next != [string length $text]} {
        set rest [lindex [split [string range $text $next [expr {$next + 40}]] \n] 0]
        error "$path line $line: cannot read '$rest'"
    }
    return $tokens
}

# The next token, which must be of KIND (and read EXPECTED when one is given).
proc ::lpf::flow::Take {kind {expected ""}} {
    upvar 1 tokens tokens position position path path
    set token [lindex $tokens $position]
    if {![llength $token]} {
        error "$path: the netlist ends early"
    }
    lassign $token tokenKind text line
    if {$tokenKind ne $kind || ($expected ne "" && $text ne $expected)} {
        set what [expr {$expected ne "" ? "'$expected'" : "a $kind"}]
        error "$path line $line: cannot convert '$text' where $what belongs"
    }
    incr position
    return $text
}

proc ::lpf::flow::Peek {} {
    upvar 1 tokens tokens position position
    return [lindex $tokens $position 1]
}

# A flat netlist of cell instances: its module name, its ports in order, and
# its instances as {cell name {pin net ...}}, where an open pin has net "".
proc ::lpf::flow::readNetlist {path} {
    variable keywords
    set tokens [Tokens $path]
    set position 0
    Take name module
    set module [Take name]
    set ports {}
    Take mark (
    while 1 {
        lappend ports [Take name]
        if {[Peek] eq ")"} break
        Take mark ,
    }
    Take mark )
    Take mark \;

    set declared {}
    set instances {}
    while 1 {
        set line [lindex $tokens $position 2]
        set word [Take name]
        if {$word eq "endmodule"} {
            break
        }
        if {$word eq "module" || $word in $keywords} {
            error "$path line $line: '$word' cannot be converted"
        }
        if {$word in {input output inout wire}} {
            if {[Peek] eq "\["} {
                error "$path line $line: bus declarations cannot be converted"
            }
            while 1 {
                set name [Take name]
                if {$word ne "wire"} {
                    dict set declared $name $word
                }
                if {[Peek] eq ";"} break
                Take mark ,
            }
            Take mark \;
            continue
        }

        # CELL INSTANCE
        set name [Take name]
        set pins {}
        Take mark (
        if {[Peek] ne ")"} {
            while 1 {
                Take mark .
                set pin [Take name]
                Take mark (
                set net ""
                if {[Peek] ne ")"} {
                    set net [Take name]
                }
                Take mark )
                if {[dict exists $pins $pin]} {
                    error "$path line $line: pin $pin of $name is connected twice"
                }
                dict set pins $pin $net
                if {[Peek] eq ")"} break
                Take mark ,
            }
        }
        Take mark )
        Take mark \;
        lappend instances [list $word $name $pins]
    }
    if {$position != [llength $tokens]} {
        error "$path line [lindex $tokens $position 2]: text after endmodule"
    }

    set directed {}
    foreach port $ports {
        if {![dict exists $declared $port]} {
            error "$path: port $port has no direction"
        }
        lappend directed [list [dict get $declared $port] $port]
    }
    return [dict create module $module ports $directed instances $instances]
}

# SPICE SUBCIRCUIT

# A SPICE name for a Verilog one, kept unique without regard to case (ngspice
# folds case). USED maps each lower-case SPICE name to the name it came from.
proc ::lpf::flow::SpiceName {prefix name usedName} {
    upvar $usedName used
    set spice $prefix[regsub -all {[^A-Za-z0-9_]} $name _]
    if {![regexp {^[A-Za-z_]} $spice]} {
        set spice n_$spice
    }
    set key [string tolower $spice]
    if {[dict exists $used $key] && [dict get $used $key] ne $name} {
        error "'$name' and '[dict get $used $key]' both become '$spice' in SPICE"
    }
    dict set used $key $name
    return $spice
}

# The subcircuit NAME with pins PINS for a netlist from readNetlist. PORTS maps
# each signal pin of the subcircuit to a port of the netlist, and the kit's
# supply pins go to the pins given in supplies. Fill, tap and decap cells are
# left out. Returns the lines, the kit cells used and the transistor count.
proc ::lpf::flow::toSpice {netlist cells outputs name pins ports} {
    variable supplies
    variable physical

    # PINS AND PORTS
    # A pin's name is taken by its port, or by its supply, so that no other net can share it.
    set netPins {}
    set used {}
    foreach pin $pins {
        set owner [expr {[dict exists $ports $pin] ? [dict get $ports $pin] : "supply $pin"}]
        dict set used [string tolower $pin] $owner
    }
    dict for {pin port} $ports {
        if {$pin ni $pins} {
            error "pin $pin is not a pin of $name"
        }
        dict set netPins $port $pin
    }
    foreach pin $pins {
        if {![dict exists $ports $pin] && $pin ni [dict values $supplies]} {
            error "pin $pin of $name is neither a port nor a supply"
        }
    }
    foreach entry [dict get $netlist ports] {
        set port [lindex $entry 1]
        if {![dict exists $netPins $port]} {
            error "port $port has no pin of $name"
        }
    }
    if {[dict size $netPins] != [llength [dict get $netlist ports]]} {
        error "a pin of $name names no port of the netlist"
    }

    # INSTANCES
    set lines [list ".subckt $name [join $pins]"]
    set kept {}
    set transistors 0
    set nodes {}
    set instanceNames {}
    foreach instance [dict get $netlist instances] {
        lassign $instance cell instanceName connections
        set skip 0
        foreach pattern $physical {
            if {[string match $pattern $cell]} {
                set skip 1
            }
        }
        if {$skip} continue
        if {![dict exists $cells $cell]} {
            error "instance $instanceName: unknown cell $cell"
        }
        set cellPins [dict get $cells $cell pins]
        dict for {pin net} $connections {
            if {$pin ni $cellPins} {
                error "instance $instanceName: $cell has no pin $pin"
            }
            if {[dict exists $supplies $pin]} {
                error "instance $instanceName: supply pin $pin is tied here, not in the netlist"
            }
        }

        set words [list [SpiceName x $instanceName instanceNames]]
        foreach pin $cellPins {
            if {[dict exists $supplies $pin]} {
                lappend words [dict get $supplies $pin]
                continue
            }
            set net [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : ""}]
            if {$net eq ""} {
                if {![dict exists $outputs $cell] || $pin ni [dict get $outputs $cell]} {
                    error "instance $instanceName: input $pin of $cell is left open"
                }
                lappend words [SpiceName "" open_${instanceName}_$pin used]
            } elseif {[dict exists $netPins $net]} {
                lappend words [dict get $netPins $net]
            } else {
                lappend words [SpiceName "" $net used]
            }
        }
        lappend words $cell
        lappend lines [join $words]
        dict set kept $cell 1
        incr transistors [dict get $cells $cell transistors]
    }
    lappend lines ".ends $name"
    return [dict create lines $lines cells [lsort [dict keys $kept]] transistors $transistors]
}
