package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib tcl]
package require lpf::bench
set cases [file join $root tests cases]

# RECORD WINDOW

test columns-1 {a start between samples keeps the sample before it} -body {
    ::lpf::bench::columns [file join $cases window.txt] 1.5e-6 {0 1 3}
} -result {{1.0e-06 2.0e-06 3.0e-06} {2.0 4.0 6.0} {3.0 5.0 7.0}}

test columns-2 {a start on a sample begins there} -body {
    lindex [::lpf::bench::columns [file join $cases window.txt] 1.0e-6 {0}] 0
} -result {1.0e-06 2.0e-06 3.0e-06}

test columns-3 {columns come back in the order asked} -body {
    ::lpf::bench::columns [file join $cases window.txt] 2.5e-6 {3 1}
} -result {{5.0 7.0} {4.0 6.0}}

test columns-4 {a garbled record fails} -body {
    ::lpf::bench::columns [file join $cases window_garbled.txt] 0 {0 1}
} -returnCodes error -match glob -result {*not a number*}

test columns-5 {a missing record fails} -body {
    ::lpf::bench::columns [file join $cases none.txt] 0 {0 1}
} -returnCodes error -match glob -result {*no such file*}

# RANGES

test range-1 {the two corners, a factor of four apart} -body {
    list [::lpf::bench::f0 100k] [::lpf::bench::f0 400k]
} -result {100e3 400e3}

test range-2 {an unknown range fails} -body {
    ::lpf::bench::f0 200k
} -returnCodes error -match glob -result {unknown range*}

test range-3 {RANGE is high only for the 400 kHz range} -body {
    list [::lpf::bench::rangeLevel 100k] [::lpf::bench::rangeLevel 400k]
} -result {0 {{vddio}}}

test fixture-1 {an unknown top fails} -body {
    ::lpf::bench::fixture nokit_top 100k 1.0 "vinp inp_source 0 0.45" "vinn inn_source 0 0.45"
} -returnCodes error -match glob -result {unknown top*}

test fixture-2 {a copy of the top is instanced in its place, and the top's file included} -body {
    set lines [split [::lpf::bench::fixture lpf_core 100k 1.0 "vinp inp_source 0 0.45" "vinn inn_source 0 0.45" 1 {} lpf_core_loops] \n]
    list [string match "*/spice/lpf_core.spice\"" [lindex $lines 0]] \
        [lsearch -inline -glob $lines "xdut *"]
} -result {1 {xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core_loops}}

test fixture-3 {without a copy the top itself is instanced} -body {
    lsearch -inline -glob [split [::lpf::bench::fixture lpf_core 400k 1.0 "vinp inp_source 0 0.45" "vinn inn_source 0 0.45"] \n] "xdut *"
} -result {xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core}

test header-1 {a command bench outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    ::lpf::spice::header
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_HEADER*}

# FIGURES

test figure-1 {a figure prints as name = value} -body {
    ::lpf::spice::figure err_100k_pct 0.125
} -output "err_100k_pct = 0.125\n"

test figure-2 {a NaN figure fails} -body {
    ::lpf::spice::figure err_100k_pct NaN
} -returnCodes error -match glob -result {*no numeric value*}

test values-1 {values are read from name = number lines only} -body {
    ::lpf::spice::values "vc1_tuned = 1.05\nnoise line\nx = abc\nGain = -3.5\n"
} -result {vc1_tuned 1.05 gain -3.5}

# LOOP GAIN

test loop-1 {Tv and Ti combine as (Tv Ti - 1) / (Tv + Ti + 2)} -body {
    lassign [::lpf::bench::loop_gain [file join $cases loop_tian.txt]] freqs re im
    list $freqs [lmap value $re {format %.4f $value}] [lmap value $im {format %.4f $value}]
} -result {{1.0e+01 1.0e+02} {2.3333 -0.5000} {0.0000 0.5000}}

test loop-2 {a record without Ti's imaginary part fails} -body {
    ::lpf::bench::loop_gain [file join $cases loop_four_columns.txt]
} -returnCodes error -match glob -result {*expected 5 columns*}

test loop-3 {a missing record fails} -body {
    ::lpf::bench::loop_gain [file join $cases none.txt]
} -returnCodes error -match glob -result {*no such file*}

test injection-1 {the voltage injection runs first and the current injection second, at the named break} -body {
    set lines [split [::lpf::bench::injection xdut.xota vcs "ac dec 10 1 1g" out.txt] \n]
    list [lsearch -inline -all -glob $lines "alter *"] [lsearch -inline -glob $lines "let tv *"] \
        [lsearch -inline -glob $lines "wrdata *"]
} -result {{{alter v.xdut.xota.vloop_vcs acmag = 1} {alter v.xdut.xota.vloop_vcs acmag = 0} {alter i.xdut.xota.iloop_vcs acmag = 1} {alter i.xdut.xota.iloop_vcs acmag = 0}} {let tv = -(v(xdut.xota.vcs_loop) + 1) / v(xdut.xota.vcs_loop)} {wrdata out.txt tvr tvi tir tii}}

cleanupTests
