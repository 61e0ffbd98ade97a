lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# Three tones of 0.2 Vpp differential each, in one transient of the whole lpf
set dir $::env(SIGNOFF_DIR)
set amplitude 0.05
set pointsPerPeriod 16
set worst 0.0

# A linear circuit stepped by the trapezoidal rule at a fixed step h answers a
# tone at f exactly as the circuit itself answers at tan(pi f h) / (pi h). The
# ideal response is taken there. With 16 points a period of the 4 f0 tone the
# step moves that gain by 0.29 dB, and at tt the corrected figure stayed within
# 0.015 dB of a run at 32 points.
proc warped {f step} {
    set angle [expr {acos(-1.0) * $f * $step}]
    return [expr {tan($angle) / (acos(-1.0) * $step)}]
}

foreach range {100k 400k} {
    set f0 [::lpf::bench::f0 $range]
    set tones [list [expr {$f0 / 10.0}] $f0 [expr {$f0 * 4.0}]]

    set sumP "0.45"
    set sumN "0.45"
    foreach f $tones {
        append sumP " + $amplitude * sin(6.283185307179586 * $f * time)"
        append sumN " - $amplitude * sin(6.283185307179586 * $f * time)"
    }

    # The VC1 search runs on lpf_core, because an operating point can't hold
    # lpf_ctrl's flops in the 400 kHz state. The three tones then run through
    # the whole lpf, whose logic latches the range and has its CLK stopped.
    # One period of the lowest tone is whole for all three. The poles at f0
    # decay by e^-6.7 in 1.5 periods of f0 after the last CLK edge.
    set tuned [::lpf::bench::tune $dir $range -name tune_$range]
    set vc1 [dict get $tuned vc1]

    set settle [expr {[::lpf::bench::latched $::lpf::bench::resetRelease] + 1.5 / $f0}]
    set window [expr {10.0 / $f0}]
    set stop [expr {$settle + $window}]
    set step [expr {1.0 / ($f0 * 4.0) / $pointsPerPeriod}]
    set record [file join $dir func_$range.txt]

    set deck "* Three-tone response, $range range\n[::lpf::spice::header]"
    append deck [::lpf::bench::fixture lpf $range $vc1 "binp inp_source 0 v = $sumP" "binn inn_source 0 v = $sumN"] \n
    append deck [string map [list @STEP@ $step @STOP@ $stop @RECORD@ $record] {
.option klu
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let input = v(inp_source) - v(inn_source)
let output = v(outp) - v(outn)
wrdata @RECORD@ input output
.endc
.end
}]
    ::lpf::spice::run $dir func_$range $deck

    lassign [::lpf::bench::columns $record [expr {$stop - $window}] {0 1 3}] time input output

    foreach f $tones label {low mid high} {
        set gain [expr {[lindex [::lpf::measure::tone $time $output $f] 0] / [lindex [::lpf::measure::tone $time $input $f] 0]}]
        set gainDb [::lpf::measure::db $gain]
        set idealDb [expr {-10.0 * log10(1.0 + pow([warped $f $step] / $f0, 4))}]
        set error [expr {abs($gainDb - $idealDb)}]
        ::lpf::spice::figure gain_${range}_${label}_db $gainDb
        if {$error > $worst} {
            set worst $error
        }
    }
    ::lpf::spice::figure vc1_${range}_v $vc1
}
::lpf::spice::figure resp_err_db $worst
