lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# 0.8 Vpp differential at f0/10, one whole period measured
set dir $::env(SIGNOFF_DIR)
set amplitude 0.2
set pointsPerPeriod 128
set ranges [expr {$argc ? $argv : {100k 400k}}]

foreach range $ranges {
    set f [expr {[::lpf::bench::f0 $range] / 10.0}]

    # The poles at f0 decay by e^-9 in a quarter period of the tone, and a
    # noiseless record needs only one period for the DFT. 128 points a period
    # give 18 to the seventh harmonic.
    set window [expr {1.0 / $f}]
    set stop [expr {$window + 0.25 / $f}]
    set step [expr {1.0 / $f / $pointsPerPeriod}]
    set record [file join $dir thd_$range.txt]
    set sources [list "vinp inp_source 0 dc 0.45 ac 0.5 sin(0.45 $amplitude $f)" \
                     "vinn inn_source 0 dc 0.45 ac -0.5 sin(0.45 -$amplitude $f)"]
    set after [string map [list @STEP@ $step @STOP@ $stop @RECORD@ $record] {
tran @STEP@ @STOP@ 0 @STEP@
let output = v(outp) - v(outn)
wrdata @RECORD@ output
}]
    set tuned [::lpf::bench::tune $dir $range -name thd_$range -title "Distortion, $range range" \
                   -sources $sources -extra ".options reltol=1e-5 vntol=1e-7 abstol=1e-13" -after $after]

    lassign [::lpf::bench::columns $record [expr {$stop - $window}] {0 1}] time output
    ::lpf::spice::figure vc1_${range}_v [dict get $tuned vc1]
    ::lpf::spice::figure thd_${range}_db [::lpf::measure::thd_db $time $output $f 7]
}
