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

cleanupTests
