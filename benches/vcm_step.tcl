lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench

set dir $::env(SIGNOFF_DIR)
set ranges {100k 400k}
set vc1 1.1
set level 0.45
set step 0.02
set start 2e-6
set edge 50e-9
set stop 42e-6
set maxStep 10e-9
set tolerance [expr {0.01 * $step}]

# name, expression
set signals {
    int1_out "(v(xdut.o1a) + v(xdut.o1b)) / 2"
    out      "(v(outp) + v(outn)) / 2"
    ota1_x   "(v(xdut.xint1.xota.x1) + v(xdut.xint1.xota.x2)) / 2"
    ota2_x   "(v(xdut.xint2.xota.x1) + v(xdut.xint2.xota.x2)) / 2"
    vc2      "v(xdut.vc2)"
}

# DECK
# VCM and both inputs take the same step, so the inputs stay at VCM.
set wave "pwl(0 $level $start $level [expr {$start + $edge}] [expr {$level + $step}])"
set deck "* VCM step of [expr {$step * 1e3}] mV with lpf_core idle\n[::lpf::spice::header]"
set fixture [::lpf::bench::fixture lpf_core 100k $vc1 \
                 "vinp inp_source 0 dc $level $wave" "vinn inn_source 0 dc $level $wave"]
set fixed "vcm vcm_source 0 $level"
if {[string first $fixed $fixture] < 0} {
    error "the fixture has no VCM source '$fixed'"
}
append deck [string map [list $fixed "vcm vcm_source 0 dc $level $wave"] $fixture] \n
append deck ".control\nset num_threads=1\nset wr_singlescale\n"
set saves {i(vcm) v(xdut.o1a) v(xdut.o1b) v(outp) v(outn) v(xdut.xint1.xota.x1) v(xdut.xint1.xota.x2)
    v(xdut.xint2.xota.x1) v(xdut.xint2.xota.x2) v(xdut.vc2)}
append deck "save [join $saves]\n"
foreach range $ranges {
    set names {}
    append deck "alter vrange dc = [expr {$range eq "400k" ? $::env(SIGNOFF_VDDIO) : 0}]\n"
    foreach source {vcm vinp vinn} {
        append deck "alter $source dc = $level\n"
    }
    append deck "tran 5n $stop 0 $maxStep\n"
    foreach {name expression} $signals {
        append deck "let $name = $expression\n"
        lappend names $name
    }
    append deck "let vcm_pin_na = -i(vcm) * 1e9\n"
    append deck "wrdata [file join $dir step_$range.txt] [join $names] vcm_pin_na\ndestroy\n"

    # Final values from the operating point after the step
    foreach source {vcm vinp vinn} {
        append deck "alter $source dc = [expr {$level + $step}]\n"
    }
    append deck "op\n"
    set finals {}
    foreach {name expression} $signals {
        append deck "let final_$name = $expression\n"
        lappend finals final_$name
    }
    append deck "print [join $finals] > [file join $dir final_$range.txt]\ndestroy\n"
}
append deck ".endc\n.end\n"
::lpf::spice::run $dir vcm_step $deck

# MEASUREMENTS
# Each common mode is held to a band of 1 % of the step about its own final value.
puts [format "Tolerance %.3g mV, 1 %% of the %.3g mV step, edge %.3g ns, times from the start of the edge" \
          [expr {$tolerance * 1e3}] [expr {$step * 1e3}] [expr {$edge * 1e9}]]
foreach range $ranges {
    set finals [::lpf::spice::values [::lpf::spice::slurp [file join $dir final_$range.txt]]]
    set count [expr {[llength $signals] / 2}]
    set indexes {0}
    for {set k 1} {$k <= $count + 1} {incr k} {
        lappend indexes $k
    }
    set columns [::lpf::bench::columns [file join $dir step_$range.txt] 0 $indexes]
    set times [lindex $columns 0]

    # VCM pin current at the last sample before the step
    set before 0
    foreach time $times {
        if {$time >= $start} {
            break
        }
        incr before
    }
    if {$before == 0} {
        error "step_$range.txt has no sample before the step"
    }
    set index [expr {$before - 1}]
    ::lpf::spice::figure vcm_pin_${range}_na [lindex $columns end $index]

    set k 1
    foreach {name expression} $signals {
        if {![dict exists $finals final_$name]} {
            error "vcm_step printed no final value of $name in the $range range"
        }
        set final [dict get $finals final_$name]
        set values [lindex $columns $k]
        set initial [lindex $values $index]
        set move [expr {$final - $initial}]
        set overshoot [::lpf::measure::overshoot_pct $times $values $initial $final $start]
        set settle [::lpf::measure::settle_time $times $values $final $tolerance $start]
        ::lpf::spice::figure ${name}_${range}_move_mv [expr {$move * 1e3}]
        ::lpf::spice::figure ${name}_${range}_overshoot_pct $overshoot
        ::lpf::spice::figure ${name}_${range}_settle_us [expr {$settle * 1e6}]
        incr k
    }
}
