lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::flow
package require lpf::spice

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this bench through signoff"
    exit 1
}
set work [file join $::env(SIGNOFF_DIR) orfs]
set reports [file join $work reports sky130hd lpf_ctrl base]
set logs [file join $work logs sky130hd lpf_ctrl base]

if {[catch {exec sh [file join $root flow run.sh] $work >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: $message"
    exit 1
}

if {[catch {
    set slacks [::lpf::flow::worstSlacks [file join $reports 6_corners.rpt] {slow fast}]
    set violations [::lpf::flow::routeViolations [file join $logs 5_2_route.json]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
::lpf::spice::figure setup_slack_ns [dict get $slacks setup]
::lpf::spice::figure hold_slack_ns [dict get $slacks hold]
::lpf::spice::figure route_violations $violations
