lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

# Response at the tuned VC1 from f0/100 to 10 f0, and the -3 dB frequency
# against VC1 over the pin's range, in one session a range.
set dir $::env(SIGNOFF_DIR)
set vc1Values {0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7}

foreach range {100k 400k} {
    set f0 [::lpf::bench::f0 $range]
    set low [expr {$f0 / 100.0}]
    set high [expr {$f0 * 10.0}]
    set response [file join $dir response_$range.txt]
    set after [string map [list @LOW@ $low @HIGH@ $high @RESPONSE@ $response] {
ac dec 40 @LOW@ @HIGH@
let gain = db(mag(v(outp) - v(outn)))
wrdata @RESPONSE@ gain
destroy
}]
    foreach vc1 $vc1Values {
        append after [string map [list @VC1@ $vc1 @LOW@ $low @HIGH@ [expr {$f0 * 4.0}] \
                                      @SWEEP@ [file join $dir vc1_${range}_$vc1.txt]] {
alter vvc1 dc = @VC1@
ac dec 40 @LOW@ @HIGH@
let gain = db(mag(v(outp) - v(outn)))
wrdata @SWEEP@ gain
destroy
}]
    }
    set tuned [::lpf::bench::tune $dir $range -name response_$range -title "Response, $range range" -after $after]
    ::lpf::spice::figure vc1_${range}_v [dict get $tuned vc1]

    # f3db against VC1, as a table for the datasheet's plot
    set out [open [file join $dir f3db_vc1_$range.txt] w]
    foreach vc1 $vc1Values {
        set freqs {}
        set gains {}
        foreach row [::lpf::spice::table [file join $dir vc1_${range}_$vc1.txt]] {
            lappend freqs [lindex $row 0]
            lappend gains [lindex $row 1]
        }
        set f3 [::lpf::measure::f3db $freqs $gains]
        puts $out "$vc1 $f3"
    }
    close $out
}
