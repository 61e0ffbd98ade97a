# Types out the tuning gap table from the gap testbench's runs (make gap):
#   tclsh doc/gen/gap.tcl OUTPUT_RST RUN_DIR...

if {$argc < 2} {
    puts stderr "usage: tclsh doc/gen/gap.tcl OUTPUT_RST RUN_DIR..."
    exit 2
}
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib tcl]
package require lpf::spice
set outputPath [lindex $argv 0]
set names {vc1_filter_100k_v vc1_master_100k_v gap_100k_mv gap_100k_pct
           vc1_filter_400k_v vc1_master_400k_v gap_400k_mv gap_400k_pct gap_400k_on_100k_pct}

# RUNS
# One folder per corner under each run's spec/gap, holding what the bench printed
set corners {}
set figures [dict create]
foreach runDir [lrange $argv 1 end] {
    set benchDir [file join $runDir spec gap]
    set found [lsort [glob -nocomplain -type d -directory $benchDir *]]
    if {![llength $found]} {
        error "$benchDir holds no corner"
    }
    foreach cornerDir $found {
        set corner [file tail $cornerDir]
        if {$corner in $corners} {
            continue
        }
        set in [open [file join $cornerDir command.log]]
        set values [::lpf::spice::values [read $in]]
        close $in
        foreach name $names {
            if {![dict exists $values $name]} {
                error "the gap run at $corner printed no $name (see $cornerDir)"
            }
        }
        if {$corner eq "tt"} {
            set corners [linsert $corners 0 $corner]
        } else {
            lappend corners $corner
        }
        dict set figures $corner $values
    }
}

proc statistics {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set spread [expr {max([tcl::mathfunc::max {*}$values] - $mean, $mean - [tcl::mathfunc::min {*}$values])}]
    return [list $mean $spread]
}

# TABLE
set out [open $outputPath w]
puts $out ".. Typed out by doc/gen/gap.tcl (make gap) from the gap testbench. Do not edit.\n"
puts $out ".. list-table::\n   :header-rows: 1\n\n   * - Corner"
foreach heading {"VC1, filter, 100 kHz (V)" "VC1, master, 100 kHz (V)" "Gap, 100 kHz (mV)" "Gap, 100 kHz (%)"
                 "VC1, filter, 400 kHz (V)" "VC1, master, 400 kHz (V)" "Gap, 400 kHz (mV)" "Gap, 400 kHz (%)"
                 "Gap, 400 kHz, master in its 100 kHz network (%)"} {
    puts $out "     - $heading"
}
set columns [dict create]
foreach corner $corners {
    puts $out "   * - $corner"
    foreach name $names {
        set value [dict get $figures $corner $name]
        dict lappend columns $name $value
        puts $out "     - [format [expr {[string match vc1_* $name] ? "%.4f" : "%.2f"}] $value]"
    }
}
foreach {label index} {Mean 0 "Spread either way" 1} {
    puts $out "   * - $label"
    foreach name $names {
        if {[string match *_pct $name] || [string match *_mv $name]} {
            puts $out "     - [format %.2f [lindex [statistics [dict get $columns $name]] $index]]"
        } else {
            puts $out "     -"
        }
    }
}
close $out
