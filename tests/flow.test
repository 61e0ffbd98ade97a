package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::flow
set cases [file join $root tests cases]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set pins {CLK RST_N RANGE SEL_LO SEL_HI READY VDDIO VSS}
set ports {CLK clk RST_N rst_n RANGE range_in SEL_LO sel_lo SEL_HI sel_hi READY ready}

proc convert {name {portMap ""}} {
    global cases kit pins ports
    if {$portMap eq ""} {
        set portMap $ports
    }
    set cells [::lpf::flow::kitCells [file join $kit spice sky130_fd_sc_hd.spice]]
    set outputs [::lpf::flow::kitOutputs [file join $kit verilog sky130_fd_sc_hd__blackbox.v]]
    set netlist [::lpf::flow::readNetlist [file join $cases $name]]
    return [::lpf::flow::toSpice $netlist $cells $outputs lpf_ctrl $pins $portMap]
}

proc readCase {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return [string trimright $text \n]
}

# SLACK REPORT

test slack-1 {each corner keeps its own setup and hold slack} -body {
    ::lpf::flow::cornerSlacks [file join $cases corners_slow_worst.rpt]
} -result {slow {setup 12.5 hold 0.3} fast {setup 20.25 hold 0.05}}

test slack-2 {setup worst at slow and hold worst at fast} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_slow_worst.rpt] {slow fast}
} -result {setup 12.5 hold 0.05}

test slack-3 {setup worst at fast and hold worst at slow, listed fast first} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_fast_worst.rpt] {slow fast}
} -result {setup -1.25 hold 0.15}

test slack-4 {the order of the corners asked for does not matter} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_fast_worst.rpt] {fast slow}
} -result {setup -1.25 hold 0.15}

test slack-5 {a corner missing from the report fails} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_slow_worst.rpt] {slow fast typical}
} -returnCodes error -match glob -result {*has no corner typical}

test slack-6 {a corner the flow was not given fails} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_slow_worst.rpt] {slow}
} -returnCodes error -match glob -result {*reports corner fast, which the flow was not given}

test slack-7 {a garbled line fails} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*line 5: cannot read 'worst slack max 20.25 ns'}

test slack-8 {a corner without its hold slack fails} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_no_hold.rpt] {slow fast}
} -returnCodes error -match glob -result {*corner fast has no hold slack}

test slack-9 {the slack of no timed path fails} -body {
    ::lpf::flow::worstSlacks [file join $cases corners_untimed.rpt] {slow fast}
} -returnCodes error -match glob -result {*line 2: * so no path was timed}

test slack-10 {a missing report fails} -body {
    ::lpf::flow::worstSlacks [file join $cases none.rpt] {slow fast}
} -returnCodes error -match glob -result {*no such file*}

# ROUTE METRICS

test route-1 {a clean route has no violations, whatever its early iterations held} -body {
    ::lpf::flow::routeViolations [file join $cases route_clean.json]
} -result 0

test route-2 {the last count of violations is taken} -body {
    ::lpf::flow::routeViolations [file join $cases route_violations.json]
} -result 7

test route-3 {garbled metrics fail} -body {
    ::lpf::flow::routeViolations [file join $cases route_garbled.json]
} -returnCodes error -match glob -result {*is not a JSON object}

test route-4 {metrics without the count fail} -body {
    ::lpf::flow::routeViolations [file join $cases route_no_count.json]
} -returnCodes error -match glob -result {*has no detailedroute__route__drc_errors}

test route-5 {missing metrics fail} -body {
    ::lpf::flow::routeViolations [file join $cases none.json]
} -returnCodes error -match glob -result {*no such file*}

# KIT CELLS

test kit-1 {pin order and transistors of a kit inverter and flop} -body {
    set cells [::lpf::flow::kitCells [file join $kit spice sky130_fd_sc_hd.spice]]
    list [dict get $cells sky130_fd_sc_hd__inv_1] [dict get $cells sky130_fd_sc_hd__dfrtp_1]
} -result {{pins {A VGND VNB VPB VPWR Y} transistors 2} {pins {CLK D RESET_B VGND VNB VPB VPWR Q} transistors 28}}

test kit-2 {the tie cell holds resistors and no transistor} -body {
    set cells [::lpf::flow::kitCells [file join $kit spice sky130_fd_sc_hd.spice]]
    dict get $cells sky130_fd_sc_hd__conb_1 transistors
} -result 0

test kit-3 {outputs of the kit's tie cell and flop} -body {
    set outputs [::lpf::flow::kitOutputs [file join $kit verilog sky130_fd_sc_hd__blackbox.v]]
    list [dict get $outputs sky130_fd_sc_hd__conb_1] [dict get $outputs sky130_fd_sc_hd__dfrtp_1]
} -result {{HI LO} Q}

test kit-4 {a missing kit file fails} -body {
    ::lpf::flow::kitCells [file join $cases nokit.spice]
} -returnCodes error -match glob -result {*no such file*}

# NETLIST TO SPICE

test spice-1 {a small netlist gives its known subcircuit} -body {
    join [dict get [convert ctrl_small.v] lines] \n
} -result [readCase ctrl_small.spice]

test spice-2 {kit cells used, without fill, tap and decap cells} -body {
    dict get [convert ctrl_small.v] cells
} -result {sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}

test spice-3 {transistors of the cells kept} -body {
    dict get [convert ctrl_small.v] transistors
} -result 36

test spice-4 {ports come back in declared order with their directions} -body {
    dict get [::lpf::flow::readNetlist [file join $cases ctrl_small.v]] ports
} -result {{input clk} {input range_in} {output ready} {input rst_n} {output sel_hi} {output sel_lo}}

test spice-5 {an unknown cell fails} -body {
    convert ctrl_unknown.v
} -returnCodes error -match glob -result {instance u_nand: unknown cell sky130_fd_sc_hd__nokit_1}

test spice-6 {a missing comma between pins fails} -body {
    convert ctrl_garbled.v
} -returnCodes error -match glob -result {*line 27: cannot convert '.' where ',' belongs}

test spice-7 {an assign fails} -body {
    convert ctrl_assign.v
} -returnCodes error -match glob -result {*line 28: 'assign' cannot be converted}

test spice-8 {a compiler directive fails} -body {
    convert ctrl_directive.v
} -returnCodes error -match glob -result {*line 1: cannot read '`timescale 1ns/1ps'}

test spice-9 {an open input fails} -body {
    convert ctrl_open_input.v
} -returnCodes error -match glob -result {instance u_inv: input A of sky130_fd_sc_hd__inv_1 is left open}

test spice-10 {two nets that would share a SPICE name fail} -body {
    convert ctrl_clash.v
} -returnCodes error -match glob -result {*both become 'sync_0_' in SPICE}

test spice-11 {a net named like a supply pin fails} -body {
    convert ctrl_supply_net.v
} -returnCodes error -match glob -result {'VDDIO' and 'supply VDDIO' both become 'VDDIO' in SPICE}

test spice-12 {a port with no pin fails} -body {
    convert ctrl_small.v {CLK clk RST_N rst_n RANGE range_in SEL_LO sel_lo SEL_HI sel_hi}
} -returnCodes error -match glob -result {*pin READY of lpf_ctrl is neither a port nor a supply}

test spice-13 {a missing netlist fails} -body {
    convert none.v
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
