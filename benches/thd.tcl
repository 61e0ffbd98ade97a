lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# 0.8 Vpp differential at f0/10, five periods measured after one period of settling
set dir $::env(SIGNOFF_DIR)
set amplitude 0.2

foreach range {100k 400k} {
    set tuned [::lpf::bench::tune $dir $range]
    set vc1 [dict get $tuned vc1]
    set f [expr {[::lpf::bench::f0 $range] / 10.0}]
    set window [expr {5.0 / $f}]
    set stop [expr {$window + 1.0 / $f}]
    set step [expr {1.0 / $f / 1000.0}]
    set record [file join $dir thd_$range.txt]
    set deck "* Distortion, $range range\n[::lpf::spice::header]"
    append deck [::lpf::bench::fixture lpf_core $range $vc1 \
                     "vinp inp_source 0 dc 0.45 sin(0.45 $amplitude $f)" \
                     "vinn inn_source 0 dc 0.45 sin(0.45 -$amplitude $f)"] \n
    append deck [string map [list @STEP@ $step @STOP@ $stop @RECORD@ $record] {
.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let output = v(outp) - v(outn)
wrdata @RECORD@ output
.endc
.end
}]
    ::lpf::spice::run $dir thd_$range $deck

    lassign [::lpf::bench::columns $record [expr {$stop - $window}] {0 1}] time output
    ::lpf::spice::figure vc1_${range}_v $vc1
    ::lpf::spice::figure thd_${range}_db [::lpf::measure::thd_db $time $output $f 7]
}
