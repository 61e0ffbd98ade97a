lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib tcl]
package require lpf::bench
package require lpf::probe

set dir $::env(SIGNOFF_DIR)
set root $::lpf::bench::root
set header [::lpf::spice::header]
set netlist [::lpf::spice::slurp $::env(SIGNOFF_NETLIST)]
set spice [::lpf::spice::slurp [file join $root spice lpf_core.spice]]\n[::lpf::spice::slurp [file join $root spice lpf_integrator.spice]]

# PROBED COPIES
# Each loop is broken at a gate inside a copy of its leaf, and lpf_core and
# the integrators are copied to instance those leaves. The product's cells
# stay in the deck unchanged.
set copies [list \
    [::lpf::probe::gate_break $netlist lpf_ota1 lpf_ota1_loops cm1 2] \
    [::lpf::probe::gate_break $netlist lpf_ota2 lpf_ota2_loops cm1 2] \
    [::lpf::probe::gate_break $netlist lpf_vc2 lpf_vc2_loops vc2 1] \
    [::lpf::probe::substitute $spice lpf_int1 lpf_int1_loops {lpf_ota1 lpf_ota1_loops}] \
    [::lpf::probe::substitute $spice lpf_int2 lpf_int2_loops {lpf_ota2 lpf_ota2_loops}] \
    [::lpf::probe::substitute $spice lpf_core lpf_core_loops \
         {lpf_int1 lpf_int1_loops lpf_int2 lpf_int2_loops lpf_vc2 lpf_vc2_loops}]]

# loop, instance path of its break, net
set loops {
    ota1 xdut.xint1.xota cm1
    ota2 xdut.xint2.xota cm1
    vc2  xdut.xvc2       vc2
}
set ranges {100k 400k}
set levels {0.9 1.3 1.7}
set start 10
set stop 100e6
set perDecade 50
set maxStep 30

# DECK
set deck "* First-stage CM loops of both OTAs and the VC2 buffer's loop inside lpf_core by Tian's method\n"
append deck $header [join $copies \n] \n
append deck [::lpf::bench::fixture lpf_core 100k [lindex $levels 0] \
                 "vinp inp_source 0 dc 0.45" "vinn inn_source 0 dc 0.45" 1 {} lpf_core_loops] \n
append deck ".control\nset num_threads=1\nset wr_singlescale\n"
foreach range $ranges {
    append deck "alter vrange dc = [expr {$range eq "400k" ? $::env(SIGNOFF_VDDIO) : 0}]\n"
    foreach level $levels {
        set tag ${range}_[expr {round($level * 1000)}]
        append deck "alter vvc1 dc = $level\n"

        # VCM pin current, into the pin. It goes to a file of its own, since
        # ngspice's notes on stderr can split a line of the log.
        append deck "op\nlet vcm_pin_na = -i(vcm) * 1e9\nprint vcm_pin_na > [file join $dir vcm_pin_$tag.txt]\ndestroy\n"

        foreach {loop path net} $loops {
            append deck [::lpf::bench::injection $path $net "ac dec $perDecade $start $stop" \
                             [file join $dir loop_${loop}_$tag.txt]]
        }
    }
}
append deck ".endc\n.end\n"
::lpf::spice::run $dir loops $deck

# MARGINS
set margins {}
set crossings {}
set gains {}
set currents {}
set distances {}
foreach range $ranges {
    foreach level $levels {
        set tag ${range}_[expr {round($level * 1000)}]
        set printed [::lpf::spice::values [::lpf::spice::slurp [file join $dir vcm_pin_$tag.txt]]]
        if {![dict exists $printed vcm_pin_na]} {
            error "loops printed no VCM pin current for the $range range at VC1 = $level V"
        }
        set current [dict get $printed vcm_pin_na]
        puts [format "VCM pin, %s range, VC1 %.1f V: %.1f nA into the pin" $range $level $current]
        lappend currents $current
        foreach {loop path net} $loops {
            lassign [::lpf::bench::loop_gain [file join $dir loop_${loop}_$tag.txt]] freqs re im
            set dc [::lpf::measure::loop_dc_db $re $im]
            lassign [::lpf::measure::loop_margin $freqs $re $im $maxStep] margin crossing
            lassign [::lpf::measure::vector_margin $freqs $re $im] distance nearest
            puts [format "%s loop, %s range, VC1 %.1f V: %.1f dB at %g Hz, crossing at %.4g kHz, margin %.1f degrees, nearest to -1 by %.3f at %.4g kHz" \
                      $loop $range $level $dc [lindex $freqs 0] [expr {$crossing / 1e3}] $margin $distance [expr {$nearest / 1e3}]]
            dict lappend distances $loop $distance
            dict lappend margins $loop [list $margin $range $level]
            dict lappend crossings $loop $crossing
            dict lappend gains $loop $dc
        }
    }
}

# FIGURES
proc worstOf {entries} {
    return [lindex [lsort -real -index 0 $entries] 0]
}
foreach loop {ota1 ota2} {
    lassign [worstOf [dict get $margins $loop]] margin range level
    puts [format "worst %s first-stage CM loop: %s range, VC1 %.1f V" $loop $range $level]
    ::lpf::spice::figure pm_cm1_${loop}_deg $margin
    ::lpf::spice::figure cm1_${loop}_dc_min_db [::lpf::measure::worst min [dict get $gains $loop]]
    ::lpf::spice::figure cm1_${loop}_dc_max_db [::lpf::measure::worst max [dict get $gains $loop]]
    ::lpf::spice::figure cm1_${loop}_crossing_min_mhz [expr {[::lpf::measure::worst min [dict get $crossings $loop]] / 1e6}]
    ::lpf::spice::figure cm1_${loop}_crossing_max_mhz [expr {[::lpf::measure::worst max [dict get $crossings $loop]] / 1e6}]
    ::lpf::spice::figure cm1_${loop}_vector_margin [::lpf::measure::worst min [dict get $distances $loop]]
}
::lpf::spice::figure pm_cm1_deg [lindex [worstOf [concat [dict get $margins ota1] [dict get $margins ota2]]] 0]
lassign [worstOf [dict get $margins vc2]] margin range level
puts [format "worst VC2 buffer loop: %s range, VC1 %.1f V" $range $level]
::lpf::spice::figure pm_vc2_deg $margin
::lpf::spice::figure vc2_dc_min_db [::lpf::measure::worst min [dict get $gains vc2]]
::lpf::spice::figure vc2_crossing_min_khz [expr {[::lpf::measure::worst min [dict get $crossings vc2]] / 1e3}]
::lpf::spice::figure vc2_crossing_max_khz [expr {[::lpf::measure::worst max [dict get $crossings vc2]] / 1e3}]
::lpf::spice::figure vc2_vector_margin [::lpf::measure::worst min [dict get $distances vc2]]
::lpf::spice::figure vcm_pin_min_na [::lpf::measure::worst min $currents]
::lpf::spice::figure vcm_pin_max_na [::lpf::measure::worst max $currents]
