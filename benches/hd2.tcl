lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# DC transfer curve of 0.4 Vpp differential at the tuned VC1, 100 kHz range
set dir $::env(SIGNOFF_DIR)
set amplitude 0.2
set points 11
set record [file join $dir hd2.txt]

# vdrive's AC part reaches both inputs through the behavioural sources for the VC1 search.
set sources [list "binp inp_source 0 v = 0.45 + v(drive) / 2" "binn inn_source 0 v = 0.45 - v(drive) / 2"]
set extra "vdrive drive 0 dc 0 ac 1\nrdrive drive 0 1meg"
set after [string map [list @AMPLITUDE@ $amplitude @STEP@ [expr {2.0 * $amplitude / ($points - 1)}] @RECORD@ $record] {
dc vdrive -@AMPLITUDE@ @AMPLITUDE@ @STEP@
let output = v(outp) - v(outn)
wrdata @RECORD@ output
}]
set tuned [::lpf::bench::tune $dir 100k -name hd2 -title "DC transfer curve, 100 kHz range" \
               -sources $sources -extra $extra -after $after]

set drive {}
set output {}
foreach row [::lpf::spice::table $record] {
    lassign $row x y
    lappend drive $x
    lappend output $y
}
::lpf::spice::figure vc1_100k_v [dict get $tuned vc1]
::lpf::spice::figure hd2_dbc [::lpf::measure::hd2_dbc $drive $output $amplitude]
