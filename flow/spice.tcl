# Usage: tclsh flow/spice.tcl NETLIST SPICE
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::flow

if {$argc != 2} {
    puts stderr "usage: tclsh flow/spice.tcl NETLIST SPICE"
    exit 2
}
lassign $argv netlistPath spicePath
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set pins {CLK RST_N RANGE SEL_LO SEL_HI READY VDDIO VSS}
set ports {CLK clk RST_N rst_n RANGE range_in SEL_LO sel_lo SEL_HI sel_hi READY ready}

# A failed conversion leaves no netlist behind.
file delete $spicePath
if {[catch {
    set cells [::lpf::flow::kitCells [file join $kit spice sky130_fd_sc_hd.spice]]
    set outputs [::lpf::flow::kitOutputs [file join $kit verilog sky130_fd_sc_hd__blackbox.v]]
    set netlist [::lpf::flow::readNetlist $netlistPath]
    if {[dict get $netlist module] ne "lpf_ctrl"} {
        error "$netlistPath holds module [dict get $netlist module], not lpf_ctrl"
    }
    set result [::lpf::flow::toSpice $netlist $cells $outputs lpf_ctrl $pins $ports]
} message]} {
    puts stderr "flow/spice.tcl: $message"
    exit 1
}

file mkdir [file dirname $spicePath]
set out [open $spicePath.part w]
puts $out "* lpf_ctrl on VDDIO, written by flow/spice.tcl from the flow's $netlistPath"
puts $out [join [dict get $result lines] \n]
close $out
file rename -force $spicePath.part $spicePath

set used [dict get $result cells]
puts "lpf_ctrl: [expr {[llength [dict get $result lines]] - 2}] instances of [llength $used] kit cells, [dict get $result transistors] transistors"
puts "cell = \[[join [lmap cell $used {format {"%s"} $cell}] {, }]\]"
