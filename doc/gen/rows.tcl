# Types out doc/datasheet_rows.rst from the values of a whole signoff run:
#   tclsh doc/gen/rows.tcl build/signoff/lpf/spec/values.csv signoff/lpf.limits.toml doc/datasheet_rows.rst

if {$argc != 3} {
    puts stderr "usage: tclsh doc/gen/rows.tcl VALUES_CSV LIMITS_TOML OUTPUT_RST"
    exit 2
}
package require csv
lassign $argv valuesPath limitsPath outputPath

# Where each row's figure comes from
set provenance {
    model_f3db  "model and transistors"
    logic_bench "RTL and model"
    logic_reset "RTL"
    flow_setup  "routed netlist"
    flow_hold   "routed netlist"
    flow_route  "routed netlist"
}
set transistors "transistors"

# LIMITS
# Only the keys of [[spec]] tables are read, each on a line of its own.
set rows {}
set current {}
set inSpec 0
set in [open $limitsPath]
while {[gets $in line] >= 0} {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        if {$inSpec} {
            lappend rows $current
        }
        set inSpec [expr {$line eq {[[spec]]}}]
        set current [dict create]
        continue
    }
    if {$inSpec && [regexp {^(name|figure|min|max|unit|stretch)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
        dict set current $key $value
    }
}
close $in
if {$inSpec} {
    lappend rows $current
}
if {![llength $rows]} {
    error "$limitsPath holds no rows"
}

# VALUES
set values [dict create]
set in [open $valuesPath]
gets $in header
if {$header ne "row,where,value,unit,netlist"} {
    error "$valuesPath: unexpected header '$header'"
}
while {[gets $in line] >= 0} {
    if {$line eq ""} continue
    set fields [::csv::split $line]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        error "$valuesPath: unparsed line '$line'"
    }
    lassign $fields row where value
    dict lappend values $row [list $where $value]
}
close $in

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

set out [open $outputPath w]
puts $out ".. Typed out by doc/gen/rows.tcl from $valuesPath. Do not edit.\n"
puts $out ".. list-table::\n   :header-rows: 1\n   :widths: 16 14 9 9 9 7 10 16\n"
puts $out "   * - Row\n     - Limit\n     - Min\n     - Typical\n     - Max\n     - Unit\n     - Bench\n     - From"
foreach row $rows {
    set name [dict get $row name]
    if {[dict exists $row min]} {
        set limit "at least [dict get $row min]"
        set worst min
    } else {
        set limit "at most [dict get $row max]"
        set worst max
    }
    if {[dict exists $row stretch]} {
        append limit " (stretch)"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set least ""
    set greatest ""
    set typical ""
    if {[dict exists $values $name]} {
        set all {}
        set atTypical {}
        foreach pair [dict get $values $name] {
            lassign $pair where value
            lappend all $value
            if {[regexp {^tt\M} $where]} {
                lappend atTypical $value
            }
        }
        set least [tcl::mathfunc::min {*}$all]
        set greatest [tcl::mathfunc::max {*}$all]
        if {[llength $atTypical]} {
            set typical [tcl::mathfunc::$worst {*}$atTypical]
        }
    }
    set from [expr {[dict exists $provenance $name] ? [dict get $provenance $name] : $transistors}]
    if {$least eq ""} {
        set from "not measured"
    }
    puts $out "   * - $name\n     - $limit\n     - [number $least]\n     - [number $typical]\n     - [number $greatest]\n     - $unit\n     - [lindex [split [dict get $row figure] .] 0]\n     - $from"
}
close $out
