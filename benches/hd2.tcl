lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# DC transfer curve of 0.4 Vpp differential at the tuned VC1, 100 kHz range
set dir $::env(SIGNOFF_DIR)
set amplitude 0.2
set tuned [::lpf::bench::tune $dir 100k]
set vc1 [dict get $tuned vc1]
set record [file join $dir hd2.txt]

set deck "* DC transfer curve, 100 kHz range\n[::lpf::spice::header]"
append deck [::lpf::bench::fixture lpf_core 100k $vc1 \
                 "binp inp_source 0 v = 0.45 + v(drive) / 2" \
                 "binn inn_source 0 v = 0.45 - v(drive) / 2"] \n
append deck "vdrive drive 0 dc 0\nrdrive drive 0 1meg\n"
append deck [string map [list @AMPLITUDE@ $amplitude @RECORD@ $record] {
.control
set num_threads=1
dc vdrive -@AMPLITUDE@ @AMPLITUDE@ 0.005
let output = v(outp) - v(outn)
wrdata @RECORD@ output
.endc
.end
}]
::lpf::spice::run $dir hd2 $deck

set drive {}
set output {}
foreach row [::lpf::spice::table $record] {
    lassign $row x y
    lappend drive $x
    lappend output $y
}
::lpf::spice::figure vc1_100k_v $vc1
::lpf::spice::figure hd2_dbc [::lpf::measure::hd2_dbc $drive $output $amplitude]
