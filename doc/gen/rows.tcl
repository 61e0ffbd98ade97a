# Types out a datasheet table from the last `signoff run` of a configuration:
#   tclsh doc/gen/rows.tcl signoff/lpf.toml doc/datasheet_rows.rst

if {$argc != 2} {
    puts stderr "usage: tclsh doc/gen/rows.tcl CONFIG_TOML OUTPUT_RST"
    exit 2
}
package require csv
package require json
lassign $argv configPath outputPath
set root [file dirname [file dirname [file normalize $configPath]]]

# Where a row's figure comes from, where it is not the filter's transistors
set provenance {
    model_f3db  "model and transistors"
    logic_bench "RTL and model"
    logic_reset "RTL"
    flow_setup  "routed lpf_ctrl"
    flow_hold   "routed lpf_ctrl"
    flow_route  "routed lpf_ctrl"
}
set netlists {
    layout    "transistors, extracted"
    schematic "transistors, schematic"
}

# CONFIGURATION
# The configuration and every file it includes, read a line at a time. Only
# the name of each corner, the cells simulated from an extracted netlist and
# the keys of each [[spec]] table are kept.
proc readConfig {path} {
    global root rows corners extracted
    if {![file readable $path]} {
        error "can't read $path"
    }
    set in [open $path]
    set table {}
    set current {}
    set cell {}
    while {[gets $in line] >= 0} {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$table eq {[[spec]]}} {
                lappend rows $current
            }
            set table $line
            set current [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        regexp {^"([^"]*)"$} $value -> value
        if {$table eq "" && $key eq "include"} {
            readConfig [file join $root $value]
        } elseif {$table eq {[[corner]]} && $key eq "name"} {
            lappend corners $value
        } elseif {$table eq {[[cell]]} && $key eq "name"} {
            set cell $value
        } elseif {$table eq {[[cell]]} && $key eq "extracted" && $cell ne ""} {
            lappend extracted $cell
        } elseif {$table eq {[[spec]]} && $key in {name figure min max unit stretch}} {
            dict set current $key $value
        }
    }
    if {$table eq {[[spec]]}} {
        lappend rows $current
    }
    close $in
}
set rows {}
set corners {}
set extracted {}
readConfig $configPath
if {[llength $extracted]} {
    dict set netlists schematic "transistors, [join $extracted {, }] extracted, other cells schematic"
}
if {![llength $rows]} {
    error "$configPath holds no rows"
}
set name [file rootname [file tail $configPath]]
set runDir [file join $root build signoff $name]

# REPORT
set in [open [file join $runDir report.json]]
set report [::json::json2dict [read $in]]
close $in
set verdicts [dict create]
foreach item [dict get $report checks spec items] {
    dict set verdicts [dict get $item name] [dict get $item status]
}

# VALUES
set values [dict create]
set valuesPath [file join $runDir spec values.csv]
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
    lassign $fields row where value unit netlist
    dict lappend values $row [list $where $value $netlist]
}
close $in

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# TABLE
set out [open $outputPath w]
puts $out ".. Typed out by doc/gen/rows.tcl (make rows) from the last ``signoff run\n   [file join signoff [file tail $configPath]]``, which ended [dict get $report verdict], at\n   the corners [join $corners {, }]. Do not edit.\n"
puts $out ".. list-table::\n   :header-rows: 1\n   :widths: 16 14 8 8 8 6 8 10 22\n"
puts $out "   * - Row\n     - Limit\n     - Min\n     - Typical\n     - Max\n     - Unit\n     - Result\n     - Testbench\n     - From"
foreach row $rows {
    set rowName [dict get $row name]
    set limits {}
    if {[dict exists $row min]} {
        lappend limits "at least [dict get $row min]"
        set worst min
    }
    if {[dict exists $row max]} {
        lappend limits "at most [dict get $row max]"
        set worst max
    }
    set limit [join $limits ", "]
    if {[dict exists $row stretch]} {
        append limit " (stretch)"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set least ""
    set greatest ""
    set typical ""
    set kinds {}
    if {[dict exists $values $rowName]} {
        set all {}
        set atTypical {}
        foreach entry [dict get $values $rowName] {
            lassign $entry where value netlist
            lappend all $value
            if {$netlist ni $kinds} {
                lappend kinds $netlist
            }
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
    if {[dict exists $provenance $rowName]} {
        set from [dict get $provenance $rowName]
    } elseif {[llength $kinds] == 1 && [dict exists $netlists $kinds]} {
        set from [dict get $netlists $kinds]
    } else {
        set from "transistors ([join $kinds {, }])"
    }
    if {$least eq ""} {
        set from "not measured"
    }
    set result [expr {[dict exists $verdicts $rowName] ? [dict get $verdicts $rowName] : "not judged"}]
    puts $out "   * - $rowName\n     - $limit\n     - [number $least]\n     - [number $typical]\n     - [number $greatest]\n     - $unit\n     - $result\n     - [lindex [split [dict get $row figure] .] 0]\n     - $from"
}
close $out
